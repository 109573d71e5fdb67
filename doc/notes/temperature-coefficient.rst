Box temperature coefficient and R2/R1
=====================================

Failure
-------

With the code held from a search at 27 C, VREF rose with temperature at every
corner: 130.6 ppm/C at tt, 182.2 at ss_cold and 195.9 at ff_hot against the
specification's 80 ppm/C (``signoff sim signoff/vref.toml tc --corner C``,
schematic, R1 of 3 units and R3 of 14). The five points of each run, in mV:

=========  ======  ======  ======  ======  ======
corner     -40 C   -10 C   27 C    55 C    85 C
=========  ======  ======  ======  ======  ======
tt         606.83  608.17  610.53  613.23  616.80
ss_cold    615.37  618.11  622.07  625.74  629.54
ff_hot     602.81  603.34  606.17  610.11  617.66
=========  ======  ======  ======  ======  ======

Cause
-----

The curves are nearly straight: a line fitted to each leaves 1.7, 0.9 and
4.8 mV of bow. Their slopes, 0.079, 0.114 and 0.115 mV/C, are the part of the
mirror's drift (gds/ID against VBE's slope, and the amplifier's drift) that R2/R1
has to cancel, and R2/R1 of 8.3 was set from the npn13G2 VBE slope alone. At
ff_hot the bow is mostly above 55 C, where the floating gates' leakage grows.

Fix
---

The slope that makes the worst box TC of the three corners smallest is about
-0.117 mV/C, taken off each curve. With VBE at about 586 mV and the PTAT part of
VREF at about 283 mV at tt, lengthening R1 by a fraction x takes 0.943 x / (1 + x)
mV/C off. R1 is now 3 units and a tail of 0.417 unit (3.42 units), and R3 has a
tail of 0.57 unit so that VREF comes back near 600 mV; the search string below
the tap has the same tail, and the tap trim keeps 1.13% of R3.

Runs of the same command after the change:

=========  ======  ======  ======  ======  ======  ==========
corner     -40 C   -10 C   27 C    55 C    85 C    box TC
=========  ======  ======  ======  ======  ======  ==========
tt         606.23  604.26  602.20  601.40  601.34  65.0 ppm/C
ss_cold    614.52  614.03  613.82  614.07  614.10  9.2 ppm/C
ff_hot     602.30  599.34  597.43  598.01  601.70  65.2 ppm/C
=========  ======  ======  ======  ======  ======  ==========

Status
------

The tc row is met at the three corners on the schematic, with 15 ppm/C of
margin at tt and ff_hot. The stretch goal of 40 ppm/C at tt is not: what is left
there is the bow of the curve (1.7 mV) and the spread of the slope over the
corners. The bow at ff_hot above 55 C is the next thing to take out.

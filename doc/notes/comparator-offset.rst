Comparator offset from kickback and latch loading
=================================================

Failure
-------

The first comparator put a NAND SR latch straight on the StrongARM outputs and
read VO and the tap through the bare 10 fF lead capacitance of the core. The
trim search of the comp bench found a nominal offset of -21.5 mV, and 40
mismatch samples at tt gave a sigma of 3.96 mV, above the specification's
3 mV. Both figures are from the same bench on the schematic.

Cause
-----

Two effects added up. The StrongARM kickback moved each input by about 200 mV
on the small lead capacitance, and the two inputs recovered at different
rates because VO and the tap see different source resistances. The NAND latch
also loaded the two StrongARM outputs unequally, depending on the state it
held, so the stage had a systematic offset of its own.

Fix
---

Each StrongARM output now drives an equal inverter, and the inverters drive a
NOR SR latch, so both outputs see the same load whatever the latch holds. The
core puts an equal 0.5 pF cap_cmim on VOL and TAPL, which takes the kickback
charge with a few mV of step. The comp bench at tt (``signoff sim signoff/vref.toml comp --corner
tt``, schematic) then gives -0.16 mV nominal, and its 40-sample run at tt a
sigma of 2.34 mV (range -4.27 to 6.14 mV).

Diode pair layout
=================

Arrangement
-----------

vref_npn places 36 copies of the kit's npn13G2 cell in a 6 x 6 array at a
pitch of 5.8 by 6.21 um, where the substrate rings of neighbours fall on each
other. Q1's four units take the four centre sites and Q2's 32 units surround
them, so both devices share one centroid. The cell is 35.70 x 38.16 um.

.. image:: ../img/vref_npn.png
   :width: 320

The wiring is the same for every unit, so Q1 and Q2 see the same metal:

.. list-table::
   :header-rows: 1

   * - Net
     - Layer
     - Route
   * - VSS
     - Metal1, Metal2
     - contacts down every vertical ring line with a Metal1 strap, and one
       Metal2 bar along each row over the emitter plates, dropped onto
       every strap
   * - collector and base
     - Metal3
     - a via stack on each bar up to a Metal3 line down the column, cut
       between rows 1 and 2 and between rows 3 and 4 in the two centre
       columns, so that Q1 has its own segment
   * - QB, VA
     - Metal4
     - straps across the whole cell midway between rows: QB between rows 0
       and 1 and between rows 4 and 5, VA between rows 2 and 3

The ports are labelled on the Metal4 straps (VA, QB) and on the bottom row's
Metal2 bar (VSS). The straps reach both sides of the cell. Every N+ area lies
within 2.82 um of a tie (LU.b allows 20 um), and the Metal2 pads beside the
emitter plate keep 0.24 um over a 0.62 um run.

Check of the pair
-----------------

The row of ``signoff/vref_npn.toml`` compares VBE(Q1) - VBE(Q2) at 2 uA each
with VBE(Q2) at 16 uA less VBE(Q2) at 2 uA. The second difference puts Q2's
units at Q1's current density, so it is the model's own n·VT·ln 8 and the
ratio of the two is 1 at every corner. Against VT·ln 8 alone the difference
reads 1.2% high at ss_cold, 2.4% at tt and 3.3% at ff_hot (the emission
coefficient is 1.018 and the base current adds the rest), which is wider than
the 1.5% that one missing unit of Q2 makes (``signoff run
signoff/vref_npn.toml``, which prints both). The row allows 0.995 to 1.005.
One unit more or less in Q2 moves the ratio by 1.5%, one in Q1 by 10 to 14%,
and an open collector or emitter counts as a missing unit. The planted fault
``tests/faults/npn_collector_open.patch`` gives 0.9848 at all three corners in
the same run.

Effect of the wiring on the reference
-------------------------------------

Extraction gives 41.6 fF from QB to VSS, 6.6 fF from VA to VSS and 0.7 fF
between them, about 1.3 fF per unit. With them the box temperature coefficient
at tt rises from 27.3 to 36.0 ppm/C, mostly because VREF at -40 C falls by
1.4 mV (``signoff sim signoff/vref.toml tc --corner tt --samples 0``, extracted
against ``--schematic``, VREF in mV):

=========  ======  ======  ======  ======  ======  =======
netlist    -40 C   -10 C   27 C    55 C    85 C    ppm/C
=========  ======  ======  ======  ======  ======  =======
schematic  604.06  603.19  603.04  603.85  605.10  27.3
extracted  602.70  602.30  602.60  603.67  605.02  36.0
=========  ======  ======  ======  ======  ======  =======

The extraction drops the schematic's ``selft=0``, so the units run with
self-heating. That is not the cause: the schematic with self-heating gives
27.97 ppm/C and the schematic with the three capacitors of an earlier
extraction (40.8, 6.2 and 0.7 fF) gives 36.45 ppm/C, both in a scratch copy
with only ``netlist/vref_npn.spice`` changed.

With the drawn pair at tt, the wake gives VREF 602.65 mV, a settle time of
14.70 us and code 30, and its four temperature and supply ends give 599.11 to
607.45 mV (``signoff sim signoff/vref.toml wake --corner tt --samples 0``).
The startup bench's slowest case is the supply ramp at 5.99 us (``signoff sim
signoff/vref.toml startup --corner tt --samples 0``, on the extraction of
40.8, 6.2 and 0.7 fF, before the Metal4 straps were run to the cell's sides).
That run passed signoff's 30 minutes during its sixth case on a shared
machine, so the sixth case (-40 C, -3 mV) was run alone from the same deck and
gave 3.94 us.

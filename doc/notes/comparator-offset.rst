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

Offset sigma of the first comparator
------------------------------------

The 2.34 mV of the first comparator was too coarse for a 0.15% LSB, since
1 mV at VO is 0.17% of e. The kit gives an lv NMOS 3.9 mV um of threshold
sigma, so the 8/2 input pair alone accounted for 1.38 mV. We found the rest in
the latch: with 5 mV in series with the gate of one latch NMOS, a hand-run
deck of the comp bench at tt (schematic, no mismatch) moved the trip point by
1.9 mV. During integration those NMOS carry the input pair's current, and the
pair ran in strong inversion behind a 2/0.13 tail, so its gain over the
latch's threshold was low.

.. list-table::
   :header-rows: 1

   * - Input pair
     - Latch NMOS
     - Tail
     - Latch NMOS to input (mV/mV)
     - Sigma, 40 samples at tt (mV)
     - Mean (mV)
   * - 16/2
     - 4/1
     - 2/0.13
     - 0.38
     - 1.63
     - -0.38
   * - 16/2
     - 8/2
     - 2/0.13
     - 0.33
     - 1.52
     - -0.52
   * - 16/2
     - 8/2
     - 1/1
     - 0.17
     - 1.01
     - -0.27

The sigma column is from ``signoff sim signoff/vref.toml comp --corner tt
--samples 40`` on the schematic. A 0.5/4 tail cut the latch's share to 0.08
mV/mV, but the pair's channel then forms over some 60 ns and the kickback keeps
pulling both inputs down for the rest of evaluate (5.8 mV low at 1000 ns), so
we kept the 1/1 tail. With it the strobe pulls both inputs down by about
110 mV (80 mV with the first 8/2 pair), they are 4.4 mV low at the end of
evaluate, and their difference moves by 0.02 mV between 540 and 1000 ns, so
the equal 0.5 pF lead capacitors still hold the differential kick.

With the 1/1 tail the 40 samples give a sigma of 1.01 mV at tt, 0.97 mV at
ss_cold and 1.14 mV at ff_hot, with means of -0.27, -0.22 and -0.08 mV
(``signoff sim signoff/vref.toml comp --corner CORNER --samples 40``,
schematic). The input pair now sets most of the sigma, so a further step
needs more pair area and, with it, more kickback.

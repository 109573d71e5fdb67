Start-up release level
======================

Failure
-------

At ss, 1.08 V and 85 C the first circuit's core never reached its working
current. The wake bench there gave VREF 143 mV at 26 us, 3.5 uA of supply and
73 fC a period through the start-up (schematic, `signoff sim signoff/vref.toml
wake --corner ss_cold --at temp=85 --samples 0`).

Cause
-----

The first detector let go once VA passed a fixed level of about 0.3 V. Below
Q1's knee VA and VB both equal I·R2, so the only signal that pulls the core up
is VA - VB, a few mV at most, and at 85 C the core was released with VA near
0.2 V. The loop then crept up on the amplifier's standing offset (-9.7 mV at
tt) alone. Without that offset the same mechanism fails the other way: 3 mV of
offset of the wrong sign holds the core below its knee. A DC sweep of the core
with equal currents into VA and VB shows where (schematic, tt models):

.. list-table::
   :header-rows: 1

   * - Temperature
     - VA at 3 mV of VA - VB
     - VA at the working point
   * - -40 C
     - 0.58 V
     - 0.73 V
   * - 27 C
     - 0.45 V
     - 0.64 V
   * - 85 C
     - 0.34 V
     - 0.56 V

The working VA at 85 C is below the hold-down level at -40 C, so no fixed
release level serves both ends.

Fix
---

The start-up now compares VA against a replica of Q1. Four npn13G2 units with
their bases on VA sink against about 35 nA from PDS (eight 0.15/20 um PMOS in
series), so their collector falls once Q1 carries about 1/50 of its working
current. That puts the release level VT·ln(50) below VBE1, about 100 mV at
27 C. Because the offset is PTAT it is smaller when cold (about 70 mV at
-40 C) and larger when hot (about 130 mV at 85 C), which is the direction the
hold-down levels above ask for. The replica runs only while the start-up is
active, and its emitter is opened otherwise.

The decision is held in a latch. It is armed in power-down and released in
LATE, and nothing in the start-up draws current from PDS after that. The
release needs two LATE windows in a row that find VA above the replica level,
so the clamp has one more recharge to bring the gates onto its level and the
loop takes over from settled gates. A second latch holds the clamp back until
the first LATE after enable, because a clamp that started inside a recharge
pulled the mirror gates down with the recharge switches closed. The
amplifier's integrating node goes onto its replica level from enable, at about
4 uA, so the clamp's first fall of VDRV cannot drag x (and, through the input
pair's gate capacitance, VB) below ground.

The headers of the clamp and of the replica bias keep the off-state leakage
into PDS low. Without a header on the clamp's replica diode, its node sat at
PDS and leaked 9.6 nA at ff_hot through the open transmission gate into VDRV.

Attempts
--------

All figures here are schematic. Each start time is the first sample, 10 ns
before an RCK rise, from which the core current stays within 10% of its final
value, taken from the startup deck or a hand-run copy of it.

.. list-table::
   :header-rows: 1

   * - Version
     - Result
   * - Release in the first LATE above the level, sink 0.3/4 um
     - tt 4.94 us in the recharge case. ss_cold 12.94 us, because the core was
       let go at 2.1 uA while the gates were still moving and the loop then
       overshot to 4.46 uA against 3.64 uA final. The tt case at -40 C with
       +3 mV stalled ngspice at the release.
   * - As above, sink 0.3/5.5 um
     - tt 5.94 us, ss_cold 11.94 us (recharge case)
   * - Two LATE windows, sink 0.3/4 um
     - ss_cold 9.94 us (hand-run). Both -40 C cases at tt stalled ngspice at
       the release, with 10 uA in the core.
   * - Two LATE windows, sink 0.3/5.5 um, det falling slowly
     - ss_cold start_us 10.99 us (ramp case), every other ss_cold case under
       9 us. The tt ramp case stalled ngspice at the release.
   * - As above, hold falling slowly too (the current cell)
     - see Status

With a 1 uA hold on x, x fell to -0.24 V and VB to -24 mV at ss_cold, and at
ss, 1.08 V and 85 C npn13G2 then stalled ngspice in the wake bench at the
first LATE.

Status
------

The -40 C cases run with the amplifier's -9.7 mV standing offset cancelled by
a threshold shift of -10.2 mV on its (+) input device, and then 3 mV either
side of it. With that shift alone the wake bench at tt gives VA - VB =
-0.001 mV. The core starts in every case that ran, so an offset of either sign
no longer holds it down. Figures of the current cell (schematic, `signoff sim
signoff/vref.toml startup --corner CORNER --samples 0`):

.. list-table::
   :header-rows: 1

   * - Case (us)
     - tt
     - ss_cold
     - ff_hot
   * - EN in recharge
     - 4.94
     - 3.94
     - 4.94
   * - EN in evaluate
     - 4.39
     - 3.39
     - 4.39
   * - search configuration
     - 7.39
     - 4.39
     - 8.39
   * - 10 us supply ramp
     - 4.99
     - no figure
     - 4.99
   * - -40 C, +3 mV
     - 5.94
     - 3.94
     - 4.94
   * - -40 C, -3 mV
     - 5.94
     - 8.94
     - 4.94
   * - start_us
     - 7.39
     - no figure
     - 8.39

At ss_cold the ramp case stalls ngspice in npn13G2 at 6.08 us, with VDD at
0.66 V and about 1 nA in the core, before the start-up has acted, so that
corner gives no start_us. The remaining time after release, and the 3 us aim,
are set by the loop's slow ring (the gates follow VDRV only by charge
sharing), which the recharge buffer is to remove.

At ss, 1.08 V and 85 C the wake bench (`signoff sim signoff/vref.toml wake
--corner ss_cold --at temp=85 --samples 0`) now gives VREF 599.6 mV, 13.24 uA
of supply and 0.026 fC a period through the start-up (schematic).

Charge a period through the start-up in calibrated steady state, and the wake figures
with the cell in place (schematic, wake bench, no threshold shift):

.. list-table::
   :header-rows: 1

   * - Corner
     - startup_fc (fC)
     - vref_mv
     - err_pct
   * - tt
     - 0.005
     - 618.2
     - 0.50
   * - tt, 85 C
     - 0.097
     - 637.9
     - 0.75
   * - ss, 1.08 V, 85 C
     - 0.026
     - 599.6
     - 0.98
   * - ff_hot
     - 0.418
     - 661.4
     - 0.81
   * - ff, 1.08 V, 85 C
     - 0.405
     - 624.9
     - 0.72

With the faster output stage (note on the output stage's recovery) the
replica that holds x until the release is 3.6/8 um instead of 2.4/8 um.
The old replica held x about 95 mV above the new device's working level at
tt and -40 C, and after the release the loop then took the core below the
level where 3 mV of offset holds it down. The release logic is unchanged.
Figures of the cell with the 3.6/8 um replica (schematic for the amplifier
and the start-up, with the npn pair, the array and the mirror extracted):

.. list-table::
   :header-rows: 1

   * - Case (us)
     - tt
     - ss_cold
     - ff_hot
   * - EN in recharge
     - 4.94
     - 3.94
     - 4.94
   * - EN in evaluate
     - 4.39
     - 3.39
     - 4.39
   * - search configuration
     - 5.39
     - 4.39
     - npn stop
   * - 10 us supply ramp
     - 4.99
     - 3.99
     - 4.99
   * - -40 C, +3 mV
     - 3.94
     - 4.94
     - 5.94
   * - -40 C, -3 mV
     - 4.94
     - 3.94
     - 5.94

The first four rows come from ``signoff sim signoff/vref.toml startup
--corner CORNER --samples 0 -j 1`` and the last two from the startup_offset
bench, which the row runs at -40 C (``signoff sim signoff/vref.toml
startup_offset --corner CORNER --samples 0 -j 1``).

The startup_offset deck first set -40 C itself (``option temp=-40``), and
signoff takes no figure from a deck that sets its own temperature, so its
first runs at tt and ff_hot gave none. The row now sets the temperature
(``at = {temp = -40}``) and the deck no longer does.

At ff_hot the search case stopped at 3.109 us with a timestep too small in
unit x0 of the extracted npn pair (one of Q2's units), at the end of a recharge while the
clamp holds the core at 4.5 uA. The post-processing of the bench gives the
other three cases from their own files. A hand-run copy of that case (ff,
85 C, 1.32 V, 4 us) stops at the same instant, and with the replica at
2.4/8 um it runs through to 4 us. The core carries several uA at the stop,
so we take it for a simulator stall on this waveform, not a state that
holds the core down. With abstol at 10 pA (note on the npn13G2 stops) it runs
to its end, and the bench gives 5.39 us at ff_hot (CI run of commit 6cd86a3,
drawn cells extracted, every other block from its schematic). The ss_cold
ramp case, which stalled before, now runs and gives 3.99 us.

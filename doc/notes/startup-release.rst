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

All figures here are schematic, from hand-run copies of the startup and wake
decks with the start-up's internal nodes saved. Each is the first sample, 10 ns
before an RCK rise, from which the core current stays within 10% of its final
value.

.. list-table::
   :header-rows: 1

   * - Version
     - Result
   * - Release in the first LATE above the level, sink 0.3/4 um
     - tt 4.94 us; ss_cold 12.94 us, because the core was let go at 2.1 uA
       while the gates were still moving and the loop overshot to 4.46 uA
       against 3.64 uA final; the tt case at -40 C with +3 mV stalled ngspice
       at the release
   * - As above, sink 0.3/5.5 um
     - tt 5.94 us, ss_cold 11.94 us
   * - Two LATE windows, sink 0.3/4 um
     - ss_cold 9.94 us; tt at -40 C stalled ngspice at the release, with
       10 uA in the core
   * - Two LATE windows, sink 0.3/5.5 um, det falling in about 30 ns
     - ss_cold 3.94 us, tt at -40 C with +3 mV 5.94 us, no stall

With a 1 uA hold on x, x fell to -0.24 V and VB to -24 mV at ss_cold, and at
ss, 1.08 V and 85 C npn13G2 then stalled ngspice in the wake bench at the
first LATE.

Status
------

Figures are below. They were taken on the schematic with the first circuit's
amplifier and mirror, with the amplifier's -9.7 mV standing offset cancelled by
a threshold shift of -10.2 mV on its (+) input device in the -40 C cases
(wake bench at tt with that shift: VA - VB = -0.001 mV).

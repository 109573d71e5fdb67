Output stage recovery after the plate charge
=============================================

Failure
-------

With the npn pair, the array and the mirror extracted (commit 1842f64), the
amplifier's input difference while C_hold tracks (the hold_offset figure) was
within 0.5 mV at each corner's own point but grew at 85 C, most at slow
process and low supply. VREF moves by about 5 mV per mV of it, so the tc row
and the ripple row were missed at ss_cold. The figures below come from
``signoff sim signoff/vref.toml wake --corner C --samples 0`` (runs at the
corner, at 85 C and at the supply ends) and ``signoff sim signoff/vref.toml tc
--corner C --samples 0``.

.. list-table::
   :header-rows: 1

   * - Point
     - eval_offset_mv
     - ripple_mv
   * - tt, 27 C, 1.2 V
     - -0.34
     - 2.61
   * - tt, 85 C, 1.2 V
     - -1.17
     - 2.89
   * - ss, 85 C, 1.08 V
     - -3.27
     - 3.66
   * - ss, 85 C, 1.32 V
     - -1.48
     - 4.82
   * - ss_cold (-40 C, 1.08 V)
     - -0.49
     - 2.54
   * - ff_hot (85 C, 1.32 V)
     - 0.35
     - 1.11

The tc bench gave 166.4 ppm/C at ss_cold (601.10, 602.08, 605.43, 609.39 and
613.69 mV at -40, -10, 27, 55 and 85 C) and 32.6 ppm/C at tt.

Cause
-----

The offset is not a static one. The amplifier offset testbench, which holds
the amplifier in late evaluate, gives -0.09 mV at ss, 85 C and 1.08 V
(``signoff sim signoff/vref.toml amp_offset --corner ss_cold --at temp=85
--samples 0``, printed as early and late averages because the loop had not
quite stopped moving). The sense switch between VB and the amplifier's (+)
input drops 0.14 mV, so it is not the cause either.

A hand-run copy of the ss, 85 C, 1.08 V wake deck with the amplifier's inner
nodes saved shows what happens in every period. When EVL rises, the plates of
A, B, O and T move from VDD onto VDRV and dump their charge on it. VDRV jumps
by about 0.31 V, and x, which floats on the Miller capacitor outside late
evaluate, jumps with it. The output stage then behaves as a diode-connected
device: xno (0.3/8 um at 0.67 uA of leg P there) pulls VDRV back with its own
gm of a few uS, and the recovery has a time constant near 200 ns. VDRV was
still falling by about 35 mV/us at the end of the period.

The mirror gates follow VDRV through their input capacitors, so the branch
currents were still rising through late evaluate. VA - VB went from +2.8 mV
at the strobe to -5.8 mV at the end of the period, the integrator settled on
a late-evaluate average of -3.1 mV, and the hold window, which sits at the
end of the period, saw the most negative part. VO rose by the same drift
while C_hold tracked it, which is the 3.66 mV of ripple. The recovery is
slowest at slow process and low supply, where leg P carries least and xno's gm is
lowest, and at 85 C, where the mobility is lowest.

Fix
---

The fix makes xno 1.1/8 um and leg P's bias diode xpd 0.67/2 um, a sixth of leg P's
device instead of a half. Leg P then carries 1.7 uA at ss_cold, 2.2 uA at tt
and 2.8 uA at ff_hot, and xno's gm is about three times larger. VDRV now
recovers from the plate charge before the strobe. While C_hold tracks, VDRV
moves by 2.7 mV at ss_cold, 1.1 mV at tt and 0.4 mV at ff_hot. At ss, 85 C
and 1.08 V it moved by 13.5 mV before and by 2.8 mV with xno at 0.9/8 um.
What is left is a small dip when the recharge buffer's bias and the
amplifier's output switch turn on at the start of late evaluate. The supply
current at tt rises by about 1.8 uA.

The output level x then sets what is left of the offset. With xno at
0.9/8 um x sat 13 mV above n3 at ss_cold and 53 mV above it at ff_hot, and
the standing offset was -0.01 and +0.80 mV. 1.1/8 um lowers x by 27 to 45 mV
and centres the offset between the two corners.

The start-up's replica of the output device (xnx, see the note on the
start-up kick) goes from 2.4/8 to 3.6/8 um with it. Before the release the
start-up holds x on that replica, and with the old width x sat far above the
faster device's working level. The start-up then failed at -40 C with 3 mV
of amplifier offset, as described in the Status section. At 3.6/8 um the
replica runs at 1.7 times the output device's current density. A wider
replica would hold x lower still, but each width costs a full set of
start-up runs at the three corners, and 3.6/8 um already starts every case
within 6 us.

Attempts
--------

The figures below come from hand-run copies of the wake deck (ngspice -b, one
thread) at the corner and point named, with the drawn cells as at commit
1842f64 and the inner nodes of the amplifier saved. The post-processing of
the wake bench (``python3 -m artful.wake wake.dat``) gives the figures, and it
gives exactly the signoff figures for the deck before the change.

.. list-table::
   :header-rows: 1

   * - xpd, xno (um)
     - Point
     - eval_offset_mv
     - ripple_mv
     - vref_mv
   * - 2/2, 0.3/8 (before)
     - ss, 85 C, 1.08 V
     - -3.27
     - 3.66
     - 622.1
   * - 1/2, 0.6/8
     - ss, 85 C, 1.08 V
     - -1.29
     - 0.75
     - 610.9
   * - 0.67/2, 0.9/8
     - ss, 85 C, 1.08 V
     - -0.87
     - 0.22
     - 609.7
   * - 0.67/2, 0.9/8
     - ss_cold
     - -0.01
     - 0.57
     - 607.4
   * - 0.67/2, 0.9/8
     - ff_hot
     - 0.80
     - 0.65
     - 599.9
   * - 0.67/2, 1.1/8 (fix)
     - ss_cold
     - -0.34
     - 0.56
     - 609.3
   * - 0.67/2, 1.1/8 (fix)
     - ff_hot
     - 0.36
     - 0.59
     - 602.3
   * - 0.67/2, 1.1/8 (fix)
     - tt
     - -0.14
     - 0.27
     - 606.2

Results
-------

Every figure below is schematic for the amplifier, with the npn pair, the
array and the mirror extracted. The wake figures come from ``signoff sim
signoff/vref.toml wake --corner C --samples 0 -j 1`` (the corner's own point,
85 C and the four ends of temperature and supply), the tc figures from
``signoff sim signoff/vref.toml tc --corner C --samples 0 -j 1`` and the loop
figures from ``signoff sim signoff/vref.toml loop --corner C --samples 0 -j 1``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Before (tt, ss_cold, ff_hot)
   * - eval_offset_mv
     - -0.14
     - -0.34
     - 0.36
     - -0.34, -0.49, 0.35
   * - eval_offset_mv at 85 C
     - -0.34
     - -1.27
     - 0.36
     - -1.17, -3.27, 0.35
   * - ripple_mv at 85 C
     - 0.26
     - 0.16
     - 0.59
     - 2.89, 3.66, 1.11
   * - vref_mv
     - 606.2
     - 609.3
     - 602.3
     - 603.5, 603.3, 600.1
   * - err_pct
     - 0.15
     - 0.73
     - 0.05
     - 0.39, 0.06, 0.41
   * - settle_us
     - 14.7
     - 16.7
     - 13.7
     - 14.7, 15.7, 13.7
   * - ready_abs_err_pct
     - 0.0005
     - 0.045
     - 0.002
     - 0.001, 0.016, 0.001
   * - startup_fc
     - 0.007
     - 0.001
     - 0.61
     - 0.007, 0.001, 0.61
   * - idd_ua
     - 18.30
     - 15.34
     - 22.71
     - 16.46, 13.64, 20.51
   * - tc_ppm
     - 38.8
     - 32.5
     - not run
     - 32.6, 166.4, 58.1
   * - loop.pm_deg
     - 49.6
     - 49.6
     - 58.9
     - 47.8 at ss_cold in the note on the amplifier's random offset

The tc run at ss_cold gives 608.67, 607.75, 608.06, 609.09 and 610.22 mV at
-40, -10, 27, 55 and 85 C (code 28), and the run at tt 609.76, 608.42,
607.27, 606.93 and 606.82 mV (code 31). At tt VREF now falls with
temperature, because R2/R1 was set while the amplifier's drift still added
to the slope (see the note on the box temperature coefficient), so tt meets
the 40 ppm/C stretch goal only just. In the loop run at ss_cold m_normal is
0.009 and m_search -0.297, at tt 0.008 and -0.297, and at ff_hot 0.002 and
-0.033.

VREF at the ends of temperature and supply is 604.3 to 613.5 mV at ss_cold,
604.7 to 607.1 mV at tt and 602.3 to 606.3 mV at ff_hot. The ff_hot run at
-40 C and 1.08 V, which had not settled before, now settles in 14.7 us. At ss
and 1.32 V the ripple is 0.99 mV at -40 C and 0.26 mV at 85 C, against
4.82 mV at both before, so that ripple had the same cause.

The offset at 85 C is still -1.27 mV at ss and 1.08 V, and -0.79 mV at tt and
1.08 V. It is now a standing offset, flat through late evaluate, and in the
runs above it follows the level of x against n3 by about 10 to 20 mV per volt.
x is set by leg P's current, which a resistor defines, while n3 follows the
tail, so the two drift apart with temperature and supply. A leg P current
taken from the tail would be the next thing to try.

The supply current at tt is 18.3 uA against the specification's 20 uA (22.7 uA
at ff_hot, where no row holds it). These runs still had the start-up's x
replica at 2.4/8 um.

Status
------

A CI run of the macro with the faster output stage, the comparator's input
switches and the late cut in search (commit 4d8f995, stopped before its end)
gave what the runs above promised: tc 18.7, 44.7 and 51.1 ppm/C at tt,
ss_cold and ff_hot, strobe_recovery 0.14 mV at tt and recharge_vdrv
-0.39 mV at ff_hot. But with the x replica still at 2.4/8 um the start-up
failed at -40 C with 3 mV of delvto on the amplifier's (+) input device. At
tt the case with -3 mV had not settled at the end of its run (1.44 uA, still
moving 4.8% over the last five periods) and the case with +3 mV started in
12.9 us. At ff_hot the case with -3 mV never started (0.97 uA) and the one
with +3 mV had not settled.

A hand-run copy of the startup_offset deck (tt, -40 C, -3 mV, schematic for
the amplifier and the start-up, inner nodes saved, 12 us) shows why. The
table gives the core current and x 10 ns before each RCK rise. The release
falls in the LATE window before 4 us.

.. list-table::
   :header-rows: 1

   * - Replica
     - Replica level (V)
     - Under the clamp (uA)
     - 4.99 us (uA, x)
     - 5.99 us (uA, x)
     - 10.99 us (uA)
   * - 2.4/8 um
     - 0.600
     - 12.2
     - 8.80, 0.463
     - 2.33, 0.504
     - 1.95
   * - 3.6/8 um
     - 0.545
     - 10.4
     - 4.27, 0.501
     - 3.59, 0.507
     - 3.76

The working level of x is 0.506 V there, so the 2.4/8 um replica held x
95 mV high and the core carried three times its final current under the
clamp. At the release the clamp's diode lets go of VDRV, the output device
(still driven from the high x) pulls VDRV down by about 80 mV, and the Miller
capacitor takes x down with it to 0.44 V. In the next LATE the amplifier
sees the core at 9.5 uA and integrates x further down. The faster output
stage turns that into a rise of VDRV of about 0.1 V in one period, so the
core drops to 2.3 uA with VA at 0.61 V. That is below the point where 3 mV of
offset holds the core (VA near 0.58 V at -40 C in the note on the start-up
release level), and the current then sinks slowly. The old 0.3/8 um device,
with about a third of the gm, moved VDRV that much less for the same error
in x. With the 3.6/8 um replica x is held 40 mV high, the core comes out of
the release at 4.3 uA, and the loop settles from there.

The startup_offset figures with the 3.6/8 um replica come from ``signoff
sim signoff/vref.toml startup_offset --corner C --samples 0 -j 1``, which
runs at -40 C and the corner's own process and supply (schematic for the
amplifier and the start-up, with the npn pair, the array and the mirror
extracted). The row allows 10 us.

.. list-table::
   :header-rows: 1

   * - Case (us)
     - tt
     - ss_cold
     - ff_hot
   * - +3 mV
     - 3.94
     - 4.94
     - 5.94
   * - -3 mV
     - 4.94
     - 3.94
     - 5.94
   * - Final core current, +3 and -3 mV (uA)
     - 3.98, 3.76
     - 3.65, 3.44
     - 4.40, 4.16

At ff_hot the core dips to 2.9 uA in the period after the release in both
cases before it settles, so that corner has the least margin against the
hold-down.

The startup bench at tt (``signoff sim signoff/vref.toml startup --corner tt
--samples 0 -j 1``) starts the core in 4.94 us with EN in the recharge,
4.39 us with EN in evaluate, 5.39 us in the search configuration and 4.99 us
after the supply ramp, so its start_us is 5.39 us.
At ss_cold the same bench gives 3.94, 3.39, 4.39 and 3.99 us (start_us
4.39 us). At ff_hot the recharge, evaluate and ramp cases start in 4.94,
4.39 and 4.99 us, but the search case stops in the extracted npn pair at
3.109 us, so the row has no figure there (note on the start-up release
level).

The tc bench at ss_cold (``signoff sim signoff/vref.toml tc --corner
ss_cold --samples 0 -j 1``, schematic for the amplifier) gives 44.9 ppm/C,
with 606.42, 605.82, 606.50, 607.81 and 609.22 mV at -40, -10, 27, 55 and
85 C (code 30), against 175.6 ppm/C with the old output stage in the CI run of
commit 90894cb.

The strobe bench at tt (``signoff sim signoff/vref.toml strobe --corner tt
--samples 0 -j 1``) gives strobe_recovery 0.14 mV, against 2.57 mV in the CI
run of commit 90894cb.

.. list-table::
   :header-rows: 1

   * - Code
     - V(VO) - V(tap) at the strobe (mV)
     - At the end of evaluate (mV)
     - Difference (mV)
   * - 0
     - -53.15
     - -53.10
     - -0.04
   * - 32
     - -6.12
     - -6.00
     - -0.12
   * - 63
     - 41.19
     - 41.34
     - -0.14

The mirror bench at ss_cold with its old 50 nA step on VDRV gave no figure
(``signoff sim signoff/vref.toml mirror --corner ss_cold --samples 0 -j
1``). Its run without the step was settled, with VDRV before each recharge
the same within 2 uV over the last nine periods. The buffer's turn-on lifts
VDRV by 1.6 mV at the start of every recharge, and VDRV comes back by 1.5 to
1.7 mV before the recharge ends. The faster output stage holds VDRV harder,
so the step moved VDRV by only 3.3 mV and the bench's settling check (the
move across the recharge under half the step) refused the run. The bench
now steps by 150 nA, which moves VDRV by 9.6 mV at ss_cold and 10.0 mV at
ff_hot, about the 9.61 mV that the 50 nA step gave at ff_hot with the old
stage in the CI run of commit 90894cb.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
   * - copy_min
     - 0.911
     - 0.906
   * - vdrv_rec_mv
     - -0.33
     - -0.71
   * - step_mv
     - 9.64
     - 10.01

These come from ``signoff sim signoff/vref.toml mirror --corner C --samples 0
-j 1`` with the 150 nA step. The copy at ff_hot is 0.906 against the limit
of 0.9, so it has little margin.

The fix is in the circuit, with the x replica at 3.6/8 um. The CI run of
commit 6cd86a3 (drawn cells extracted, every other block from its schematic),
with abstol at 10 pA as well (note on the npn13G2 stops),
gives startup 5.39, 4.39 and 5.39 us at tt, ss_cold and ff_hot (the search
case at ff_hot now runs to its end), startup_offset 4.94, 4.94 and 5.94 us,
tc 17.7, 44.9 and 52.6 ppm/C, strobe_recovery 0.14 mV, copy_min 0.918, 0.911
and 0.906, recharge_vdrv -0.50, -0.33 and -0.71 mV and a loop phase margin
of 60.0, 45.3 and 53.6 deg, all met. The supply current at tt is 18.31 uA,
1.87 uA more than in the CI run of commit 90894cb, with leg P now near 2 uA
for the output stage's gm.

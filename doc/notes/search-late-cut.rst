Search loop at ff, -40 C and 1.08 V
===================================

In search the amplifier integrates VA against the core string's top (TOP)
while LATE is high, from CLK's rise to RCK's rise, about 450 ns of every
period. The string's slope gives the search loop several times the gain of
normal use, and the degeneration that SEARCH switches into the input pair is
sized for the three sign-off corners. At ff and -40 C both the pair's and the
mirror's gm are at their highest, and at 1.08 V that was enough to push the
search loop past m = -1.

Failure
-------

At ff, -40 C and 1.08 V the wake bench gave no VREF figure, because VREF was
still falling at the end of the run (vref_drift_pct -1.06, ``signoff sim
signoff/vref.toml wake --corner ff_hot --at temp=-40 --at vdd=1.08 --samples
0``, commit 1842f64, npn pair, array and mirror extracted). The same corner
settled at 1.32 V and at 85 C.

Cause
-----

A hand-run copy of that deck, with more nodes saved, shows three steps. The
period averages below are from it, with time counted from the start of the
run (EN rises at 2.3 us).

.. list-table::
   :header-rows: 1

   * - Period (us)
     - I(VB) (uA)
     - VA (mV)
     - What happens
   * - 7 to 12
     - 5.80, 3.86, 5.47, 3.80, 5.49, 3.79
     - 739 to 695
     - SEARCH high, the loop swings by one period
   * - 13
     - 5.51
     - 733
     - SEARCH falls in the high half of the swing
   * - 14
     - 2.32
     - 551
     - one LATE with VB 50 mV above VA drops the core below Q1's knee
   * - 15 to 29
     - 2.17 falling to 1.78
     - 520 falling to 425
     - the core slides down

In search the loop rang at the period's half frequency, with TOP 100 to
280 mV above and below VA in alternate LATE windows. SEARCH then fell with
the core near 6 uA at the end of evaluate. In the first period of normal use
the pair saw VB about 50 mV above VA for the whole LATE window, and that one
window took the core from 6.2 to 2.5 uA. With VA near 0.6 V at -40 C, Q1
carries almost nothing there and VA and VB both sit near I R2. Branch B then
carried about 0.35% more than branch A, which put VB about 2 mV above VA, and
the loop kept pulling the core down. The start-up latches its release after
enable, so it does not catch a core that falls later.

Fix
---

In search, LATE now ends once a second ramp in vref_phase crosses its
threshold. The ramp is a copy of the hold ramp (0.15/20 um starved pull-up,
reset on CLK's fall) with 34 um2 of gate, started on CLK's rise and held at
ground outside search. A starved ramp is fastest at ff and cold, where the
loop has the most gain, so LATE is cut most there. At the slow and hot
corners the ramp runs past RCK's rise and LATE keeps its full length. Normal
use is unchanged.

The window in search, from LATE's rise to its fall, in hand-run copies of the
wake deck:

.. list-table::
   :header-rows: 1

   * - Corner
     - Full LATE
     - 22.8 um2 ramp
     - 34 um2 ramp
   * - ff, -40 C, 1.08 V
     - 450 ns
     - 229 ns
     - 329 ns
   * - ss, 85 C, 1.08 V
     - 450 ns
     - 450 ns
     -
   * - ff, 85 C, 1.32 V
     - 450 ns
     -
     - 450 ns

Attempts
--------

Unless a row names the wake bench, these are hand-run copies of the wake deck
that signoff wrote for the failing case (or for ss, 85 C, 1.08 V and ff,
85 C, 1.32 V), with vref_phase changed in its cells.spice. I(VB) is the
period average.

.. list-table::
   :header-rows: 1

   * - Version
     - Result
   * - LATE starts on the hold ramp in search (about 96 ns after CLK's rise
       at ff, -40 C, 1.08 V, a 354 ns window)
     - ff, -40 C, 1.08 V settles at 600.9 mV. The search loop still rings
       (5.26, 4.14, 4.95, 4.39, 4.86, 4.47 uA) and the core dips to 3.09 uA
       after the search.
   * - As above with a ramp of 15.2 um2 (290 ns window at ff, -40 C)
     - ff, -40 C, 1.08 V settles at 603.7 mV within two periods of the
       search. ss, 85 C, 1.08 V gets a 95 ns window, the search holds the
       core at 2.73 uA against 2.9 uA before, and VREF is still 0.7% low at
       READY's rise.
   * - LATE starts after an rppd and cap_cmim delay (1 MOhm, 250 fF) in
       search
     - ss, 85 C, 1.08 V gets a 204 ns window and the same slow return as
       above. TOP there is still rising at the end of evaluate, so a window
       moved later in the period holds the search at a lower current.
   * - LATE ends on a 22.8 um2 ramp in search
     - ff, -40 C, 1.08 V settles at 603.7 mV, and the search loop settles
       within two periods at 5.05 uA. The core dips to 2.81 uA in the first
       period after the search. ss, 85 C, 1.08 V is unchanged (622.1 mV).
   * - As above with 26 um2 of ramp
     - ff, -40 C, 1.08 V settles at 603.6 mV (wake bench, below). At ff,
       85 C, 1.32 V LATE then ended about 380 ns after CLK's rise, and
       npn13G2 stopped ngspice there with a timestep too small at 10.93 us,
       so the ff_hot case gave no figures.
   * - 34 um2 of ramp
     - the cell as committed. By hand, ff, -40 C, 1.08 V: the search rings
       down (5.24, 4.73, 4.98, 4.86, 4.93, 4.89 uA), the core dips to 2.97 uA
       in the first period after the search and VREF settles at 600.9 mV.
       ff, 85 C, 1.32 V keeps the full window and 600.1 mV.

Moving the window later in the period, rather than ending it early, lowers
the current that the search settles at, because TOP is still rising at the
end of evaluate at the slow and hot corners. Ending the window early does the
opposite at ff and -40 C (about 4.9 uA in search against 3.81 uA in normal
use), so the first period after the search still dips. The margin to the
knee there is about 0.5 uA.

Status
------

The wake bench now settles at every point of the ff_hot, tt and ss_cold
sweeps. Figures are from ``signoff sim signoff/vref.toml wake --corner CORNER
--samples 0 -j 2`` on the committed cell (npn pair, array and mirror
extracted). The vref_ends row is met at all three corners, with ff, -40 C,
1.08 V at 600.93 mV against no figure before.

.. list-table::
   :header-rows: 1

   * - Point
     - vref_mv
     - settle_us
     - ready_abs_err_pct
     - err_pct
     - eval_offset_mv
     - startup_fc
   * - ff_hot
     - 600.12
     - 13.7
     - 0.0015
     - 0.41
     - 0.34
     - 0.61
   * - ff, -40 C, 1.08 V
     - 600.93
     - 16.7
     - 0.040
     - 0.12
     - 0.15
     - 0.001
   * - ff, -40 C, 1.32 V
     - 601.12
     - 16.7
     - 0.084
     - 0.49
     - 0.56
     - 0.001
   * - ff, 85 C, 1.08 V
     - 604.73
     - 13.7
     - 0.0008
     - 0.57
     - -0.59
     - 0.60
   * - tt
     - 603.52
     - 14.7
     - 0.0013
     - 0.40
     - -0.35
     - 0.007
   * - tt, 85 C
     - 608.55
     - 14.7
     - 0.0040
     - 0.68
     - -1.18
     - 0.15
   * - tt, -40 C, 1.08 V
     - 604.04
     - 14.7
     - 0.0013
     - 0.48
     - -0.02
     - 0.001
   * - tt, -40 C, 1.32 V
     - 598.22
     - 14.7
     - 0.0045
     - 0.16
     - 0.65
     - 0.002
   * - tt, 85 C, 1.08 V
     - 611.88
     - 14.7
     - 0.0003
     - 0.83
     - -1.83
     - 0.15
   * - tt, 85 C, 1.32 V
     - 604.86
     - 14.7
     - 0.0029
     - 0.70
     - -0.62
     - 0.15
   * - ss_cold
     - 603.35
     - 15.7
     - 0.015
     - 0.06
     - -0.49
     - 0.001
   * - ss, 85 C, 1.08 V
     - 622.14
     - 15.7
     - 0.017
     - 1.01
     - -3.27
     - 0.041
   * - ss, -40 C, 1.32 V
     - 599.33
     - 14.7
     - 0.0020
     - 0.17
     - 0.46
     - 0.002
   * - ss, 85 C, 1.32 V
     - 611.87
     - 14.7
     - 0.017
     - 0.72
     - -1.47
     - 0.041

At tt and ss_cold VREF stays within 0.05 mV of the runs before the change
at every point, and the supply current within 0.01 uA. The only other move is
settle_us at tt, -40 C, 1.32 V (14.7 us against 15.7 us), where the ramp
cuts the window a little. The ripple at ss,
85 C, 1.08 V (3.66 mV against 3 mV) was missed before as well.
The hold_offset row covers each corner's own point only. The eval_offset
figures above 0.5 mV at the other points were there before this change
(0.58 mV at ff, -40 C, 1.32 V and -1.83 mV at tt, 85 C, 1.08 V), and the
supply current at ff_hot (20.53 uA against 20 uA) was 20.51 uA before.

At the corners of the loop bench (tt, ss_cold and ff_hot at their own points)
the ramp runs past RCK's rise, so LATE and the loop are as before. The loop
and startup benches were not rerun. The start-up is unchanged.

What is left is the state that caught the core. Below Q1's knee a few mV of
VB over VA hold the core down, and the start-up latches its release, so any
later drop below about 2.5 uA at ff and -40 C would again slide. The search
loop's margin there comes from this cut alone, because the degeneration that
SEARCH switches into the amplifier's pair is sized at the sign-off corners.

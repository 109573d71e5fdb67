VREF after the hand-back, and the reconnection step
===================================================

Failure
-------

With the recharge buffer, the offset-free amplifier, the bridged array and
the new start-up together, VREF settled within 20 us at tt, ss_cold and
ff_hot, but READY rose while VREF was still 2.40% high at tt, 8.79% at
ss_cold and 4.07% low at ff_hot (project row ready_error, at most 0.5%). The
ripple at 85 C was 3.70 mV at tt against 3 mV, and the ss_cold run at 85 C
had not settled at 30 us. These figures are from ``signoff sim
signoff/vref.toml wake --corner tt,ss_cold,ff_hot --samples 0`` at commit
50bf2d6, schematic, and were repeated at commit 67badce.

Cause
-----

Three things added up.

The start-up released the core far above its working current. The clamp's
0.3/5.5 um sink carried about 7 uA into a replica of a branch device, and
because the plates add k VSG to every gate in evaluate, the gates then carried
11 to 15 uA at tt and 14 to 17 uA at ff_hot while the clamp held. VO sat near
the supply for two periods, and C_hold still held 1034 mV (tt) when the hold
switch opened with SEARCH. After the search the hold switch conducted for
45% of each period into R3 (C_hold + 1 pF), 0.38 us, so each period kept
about 0.4 of the error, and four settle periods were not enough.

At the temperature ends the search current is not the current of normal use,
because the search string's current follows VBE/R while normal use is
VBE/R2 + dVBE/R1 (row R8 of the design review). The core carries 11% more in
search at ss_cold and 14% less at 85 C, and the loop in normal use brings it
back by a factor of about 0.6 per period, so VREF needs about seven periods
after the search to come within 0.5% there.

The ripple was a reconnection step. Every recharge drops the branch currents
to about half. At tt and 85 C they were still 1.9% low when the hold switch
closed on CLK's rise (550 ns into the period), 0.5% low at 700 ns and 0.2% low
at 800 ns, so VREF stepped 3.6 mV down within a few ns of the close and crept
back while VO recovered.

Fix
---

* The clamp's sink is now 0.3/22 um (about 2 uA), so the gates carry about
  their working current while the clamp holds (4.3 to 5.4 uA at tt, ss_cold
  and ss, 1.08 V, 85 C in hand-run wake decks). With the lower clamp level a
  second fault showed: x was held up to 70 mV below its working level, so at
  the release VDRV rose and the core fell to a third of its current, which
  at ss, 1.08 V, 85 C left it below Q1's knee for several periods. The
  replica that holds x is now eight times the output device, fed through
  50 kOhm from PDS. Leg P's current is resistor-defined as well, so the level
  tracks it: in the hand-run decks x was held 12 mV under its working level at
  ss_cold and within 4 mV at ss, 1.08 V, 85 C, and the core carried 3.8 to
  5.4 uA in the period after the release. The replica's header is two
  2/0.5 um devices in series, because a single 1/0.13 um header leaked 4 nA
  into it at ff_hot (startup_fc 4.51 fC against 1 fC) and two in series leak
  about 0.3 nA (DC operating point, ff, 1.32 V, 85 C).
* The hold switch now closes about 125 ns after CLK's rise (118 to 128 ns at
  tt, ss_cold and ff_hot in a transient of the ramp alone), from a
  ramp in vref_phase (a 0.15/20 um pull-up into 7.6 um2 of gate, reset on
  CLK's fall, read by a long-channel inverter to keep its crowbar current low),
  when the branch currents have recovered, and opens on RCK's rise as before.
  The window is then about 300 ns, so C_hold is 0.3 pF, which keeps R3
  (C_hold + 1 pF load) near 0.2 us and lets VREF follow the core's return
  after the search within about a period.
* The logic waits nine periods after the search before READY (SETTLE_COUNT
  9), for the seven periods that the core needs at the temperature ends.

Attempts
--------

All figures are schematic. Wake figures come from ``signoff sim
signoff/vref.toml wake --corner CORNER --samples 0 --at temp=T --at vdd=V``
at the corner's own point unless a temperature is named. The start-up
figures come from hand-run copies of the wake deck stopped at 9 us.

.. list-table::
   :header-rows: 1

   * - Version
     - Result
   * - A longer wait (WAIT_COUNT 6), first circuit of this note
     - ready_error 0.93% at tt, 7.64% at ss_cold, 4.55% at ff_hot. Settling at
       ss_cold took 21.7 us, and the ss_cold run at 85 C stopped with a
       timestep too small in Q2. Reverted.
   * - Sink 0.3/27 um, x replica as before (1.2/8 um from a PMOS source)
     - tt: 4.3 to 4.6 uA under the clamp, but 2.85 uA after the release, and
       C_hold 488 mV at SEARCH (final 610 mV)
   * - Sink 0.3/18 um, x replica as before
     - tt: 5.8 to 6.3 uA under the clamp, C_hold 620 mV at SEARCH. ss_cold:
       the core fell to 1.8 uA after the release and stayed there
   * - Sink 0.3/27 um, x replica 1.0/8 um
     - tt clean (4.3 uA after the release). ss_cold: the core fell to
       2.15 uA after the release
   * - x held by four copies of leg P into four 0.3/8 um
     - tt: x 25 mV low. ss_cold: timestep too small in Q1 at 2.55 us
   * - Sink 0.3/27 um, x replica 0.8/8 um
     - ss_cold clean (4.4 uA after the release). ff_hot: x 46 mV high,
       6.7 uA for one period and C_hold 834 mV at SEARCH. At ss, 1.08 V,
       85 C (sink 0.3/22 and 0.3/18 um) the core still fell to 1.9 to
       2.6 uA, and the 30 us wake there ended unsettled (drift 0.125%)
   * - Hold 200 ns after CLK's rise, C_hold 1.5 pF, SETTLE_COUNT 8
     - tt: ripple 0.33 mV, settle 16.7 us, ready_error 0.22%. tt at 85 C:
       ripple 0.40 mV, but C_hold kept about 0.65 of its error each period,
       settle 21.7 us, ready_error 2.64%
   * - Hold about 130 ns after CLK's rise, C_hold 0.75 pF, SETTLE_COUNT 8
     - tt at 85 C: ripple 1.06 mV, settle 20.7 us, ready_error 1.42%.
       ss_cold: ripple 1.04 mV, settle 19.7 us, ready_error 0.92%
   * - As above with C_hold 0.3 pF
     - ss_cold: ripple 1.38 mV, settle 18.7 us, ready_error 0.74%. ff_hot:
       ripple 0.42 mV, settle 17.7 us, ready_error 0.37%
   * - As above with SETTLE_COUNT 9, x replica 0.9/8 um from a PMOS source
     - tt 14.7 us and 0.02%, ss_cold 18.7 us and 0.42%, ff_hot 17.7 us and
       0.19%, ripple 1.13 / 1.38 / 0.43 mV, and 1.33 mV at tt and 85 C. The
       ss_cold run at 85 C ended unsettled (the core fell to 1.24 uA after
       the release), which led to the resistor-fed x replica
   * - Resistor-fed x replica (eight times the output device through
       50 kOhm), sink 0.3/22 um, one 1/0.13 um header
     - tt 14.7 us and 0.03%, ss_cold 18.7 us and 0.41%, ff_hot 17.7 us and
       0.18%. Ripple 1.27 / 1.57 / 0.44 mV, 1.41 mV at tt and 85 C and
       2.52 mV at ss, 1.08 V, 85 C (drift 0.0500%, just settled). startup_fc
       4.51 fC at ff_hot from the header's leakage. startup bench at tt:
       start_us 5.94 us (7.39 before)
   * - The current cell
     - see Status

Status
------

Figures of the current cell (schematic, ``signoff sim signoff/vref.toml wake
--corner tt,ss_cold,ff_hot --samples 0 -j 1``):

Figures of the current cell (schematic). Wake rows come from ``signoff sim
signoff/vref.toml wake --corner CORNER --samples 0 --at temp=T --at vdd=V`` at
the corner's own point, the 85 C column from the same command at temp=85, and
start_us from ``signoff sim signoff/vref.toml startup --corner CORNER
--samples 0``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Before
   * - vref_mv
     - 612.6
     - 619.2
     - 619.2
     - 610.5, 615.5, 618.8
   * - err_pct
     - 0.07
     - 1.43
     - 0.05
     - 0.06, 1.42, 0.05
   * - settle_us
     - 14.7
     - 18.7
     - 17.7
     - 15.7, 19.7, 17.7
   * - ready_abs_err_pct (READY at 19.75 us)
     - 0.02
     - 0.41
     - 0.19
     - 2.40, 8.79, 4.07
   * - ripple_mv at 85 C
     - 1.41
     - 2.51 (1.08 V)
     - 0.41
     - 3.70, not settled, 1.52
   * - eval_offset_mv
     - 0.30
     - -1.39
     - 0.33
     - 0.31, -1.39, 0.27
   * - startup_fc
     - 0.007
     - 0.001
     - 0.61
     - 0.005, 0.00002, 0.42
   * - idd_ua
     - 17.29
     - 14.47
     - 21.66
     - 16.97, 14.34, 20.95
   * - start_us
     - 5.94
     - 5.94
     - 5.94
     - 7.39, 10.39, no figure

At tt and 85 C, which the ready_error row does not cover, READY still rises
with VREF 0.71% low (settle_us 19.7 us), for the same slow return from a
search current 14% below normal use. The ss_cold run at 85 C (ss, 1.08 V)
settles just inside the wake bench's 0.05% drift check (0.0495% between the
last two periods), with settle_us 21.7 us and VREF 638.7 mV, because the core
there also carries 14% less in search. The supply current at tt rose by
0.3 uA, from the hold ramp and the later hold window. hold_offset at ss_cold
(-1.39 mV) did not move with this change.

ready_error, ripple and startup are met at every corner that their rows
cover. What is left is the core's return from the search current at the
temperature ends, which sets settle_us (about seven periods after the search)
and READY's time (19.75 us after EN). A search string whose current follows
normal use over temperature, or a faster loop in normal use, would bring both
down to the tt figure.

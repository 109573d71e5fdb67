Design review
=============

The plan was read by reviewers who had only the specification and the plan,
and who worked concrete cases through it. The table keeps each finding that
held, what was done about it, and the run that covers it. R1 to R8 come from
the first reading, and the two rows after them from a second reading of the
plan. R9 to R13 come from the first circuit's runs, and R14 to R18 from a
reading of the plan as revised after them. The rows up to the second reading
give the first circuit's figures, from ``signoff sim signoff/vref.toml BENCH
--corner CORNER`` on the schematic or from the design-review runs of
``runs/review.toml`` (``make review``). The rows from R9 on give the figures
of the repaired circuit with vref_npn, vref_array and vref_mirror drawn and
extracted, from the sign-off run of commit 2ec92cd on 2026-12-26 (``signoff
run signoff/vref.toml``), unless a row names another run. That run was
stopped after its wake, comparator, tc, line, phase, logic, flow and loop
benches to leave the machine to CI, so the mirror, array, start-up,
clock-rate, strobe and amplifier figures come from the runs each row names.
Since then the npn pair is simulated from its extraction with self-heating off
in every unit, the comparator reads its inputs through switches that open at
the strobe, and the amplifier's late window in search ends early at ff and
cold. Figures after those changes name ``signoff sim signoff/vref.toml BENCH
--corner CORNER --samples 0`` and the commit. The CI run of commit 6cd86a3
(``.ci/run`` on a clean clone) simulates vref_npn, vref_array and vref_mirror
from their extracted layouts and every other block from its schematic, except
in the tc bench, which takes vref_mirror and vref_array from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 8 22 10 20 18 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - What it showed
   * - R1
     - A sampled loop whose frozen AC looks stable oscillates: m near -1.6 at
       k = 0.4, and the string gives 5.6 times the gain in search.
     - blocks the specification
     - Small k (about 0.15) on A, B and T, the input pair integrating only late
       in evaluate, and a 1.4 MOhm degeneration switched between the pair's
       sources in search.
     - loop bench, a 10 fC step on VDRV with the clocks running, normal and
       search, three corners
     - tt: m -0.057 and -0.064, pm 57.9 deg. ff_hot: m -0.056 and -0.022,
       pm 58.1 deg. ss_cold: the core is still starting at the step, so no m
       is printed. With the faster output stage and abstol at 10 pA, pm 60.0,
       45.3 and 53.6 deg at tt, ss_cold and ff_hot, met (CI run of commit
       6cd86a3).
   * - R2
     - The plate charge flows through the input pair and needs a standing
       input difference of 7 to 19 mV.
     - costs vref, tc and ripple
     - An NMOS output stage sinks against the mirror's leg P and takes the
       plate charge, so the pair carries none of it.
     - review run r2, the wake at 1 MHz and at 0.5 MHz
     - VREF 619.37 mV at 1 MHz and 613.78 mV at 0.5 MHz, 5.58 mV apart
       against 1 mV (pending). The input difference is about the same at both
       rates (-9.6 and -9.2 mV), so it is not plate charge.
   * - R3
     - Every recharge looks like the zero-current state, so a start-up fires
       each period and removes about 0.19 pC.
     - blocks the specification
     - The start-up decides and pulls down only late in evaluate, and holds
       through the recharge until VA rises.
     - wake bench (charge per period through the pull-down), startup bench
       with EN rising in recharge and in evaluate
     - 0.38 fC at tt, 0.64 fC at ss_cold, 5.02 fC at ff_hot (pending). Start
       7.94 us with EN in recharge, 8.39 us in evaluate, 13.39 us in search at
       tt (pending). The ff, 1.08 V, 85 C case has not been run.
   * - R4
     - The search truncates, so e lies within one LSB on one side.
     - costs margin on function and mirror_error
     - The comparator's tap sits half an LSB above R3.
     - wake bench, 40 mismatch samples at tt
     - mirror_error worst 1.73%, from 0.009 to 1.73%. The logic bench around
       the model, with the error placed either side of a code boundary, waits
       for the model.
   * - R5
     - VO and the tap differ in source resistance and load, so kickback and
       recharge recovery give 1 to 2% of fixed error in e.
     - costs function and mirror_error
     - A series rppd in the tap lead, equal 0.5 pF on both comparator inputs,
       and equal inverters between the StrongARM and a NOR SR latch.
     - comp bench on the real VO and tap networks, 40 samples at three
       corners; review run r5 with the code held at 0, 32 and 63
     - Mean and sigma 0.20 and 2.34 mV at tt, 0.16 and 2.48 mV at ss_cold,
       0.16 and 2.17 mV at ff_hot. V(VO) - V(tap) moves by 3.40, 1.65 and
       -1.85 mV between the strobe and the end of evaluate at codes 0, 32 and
       63, against 0.6 mV (pending): the inputs are still recovering from the
       recharge dip at the strobe.
   * - R6
     - VBE1 is lower than planned, VA reaches 0.56 V at ff_hot, VREF moves by
       5.5 times the amplifier offset, and 2 and 16 npn units give too much
       VREF spread.
     - degrades vref_mismatch and tc
     - Q1 as 4 units and Q2 as 32, R2/R1 = 8.3, R3/R2 = 0.52, and an lv input
       pair, which still works with VA near 0.5 V.
     - wake bench, 40 samples at tt; review run r6 with 1 mV of delvto on one
       input device; tc bench at tt
     - VREF 601.3 to 636.4 mV over 40 samples (sigma 9.4 mV). 1 mV of delvto
       moves VREF by 4.75 mV. TC 270 ppm/C at tt (pending), mostly the drift
       of the amplifier's systematic offset.
   * - R7
     - C_hold starts empty, VREF settles late after the search, and READY
       rose before it.
     - degrades wake_time; READY was wrong
     - The hold switch runs its normal pattern during the wait, READY rises
       four periods after the search, and R3 (C_hold + load) is 0.47 us at
       most.
     - wake bench (VREF error at READY's rise, settle_us) at three corners
     - READY error 0.33% at tt, 36.5% at ss_cold and 7.1% at ff_hot; settle
       18.7, 21.7 and 20.7 us (both pending). The slow start, not the hold
       capacitor, sets these. EN stepped across eight phases at ss_cold has
       not been run.
   * - R8
     - The search biases O's drain 0.1 V away from normal use at the
       temperature ends.
     - costs function at ss_cold and ff_hot
     - B and O are 20/5 um.
     - review run r8, O's drain stepped from 0.50 to 0.72 V with the clocks
       running at tt; e at the last strobe in the wake bench
     - 2.72 %/V fitted, 3.28 %/V on the step nearest 0.50 V. e at the last
       strobe 0.76% against 0.51% after hand-back at tt. Not yet run at
       ss_cold and ff_hot.
   * - Second reading, 1
     - The amplifier integrates the recharge dip, about 2 mV of input
       difference at 85 C and none at -40 C.
     - costs tc
     - The pair integrates only late in evaluate (its tails are cut
       outside it). A project row holds the input difference while C_hold
       tracks to 0.5 mV.
     - wake bench at tt and 85 C (hold_offset)
     - -9.69 mV at 27 C and -11.29 mV at 85 C (pending). With a 0.5/16 um
       load the difference is -2.32 and -2.21 mV, so the dip itself is kept
       out, but the amplifier in use has a systematic offset that drifts.
       The variants tried are in the amplifier note.
   * - Second reading, 2
     - READY can rise with VREF about 3% off when cold, and no row held it.
     - READY wrong at a corner
     - A project row holds VREF's error at READY's rise to 0.5% at every
       corner.
     - wake bench at three corners (ready_error)
     - 0.33% at tt, 36.5% at ss_cold and 7.1% at ff_hot (pending). At
       ss_cold the core is still rising when READY comes.
   * - R9
     - A recharge only shares charge between VDRV and 3 pF of gates, so the
       loop rings near 65 kHz and branch O keeps most of its error.
     - blocks wake_time, startup, ready_error and vref at the corners
     - A recharge buffer (8 uA while EVL is low, its own resistor bias)
       drives the gate bus, and 4 um recharge switches.
     - mirror bench (recharge_copy, at least 0.9) and wake bench at three
       corners
     - copy_min 0.921, 0.904 and 0.911 at tt, ss_cold and ff_hot with the drawn
       mirror (mirror bench, commit 3d12eae), met. wake_time 14.7, 15.7 and 13.7
       us, met. At three of the four crossings the copy is 0.879 to 0.898
       (crossings note, pending). With the faster output stage and a 150 nA
       step on VDRV, copy_min 0.918, 0.911 and 0.906, met (CI run of commit
       6cd86a3).
   * - R10, R16
     - The pair's drains sit 0.2 V apart, -9.7 mV of input offset that
       drifts with temperature and supply.
     - blocks tc and vref at ff_hot
     - Both drains on a PMOS diode (symmetric load), mirrored to x.
     - hold_offset at three corners, tc and line
     - hold_offset -0.35, -0.49 and +0.35 mV at tt, ss_cold and ff_hot, met;
       at 85 C the input difference is -1.18 mV at tt and -3.26 mV at ss_cold,
       where no row holds it. VREF 603.5, 603.3 and 600.1 mV, met. Over the 38 of
       40 samples that ran, VREF is 580.6 to 625.9 mV; samples 10 and 28 stop in
       the extracted npn pair (pending). The difference at 85 C sets tc at
       ss_cold: 166.4 ppm/C (tc bench, commit 1842f64, pending), and -3.35 mV
       at ss, 1.08 V, 85 C with the comparator's switches (wake bench, commit
       0461b59). The faster output stage (xno 1.1/8 um, leg P near 2 uA) is
       now in, with the start-up's x replica at 3.6/8 um so that it no longer
       stops the start-up when cold (note on the output stage's recovery).
       In the CI run of commit 6cd86a3 hold_offset is -0.16, -0.35 and +0.37 mV,
       -1.30 mV at ss, 1.08 V, 85 C, and tc 17.7, 44.9 and 52.6 ppm/C at tt,
       ss_cold and ff_hot, met.
   * - R11
     - One LSB is 0.7% while the raw error's sigma is 0.35%, and the
       comparator's sigma is 0.39% of e.
     - costs mirror_error and function
     - A binary array of 4.1 fF units behind a 43.6 fF bridge, a comparator
       with a 16/2 pair, 8/2 latch and 1/1 tail, and a tap trim of 1.13% of
       R3.
     - array bench (lsb, range rows), comp bench, 40 samples of the wake
     - LSB 0.237% at tt with the drawn array (array bench, commit d1d39c0) and
       0.226% with the drawn mirror (commit 1c607e4), codes 0 and 63 at -7.30% and
       +7.50%. Comparator sigma 1.15, 1.07 and 1.33 mV and mean -0.51, -0.29 and
       -0.49 mV at tt, ss_cold and ff_hot, within the 3 mV limit but above the
       1 mV aim. With the input switches that open at the strobe, 1.35, 1.05
       and 1.90 mV and +0.50, +0.36 and +0.64 mV (comp bench, 40 samples,
       commit d1a73dd). mirror_error worst 0.95% over the 38 of 40 samples
       that ran (0.84% at the search's first strobe); the other 2 stop in the
       extracted npn pair. With abstol at 10 pA all 40 run: mirror_error worst
       0.99% after the search (0.78% at its first strobe), VREF 576.6 to
       625.2 mV, met, and LSB 0.227% at tt (CI run of commit 6cd86a3).
   * - R12, R17
     - At ss, 1.08 V and 85 C the core never starts, and without the
       amplifier's offset a fixed release level holds the core down when
       cold.
     - blocks vref and ripple at ss_cold and 85 C; costs startup
     - The start-up releases on a replica of Q1 (a level that tracks VBE1),
       latched, and only in late evaluate.
     - startup_offset bench and project row (+3 and -3 mV of delvto on one
       amplifier input device, -40 C, every corner); vref_ends row (VREF at
       -40 and 85 C, 1.08 and 1.32 V, every corner)
     - No figure in the sign-off run: at each corner the start-up bench's six
       transients had not finished after signoff's 30 minutes. With the pair's
       own netlist (self-heating off) the bench runs in about 24 minutes and
       gives 5.99, 8.94 and 5.94 us at tt, ss_cold and ff_hot, met (startup
       bench, commit 1842f64). The two cold cases with offset now run as a
       bench of their own, startup_offset, so that CI runs them beside the four
       enable cases: 3.94, 7.94 and 5.94 us (+3 mV) and 3.94, 8.94 and 5.94
       us (-3 mV) at tt, ss_cold and ff_hot, met (``signoff sim
       signoff/vref.toml startup_offset --corner C --samples 0``, commit
       aca96ec, schematic). With the faster output stage and the 3.6/8 um x
       replica, startup 5.39, 4.39 and 5.39 us and startup_offset 4.94, 4.94
       and 5.94 us at tt, ss_cold and ff_hot, met; vref_ends 601.1 to 615.3 mV
       over 11 of its 12 runs, and the wake at ss_cold, -40 C and 1.32 V stops
       at 13.64 us in the extracted npn pair (CI run of commit 6cd86a3,
       pending). vref_ends: at ff,
       -40 C and 1.08 V the core slid below Q1's knee after the search and
       VREF ended near 291 mV; with the late window in search cut short there
       it settles at 600.9 mV (note on the late cut in search), and VREF over
       the ends is 605.5 to 636.1 mV at ss_cold (wake bench, commit
       0461b59).
   * - R13
     - The wake bench took a moving value as final, the loop bench missed
       the slow mode, and the line deck never used {vdd}.
     - hides wake_time, loop_stability and line_regulation
     - Steady-state figures only when the last two periods agree within
       0.05%; the loop's slowest mode over 21 periods; the line deck from
       {vdd}; the phase bench as the dead_time row.
     - the benches, with pytest cases of an unsettled record and a
       two-mode record
     - The tests pass. Every wake of the run settles within its 0.05% (VREF
       drift of the last periods at most 0.002%), and at ss_cold and 85 C it now
       gives figures (settle 15.7 us). dead_time 10.0 to 11.6 ns at the three
       corners and 7.6 to 12.4 ns at the crossings, met. The line deck gives 7.24
       mV at tt (stretch row); at ff_hot its 1.08 V run has not settled. ngspice
       can write two time points of one edge that agree in their first eleven
       digits, which the wake measurement refused as time that does not
       increase (tt, 85 C); every bench now writes fifteen digits.
   * - R14
     - VDRV sinks during REC because leg P's gate is on the recharged bus.
     - blocks the specification with a buffer
     - Leg P takes a fixed bias of the amplifier's own, and x floats on the
       Miller capacitor outside late evaluate.
     - mirror bench (recharge_vdrv, within 1 mV)
     - recharge_vdrv -0.42, +0.39 and -1.18 mV at tt, ss_cold and ff_hot with
       the drawn mirror (mirror bench, commit 3d12eae); ff_hot missed the 1 mV
       limit, as the schematic did (1.49 mV). With the faster output stage,
       -0.50, -0.33 and -0.71 mV, met (CI run of commit 6cd86a3).
   * - R15
     - A buffer biased from the mirror is weak in REC and dead at zero
       current.
     - blocks the specification
     - The buffer's 1 uA reference runs through 0.9 MOhm from VDD, on in
       late evaluate and while EVL is low.
     - mirror bench at ss_cold, startup bench from zero current
     - See R9 and R12. The supply current at tt is 16.45 uA.
   * - R18
     - The loop's formula used the wrong integration time and aimed at
       m = 0 at 27 C.
     - costs loop_stability
     - Degeneration of 0.8 MOhm between the pair's sources in normal use,
       4.1 MOhm in search.
     - loop bench, slowest mode, three corners
     - m_normal -0.007, -0.004 and -0.027, m_search -0.174, -0.307 and -0.105
       at tt, ss_cold and ff_hot; pm 54.1, 49.2 and 56.5 deg, met (loop bench of
       the run, which finished before it was stopped). The slowest mode is near
       zero in normal use rather than at the plan's +0.15, and m_search at
       ss_cold is the largest. With the faster output stage, m_normal 0.008,
       0.009 and -0.000, m_search 0.000, -0.407 and -0.186, pm 60.0, 45.3 and
       53.6 deg, met, with 0.3 deg of margin at ss_cold (CI run of commit
       6cd86a3).
   * - R2, R5 again
     - VREF moves 5.58 mV between 1 and 0.5 MHz, and VO - tap moves 3.40 mV
       after the strobe.
     - costs vref, function and mirror_error
     - Both are rows at tt now (clock_rate, strobe_recovery).
     - clock_rate and strobe benches
     - On the schematic (CI run of commit b606484) clock_rate gave -3.48 mV
       and strobe_recovery 2.92 mV at code 0. With the drawn cells (commit
       1842f64) strobe_recovery is 5.62 mV, most of it the StrongARM's
       kickback on VO and the string's top, and 2.57 mV with the input
       switches (commit d1a73dd, pending); the rest is VDRV still falling
       after the strobe, which the held-back output stage removes (0.14 mV).
       The wake at 0.5 MHz does not settle: VREF alternates between about 640
       and 527 mV, because the integration window doubles and the loop's
       slowest mode passes m = -1 (note on the comparator inputs, pending).
       With the faster output stage strobe_recovery is 0.14 mV, met, and the
       0.5 MHz wake still moves 2.51% between its last two periods (CI run of
       commit 6cd86a3). A late window of fixed length settled it at -10.0 mV
       but left the wake at ff, -40 C, 1.32 V unsettled (note on the wake at a
       0.5 MHz clock, pending).

   * - Use
     - CLK rising with RCK, EN high through the VDD ramp, or 1.5 pF on VREF
       at ss, 1.08 V and 85 C fails.
     - misleads a user
     - The Ports table of the datasheet states each condition.
     - none, document only
     - \-

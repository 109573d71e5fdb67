Design review
=============

The plan was read by reviewers who had only the specification and the plan,
and who worked concrete cases through it. The table keeps each finding that
held, what was done about it, and the run that covers it. R1 to R8 come from
the first reading; the last two rows come from a second reading of the plan.
Figures are from ``signoff sim signoff/vref.toml BENCH --corner CORNER`` on the
schematic, or from the design-review runs of ``runs/review.toml`` (``make
review``), unless a row names another run.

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
       is printed (pending).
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

The sign-off run longer than CI's two hours
===========================================

Failure
-------

The landing CI of commit 4e60251 did not finish within CI's 7200 s: it was
stopped in the macro's spec check. Two runs of ``.ci/run`` on clean clones
here took 100 minutes (commit d8c8d11) and 124 minutes (commit 4e60251), with
spec checks of 5893 and 7325 s, about 707 and 842 CPU-minutes on 8 cores. In
the second, signoff stopped the loop and array runs at tt as past their
30 minutes, so four rows had no figure.

Cause
-----

* The work: the wake bench's 58 runs take 38% of the CPU time, and the
  start-up, loop and array benches 8 to 11% each. In a wake at tt, the device
  loads take 88% of ngspice's time, most of it in PSP103 (44% in its eval
  routine alone, from perf), over 89,700 Newton iterations and 22,100 time
  points. 8,600 of the points are under 100 ps, at the switching edges.
* The start-up decks ran with trtol=1, which had got them past a stop in Q1
  at a switching edge near zero current (design note on the npn13G2 stops),
  at 1.6 to 2.5 times the time points.
* The order: signoff starts the runs row by row, and the project rows came
  with their longest benches last. clock_rate (25 minutes) and strobe
  (19 minutes) started 97 minutes into the spec check.
* The machine: the same deck takes 1.3 to 1.6 times as long at some times as
  at others. The wake at tt, deck of the CI run of 4e60251 unchanged, took
  270 s in the first CI run, 287 s in the second and 385 s when rerun here
  with fewer runs beside it.

Fix
---

* KLU in the configuration's simulator options. At tt the wake gives the same
  figures (VREF 605.675 against 605.680 mV, mirror error 0.0714 against
  0.0715%, ripple 0.644 against 0.647 mV) in 325 s against 385 s, the two
  run side by side.
* The start-up decks at the default trtol. Every case runs to its end at tt,
  ss_cold and ff_hot with the start times of the CI run of 6cd86a3 to 0.1 ns,
  in 1180 s (startup) and 650 s (startup_offset) a run here, against 1720 to
  1910 s and 1030 to 1080 s in the CI run of 4e60251.
* The project rows ordered by their benches' run time, longest first, so
  the short wake and offset runs fill the cores at the end.
* minutes = 60 on the loop, array and clock_rate benches, each four
  transients or one of 152 us. signoff stopped the loop and array runs at tt
  23 and 22 minutes after writing their decks, as past 30 minutes, while
  eight runs shared the cores. A loop run at tt here, with KLU and started
  with the old 30 minutes, took 8.1 to 8.7 minutes a transient and was
  stopped in its fourth.

Attempts not taken, each a hand-run copy of the wake at tt with KLU:

* reltol 5e-4: 34% fewer Newton iterations, but the ripple reads 0.553 mV
  against 0.644 mV. reltol 1e-3: VREF drifts 0.10% between the last two
  periods, so the run has no steady-state figure.
* chgtol 1e-13: 34% fewer iterations, but the 0.1 mV dip of VREF as the hold
  switch closes is stepped over, and the ripple reads 0.547 mV. chgtol 3e-14:
  15% fewer, and the settle time moves a whole period, to 13.7 us.
* A 20 ns largest step in the wake: 7% fewer iterations. A 5 ns step in the
  mirror deck: copy_min 0.9077 against 0.9064 at ff_hot, so its 1 ns step
  stays.

Status
------

Mended in the configuration; the run time of the whole CI is the next
clean-clone run's. From the runs above, the spec check's CPU time falls by
about a fifth, an estimate and not a CI figure. On a
machine at its slowest seen here, the check still takes most of CI's two
hours, so a further cut has to come from the work itself: fewer devices in
the simulated macro (the phase generator has 122 of the 372 MOS devices in
the macro's cells) or fewer transients in the benches that run several (the
array bench runs codes 31 and 32 at every corner, and only the lsb row at tt
reads them).

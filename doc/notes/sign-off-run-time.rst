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

Every run named here has vref_npn, vref_array and vref_mirror extracted from
their layouts and every other block from its schematic; the tc bench takes
vref_mirror and vref_array from their schematics.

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

* KLU in the decks of every bench but the wake and tc. In a wake at tt, KLU
  gives the same figures as Sparse 1.3 (VREF 605.675 against 605.680 mV,
  mirror error 0.0714 against 0.0715%, ripple 0.644 against 0.647 mV) in 325 s
  against 385 s, the two run side by side. The CI run of commit 273996b had
  KLU in every deck (113 minutes, spec check 6709 s, 863 CPU-minutes, with the
  machine at its slowest seen here). Its benches other than the wake and tc
  gave the figures of the CI run of commit d8c8d11 to 0.01 ns, 0.001 mV and
  0.001% but for the loop. There, and not in the decks that keep Sparse 1.3:

  - Mismatch samples 17 and 26 of the wake stopped at 6.57 and 7.98 us, and
    the wake at tt, -40 C and 1.08 V at 3.0 us, each with a timestep too
    small. The wake at ss_cold, -40 C and 1.32 V, which stops at 13.64 us under
    Sparse 1.3, ran to its end at 606.1 mV.
  - Each tc run failed at its first hold stretch, because KLU cannot add the
    matrix element that an .ic line of a recorded state needs.
  - The loop's phase margin was 51.7, 59.8 and 53.4 deg at tt, ss_cold and
    ff_hot, against 60.0, 45.3 and 53.6 deg under Sparse 1.3. Both hold the
    45 deg limit, but the fit of the step's decay answers to the solver's
    round-off by up to 14 deg, more than the bench's figure suggests.

* The start-up decks at the default trtol. Every case runs to its end at tt,
  ss_cold and ff_hot with the start times of the CI run of 6cd86a3 to 0.1 ns,
  in 1140 to 1180 s (startup) and 330 to 660 s (startup_offset) a run, against
  1720 to 1910 s and 1030 to 1080 s in the CI run of 4e60251.
* The project rows ordered by their benches' run time, longest first, so
  the short wake and offset runs fill the cores at the end. In the CI run of
  273996b the last long run, a wake at the supply and temperature ends,
  started 104 minutes into the spec check, and the check ended at 112.
* minutes = 60 on the loop, array and clock_rate benches, each four
  transients or one of 152 us. signoff stopped the loop and array runs at tt
  23 and 22 minutes after writing their decks, as past 30 minutes, while
  eight runs shared the cores. In the CI run of 273996b each loop run took
  34 to 35 minutes.

Attempts not taken, each with KLU, on a hand-run copy of the wake at tt but the
last, which is the mirror bench at three corners:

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

Open. The mix of solvers has not run as a whole: each deck's solver is the one
it ran with in a CI run (Sparse 1.3 for the wake and tc in that of d8c8d11, KLU
for the rest in that of 273996b). With the wake on Sparse 1.3 the spec check
takes about a tenth longer than in the run of 273996b, so on the machine at its
slowest it still takes most of CI's two hours. A further cut has to come from
the work itself: fewer devices in the simulated macro (the phase generator has
122 of the 372 MOS devices in the macro's cells), fewer transients in the
benches that run several (the array bench runs codes 31 and 32 at every
corner, and only the lsb row at tt reads them), or a wake that stops the
mismatch samples' stall under KLU. The loop bench needs a bound on its
figure's round-off before its phase margin can be quoted to better than
about 15 deg.

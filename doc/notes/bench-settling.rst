Benches that took a moving value as final
=========================================

Failure
-------

Three benches of the first circuit measured the wrong thing. The wake bench
took its last period as the calibrated steady state whatever VREF was still
doing: at ss_cold the 26 us run gave 21.7 us and 523 mV, while the same run to
45 us ends at 573 mV and settles 36.7 us after EN. The loop bench fitted the
per-period multiplier over the four periods after its step, where a fast mode
of m near -0.06 hides the slow ring of the loop. The line deck set its own
supplies and never used {vdd}, so the sign-off took no figure from it.

Cause
-----

Each bench read a figure at a fixed time and assumed that the run had
settled by then. None of them checked it, and the four-period fit had no way
to see a mode that only shows after five or more periods.

Fix
---

* The wake bench runs to 30 us and compares the last two period averages of
  VREF. When they differ by more than 0.05%, it prints only the figures of
  the search (raw and strobe errors, the event times) and the drift itself
  (vref_drift_pct), with the reason on stderr, so every row of the calibrated
  steady state fails as not measured.
* The loop bench runs 21 periods after the step and fits up to three modes to
  the late-evaluate samples of VDRV (a least-squares linear prediction, one
  more mode only where it cuts the residual by more than four). The phase
  margin comes from the slowest mode. A ring of r per period and N periods a
  cycle decays by r^(N/2) in each half cycle, as a mode of multiplier
  -r^(N/2) does in each period, so that is the multiplier it is judged by.
* The line deck starts at {vdd} and steps to 1.08 V and 1.32 V, holding each
  for 35 us, and prints dvref_mv over the three only when VREF has settled
  to 0.1 mV over the last seven periods at every supply.
* The phase generator's bench is now a row (dead_time, at least 5 ns at every
  corner).

What the first circuit gave with the fixed benches
--------------------------------------------------

All at tt on the schematic of the first circuit, each from ``signoff sim
signoff/vref.toml BENCH --corner tt --samples 0`` at commit 5bf5b13.

* wake: at 27 C VREF 619.75 mV with a drift of -0.012%, settle 19.7 us. At
  85 C VREF still moves by -0.058% between the last two periods, so that run
  gives no steady-state figure.
* loop: the slowest mode is a ring of 14.2 periods in normal use and 11.0 in
  search, with equivalent multipliers of -0.119 and -0.169, so pm 54.2 deg.
  The four-period fit had given m = -0.057.
* line: after 35 us VREF still moves by 0.10 mV at 1.2 V and 0.13 mV at
  1.08 V over seven periods (0.049 mV at 1.32 V), so the deck prints no
  dvref_mv.

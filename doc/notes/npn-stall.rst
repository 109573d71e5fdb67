ngspice stops in the core's npn13G2 near zero current
=====================================================

Failure
-------

With the repaired circuit, several runs of the CI run of commit 50bf2d6
(schematic) stop with "Timestep too small" in Q2 (xq2_31) or Q1 (xq1_0) of
vref_npn: 6 of the 40 wake samples at tt (between 2.3 and 19 us), the wake at
ff_hot with 85 C and 1.08 V (2.3 us), the tc search at ff_hot (4.0 us), two
startup cases at ff_hot (1.6 and 5.0 us), the array bench at ss_cold and
ff_hot (23.0 and 11.0 us) and the line deck at ss_cold (60 us). Each of those
rows then has no figure.

Cause
-----

The kit's npn13G2 model has a thermal node for self-heating, and near zero
current it makes the Newton iteration fail, which the simulator notes warn of
for start-up and power-down runs. Most stops come just after EN or while the
start-up has the core near zero current. The first circuit met it less often
because its amplifier's standing offset pulled the core up from any state.
The start-up's replica npns already hit it, and there self-heating is turned
off (selft=0), because they carry tens of nA.

Attempts
--------

* Self-heating off (selft=0) on the 36 units of Q1 and Q2, in a copy of
  commit bafbc2c that is not committed: the wake at ff_hot, 85 C and 1.08 V,
  which stopped at 2.3 us in CI, runs to its end with VREF 621.42 mV, a
  mirror error of 0.39% and 19.42 uA (``signoff sim signoff/vref.toml wake
  --corner ff_hot --at vdd=1.08 --samples 0``, schematic). The same command's
  run at -40 C and 1.08 V gives 579.59 mV and a mirror error of 2.69%.

* Self-heating off on Q1 and Q2 in the product (``netlist/generate.py``). The
  wakes of ``signoff sim signoff/vref.toml wake --samples 0`` at tt, ss_cold and
  ff_hot with their temperature and supply ends (18 runs, schematic) all run to
  their end; ff_hot at 85 C and 1.08 V gives 621.42 mV. The startup bench at
  ff_hot still stops in Q1 (xq1_0), at 4.99 us in the 10 us supply ramp (VDD
  at 0.66 V, branch B at 0.54 uA) and at 3.58 us in the -40 C case with -3 mV
  of offset, so the thermal node was not the only cause there.
* The ramp case alone, as a hand-run copy of that deck stopped at 8 us, with
  one change at a time: the stop at 4.99 us is repeated as it is, and each of
  a 2 ns largest step, trtol=1, gmin=1e-10 and rshunt=1e12 gets past it. The
  largest step and trtol=1 cost two to three times the time points, and gmin at
  1e-10 S is a large conductance on every junction. rshunt=1e12 puts 1 pA/V
  from every node to ground, which moves C_hold (1.5 pF at 0.6 V) by under
  1 uV in a period and a floating mirror gate (about 0.2 pF) by under 5 uV in
  an evaluate phase, well below every figure's resolution, at the fewest extra
  points (3100 for 8 us against 1689 for the 5 us before the stop).
* rshunt=1e12 in the configuration's simulator options: the startup bench at
  ff_hot runs every case to its end (start_us 8.94 us, ``signoff sim
  signoff/vref.toml startup --corner ff_hot``, schematic), but the wake at
  ss_cold and 85 C, which ran to its end without it, now stops at 4.11 us. A
  copy of that run stopped at 6 us gets past 4.11 us without rshunt, with
  rshunt=1e13 or 1e11, with itl4=50 or with trtol=1, and stops with rshunt=1e12
  alone, with maxord=2 or with itl4=50 added. The -40 C case of the startup bench
  at ff_hot gets past its stop with rshunt=1e12, with gmin=1e-11 and rshunt=1e12,
  or with trtol=1, and stops with rshunt=1e11 or 1e13, gmin=1e-11 or itl4=50
  alone; gmin=1e-11 with rshunt=1e12 then stops the 10 us ramp at 4.95 us. Only
  trtol=1 got past all three, at 1.6 to 2.5 times the time points, which CI's
  time cannot carry. The stops come at the same instant whatever the option,
  just after a switching edge (0.58 us into the period, and just after REC
  falls), so they are a convergence failure at an edge rather than a drift.
* Two of the tt mismatch samples that stopped in Q2 in CI (seeds 12 and 16, at
  2.31 and 4.60 us) rerun from their CI decks with self-heating off and nothing
  else changed: both run to 30 us, with and without rshunt=1e12.
* The product keeps self-heating off and no shunt in the configuration. The
  startup bench alone sets rshunt=1e12 in its deck, where 1 pA/V moves none of
  its figures (a start time to 10% of the final current).

Status
------

Mended for the runs tried. Convergence at an edge near zero current depends on
the options in ways no single option set covers, so a stop that remains in CI is
named in signoff/pending with its row, and trtol=1 on that bench is the next step.

With the pair drawn
-------------------

The stops came back once vref_npn was drawn. signoff's extraction writes each
unit as ``npn13g2 nx=1`` and drops the schematic's ``selft=0``, so the kit's
default (self-heating on) applies to all 36 units again. In the sign-off run
of commit 2ec92cd two of the 40 tt samples (10 and 28, at 4.6 and 15.0 us),
the tc run at tt held at -40 C and the line run at ss_cold stop with a
timestep too small in unit x35, the same failure as before. The fix that
keeps the drawn cell is a netlist of the project's own for vref_npn:
``make layouts`` runs ``signoff extract layout/extract.toml vref_npn`` and
writes ``build/own/vref_npn.spice``, signoff's extraction with ``selft=0``
added to each of the 36 units (it fails unless every unit has it), and the
cell's ``extracted`` key in the macro's configuration names that file. The
drawn cell's own configuration still extracts the layout itself, so its
planted open collector is still caught by the dvbe row. Self-heating at the
pair's few uA would warm a unit by about 0.01 K, which the schematic leaves
out as well.

Runs with that netlist (``signoff sim signoff/vref.toml BENCH --corner tt
--samples 0``, the other drawn cells extracted by signoff):

* tc at tt, which stopped at -40 C before, runs all five temperatures:
  601.24, 600.78, 600.98, 601.92 and 603.23 mV from -40 to 85 C with code
  28, 32.6 ppm/C (tc row met, and the 40 ppm/C stretch row as well).
* The six wakes at tt (27 C, 85 C and the four ends of temperature and
  supply) all run to their end and settle. The 85 C run first ended in a
  parse error, not a stop: ngspice wrote two time points of one edge that
  share their first eleven digits, and the wake measurement refuses time
  that does not increase. Every bench now writes its data with fifteen
  digits (``set numdgt=15``), and the same run gives ripple 2.89 mV.
* The start-up bench, which signoff stopped after 30 minutes at each corner
  in the sign-off run of commit 2ec92cd, now runs its six transients in 24,
  23 and 23 minutes at tt, ss_cold and ff_hot (one thread each, two other
  jobs on the machine) and gives start_us 5.99, 8.94 and 5.94 us, with
  3.94, 7.94 and 5.94 us for the -40 C case with +3 mV of delvto and 3.94,
  8.94 and 5.94 us with -3 mV. Its bench now allows 60 minutes, because CI
  runs it beside the other benches.

The own netlist does not remove every stop. In a CI run of commit 4d8f995
(with a faster output stage that is not in the circuit now, stopped before its
end), three of the 40 mismatch samples at tt (7, 25 and 32) stopped with a
timestep too small in unit x32 (one of Q1's) at 7.56, 15.0 and 19.0 us, and the line
bench at ss_cold stopped at 0.61 us in unit x0, all with ``selft=0`` on every
unit. As before, the stops fall just after a switching edge. The mismatch rows
stay on the pending list while any sample stops, and trtol=1 on the wake
bench, at 1.6 to 2.5 times its time points, is the next thing to try.

Stops in the CI run of commit 90894cb
-------------------------------------

Failure
~~~~~~~

That run still stopped in an npn13G2 in three places, all with self-heating
off in every unit: the loop bench at ss_cold, the wake at tt, -40 C and
1.08 V, and the mismatch samples 25, 32 and 35 of the wake at tt. So
loop_stability had no figure at ss_cold, vref_ends none at tt, -40 C and
1.08 V, and vref_mismatch and mirror_error covered only 37 samples.

Cause
~~~~~

The loop and the cold wake were repeated with signoff, and every stop as a
hand-run copy of its deck cut a little past the stop, with the npn pair, the
array and the mirror extracted. A sample's deck differs from the typical one only in its kit
libraries and its seed (``.option seed=K`` for sample K), so a copy of sample
1's deck with the seed set repeats samples 25, 32 and 35 without running the
other 39. In the extracted pair x0 to x31 are Q2's units on QB and x32 to x35
are Q1's units on VA, so x32 is a unit of Q1.

.. list-table::
   :header-rows: 1

   * - Run
     - Stop (us)
     - Unit
     - State at the stop
   * - ``signoff sim signoff/vref.toml loop --corner ss_cold --samples 0``,
       both transients in normal use
     - 12.0004, 0.4 ns into RCK's rise
     - x32 (Q1)
     - core at its working point: VA 734.5 mV, QB 693.0 mV, 3.48 uA into
       VA, 0.246 uA in the unit
   * - same run, both transients in search
     - 7.9798, 20 ns before RCK's rise
     - x0 (Q2)
     - branch B feeds the string in search, so Q2 carries nothing: QB at
       0.8 uV and about 1e-20 A in the unit
   * - ``signoff sim signoff/vref.toml wake --corner tt --at temp=-40 --at
       vdd=1.08 --samples 0``
     - 10.9197, 80 ns before RCK's rise
     - xrq0 (start-up replica)
     - det low since the release, so xre is off and the replica's emitter
       (ne) floats at 217 mV, with VA at 739 mV and the collector at VDD
       through xqh: 10 pA into the collector and 8 pA out of the base
   * - sample 25 at tt (hand-run copy, seed 25)
     - 17.0003, at RCK's rise
     - x0 (Q2)
     - normal use, QB 584 mV, 50 nA in the unit
   * - sample 32 at tt (hand-run copy, seed 32)
     - 25.0003, at RCK's rise
     - x32 (Q1)
     - normal use, VA 641 mV, 382 nA in the unit
   * - sample 35 at tt (hand-run copy, seed 35)
     - 11.9945, 5.5 ns before RCK's rise
     - x0 (Q2)
     - in search, QB at 34 uV and about 2e-20 A in the unit

The hand-run copies stop at the same instant as signoff's runs (and as CI,
to its printed digits), and every step ends at 6.25e-21 s. The unit named is
only the first of its group of identical units that ngspice's test reaches.

ngspice's VBIC code takes a Newton iteration as converged only when every
branch current, each junction's charge current included, matches its linear
prediction to reltol of that current plus abstol. Every stop above has a
branch that carries almost nothing: the base-collector junction of a
diode-connected unit sits at 0 V, Q2 carries about 1e-20 A while SEARCH
steers branch B away, and the replica runs at a few pA with its emitter
open. Such a branch is held to abstol alone, 1 pA by default, while its
charge term grows as C/dt each time the step is cut, so one refused step at
an edge makes the next one harder until the step is below ngspice's
smallest. That fits the stops coming at the same instant whatever else was
set in the earlier attempts, and a larger abstol getting past every one of
them.

Attempts
~~~~~~~~

The first two were made on hand-run copies with one change each.

* abstol=1e-11 (10 pA) in the deck's options. The loop copy in normal use
  (cut at 12.3 us) runs past 12.0 us with 6845 time points, against 6482
  for the 12.0 us before the stop without it. The search copy (cut at
  8.3 us) runs past 7.98 us with 4855 points, against 4507 before the stop.
  The wake copy at tt, -40 C and 1.08 V (cut at 11.2 us) runs past
  10.92 us with 6199 points, against 6321 before the stop. Samples 35, 25
  and 32 (cut at 12.4, 17.4 and 25.4 us) run past their stops with 7497,
  10483 and 15005 points, against 7069, 10130 and 14649 up to the stop.
* method=trap in place of gear. The loop copies in normal use and in search
  run past their stops with 5424 and 3866 points, fewer than gear. It
  changes the integration of every bench, and gear was kept here until trap
  has been run over them.
* abstol=1e-11 in the configuration's simulator options (commit 286c4bd),
  in signoff's own runs. The loop bench at ss_cold runs its four transients
  to 42.5 us (23935, 23955, 26279 and 26298 time points) and gives pm
  51.85 deg, with m -0.00203 in normal use and -0.235 in search. The wake at
  tt, -40 C and 1.08 V runs to its end with code 35, VREF 608.10 mV, a mirror
  error of 0.64%, wake_time 13.70 us and 15.44 uA. Samples 25, 32 and 35 at
  tt, each run whole as a hand-run copy of sample 1's deck with its seed and
  the new options, all run to their end (17656, 17561 and 17699 time
  points):

  .. list-table::
     :header-rows: 1

     * - Sample
       - Code
       - VREF (mV)
       - Mirror error after the search (%)
       - Before the search (%)
     * - 25
       - 36
       - 604.26
       - 0.18
       - 0.20
     * - 32
       - 35
       - 607.83
       - 0.02
       - 0.26
     * - 35
       - 34
       - 610.89
       - 0.37
       - 0.14
* The line bench at ss_cold, which CI also saw stop in the pair, still
  stops with abstol at 10 pA (``signoff sim signoff/vref.toml line --corner
  ss_cold --samples 0``), now at 0.5616 us in the replica xrq0. EN is high
  from the start in that bench, and the stop comes just after det rises,
  with the core at zero current (VA 1.1 mV), ne held at ground by xre and
  about 1 nA of charge current in the unit. Hand-run copies cut at 0.8 or
  8 us stop at the same instant in x0 with abstol at 1 pA or 30 pA, with
  trap or with rshunt=1e12. With 100 pA the copy cut at 0.8 us runs to its
  end, but the whole deck then stops at 2.0005 us in x0, at RCK's rise, and
  with trtol=1 the copy stops at 0.614 us in x0. Two pairs get the 8 us
  copy through its start: abstol=1e-10 with trtol=1 (7811 time points) and
  abstol=1e-11 with maxord=1 (12426 points). A core that starts from zero
  current is not covered by abstol alone.

Fix
~~~

The macro's configuration now sets abstol=1e-11 beside gear and
reltol=1e-4. It is a convergence tolerance on each branch, not a current
that flows. The wake at tt and at ff_hot, with and without it, moves no
figure by more than a few uV or a few thousandths of a percent, and the code
is the same. The runs with it are ``signoff sim signoff/vref.toml wake
--corner tt --at temp=27 --at vdd=1.2 --samples 0`` and the same at ff_hot
with 85 C and 1.32 V, and the runs without it are hand-run copies of those
decks with abstol removed, read by ``artful.wake``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1 pA
     - tt, 10 pA
     - ff_hot, 1 pA
     - ff_hot, 10 pA
   * - code
     - 36
     - 36
     - 38
     - 38
   * - vref (mV)
     - 609.2494
     - 609.2511
     - 602.9654
     - 602.9635
   * - mirror error after the search (%)
     - 0.0243
     - 0.0240
     - 0.2063
     - 0.2062
   * - mirror error before the search (%)
     - 0.0873
     - 0.0872
     - 0.1435
     - 0.1435
   * - ripple (mV)
     - 0.9265
     - 0.9253
     - 0.4571
     - 0.4561
   * - settle (us)
     - 14.6999
     - 14.6999
     - 14.6999
     - 14.6999
   * - supply current (uA)
     - 16.4376
     - 16.4376
     - 20.5623
     - 20.5649
   * - error at READY (%)
     - 0.0018
     - 0.0012
     - 0.0001
     - 0.0010
   * - hold offset (mV)
     - -0.3737
     - -0.3746
     - 0.3097
     - 0.3096
   * - start-up charge (fC)
     - 0.0069
     - 0.0070
     - 0.6092
     - 0.6091
   * - time points
     - 17472
     - 17435
     - 17289
     - 17316

The largest move, in the error at READY at ff_hot, is 0.0009% of VREF,
about 5 uV, against a limit of 0.5%. The wake runs with 0.2% fewer time
points at tt and 0.16% more at ff_hot.

Other benches with abstol at 10 pA: the start-up bench at ff_hot (``signoff
sim signoff/vref.toml startup --corner ff_hot --samples 0``) runs its four
transients (19970, 20275, 28917 and 24534 time points) and gives start_us
5.94 us, as in CI. The line bench at tt (``signoff sim signoff/vref.toml
line --corner tt --samples 0``) gives 7.4151 mV with 60758 time points,
against 7.4425 mV and 60790 points for a hand-run copy of its deck with
abstol removed. The supply-end levels move by 8 and 19 uV (606.553 against
606.561 mV at 1.08 V, 599.138 against 599.119 mV at 1.32 V), less than the
9 to 34 uV that VREF still spreads over the last seven periods of each
level, so the line figure is not resolved to better than those few tens of
uV.

Status
~~~~~~

Mended for the stops named under Failure. With abstol at 10 pA the loop
bench at ss_cold gives pm 51.85 deg, the wake at tt, -40 C and 1.08 V gives
608.10 mV, and samples 25, 32 and 35 run to their end, so loop_stability,
vref_ends, vref_mismatch and mirror_error can have every figure once CI has
run with it. The line bench at ss_cold still stops as its core starts from
zero current, so line_regulation has no figure there yet. A hand-run copy
of the whole line deck at ss_cold with abstol=1e-10 and trtol=1 runs to
105.2 us with 103067 time points and gives 9.28 mV (610.11 mV at 1.08 V,
600.83 mV at 1.32 V), against 60758 points for the whole deck at tt. The
copy with abstol=1e-11 and maxord=1 was stopped by hand after 34 minutes,
before its end, so it gave no figure. The first
pair could go into the line deck alone, as trtol=1 once did in the start-up
benches, once the line figure at tt has been compared with and without it.

The CI run of commit 6cd86a3 (drawn cells extracted, every other block from
its schematic), with abstol at 10 pA and the faster output stage, runs every one of the stops named under Failure to its end: all 40
mismatch samples, the loop at ss_cold (pm 45.3 deg) and the wake at tt,
-40 C and 1.08 V (606.0 mV). One new stop is there: the wake at ss_cold,
-40 C and 1.32 V stops at 13.64 us in Q2's unit x0, so vref_ends stays on
the pending list, and the line bench at ss_cold stops at 0.561 us as in the
runs above, with ngspice naming node search there.

With KLU in place of Sparse 1.3 (CI run of commit 273996b), the wake at
ss_cold, -40 C and 1.32 V runs to its end (606.1 mV, also in ``signoff sim
signoff/vref.toml wake --corner ss_cold --at temp=-40 --at vdd=1.32 --samples
0``; vref_npn, vref_array and vref_mirror extracted, every other block from
its schematic), but mismatch samples 17 and 26 stop at 6.57 and 7.98 us (26 in Q2's
unit x0) and the wake at tt, -40 C and 1.08 V at 3.0 us, so the wake keeps
Sparse 1.3 and vref_ends its pending row. The start-up benches no longer
need trtol=1: with KLU and the default trtol every case of startup and
startup_offset runs to its end at tt, ss_cold and ff_hot in that run, with
the start times of the CI run of commit 6cd86a3. The line bench at ss_cold
still stops at 0.561 us with KLU.

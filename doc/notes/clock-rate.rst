Wake at a 0.5 MHz clock
=======================

The amplifier integrates VA - VB only while LATE is high. LATE was the AND of
CLK and evaluate, so it ran from CLK's rise to RCK's rise, which is 450 ns of
every period at 1 MHz. The clock_rate bench wakes the macro at 1 MHz, powers
it down and wakes it again with both clocks at 0.5 MHz and every time in the
period doubled, and the clock_rate row asks for VREF within 1 mV between the
two wakes at tt.

Failure
-------

The row had no figure in the CI run of commit 90894cb, because the 0.5 MHz
wake did not settle. In the run of the note on the comparator inputs
(``signoff sim signoff/vref.toml clock_rate --corner tt --samples 0``, npn
pair, array and mirror extracted) the 1 MHz wake ended on code 36 at
609.48 mV, and in normal use the 0.5 MHz wake alternated between 639.9 and
527.2 mV every other period, so the bench's post refused it as unsettled.

Cause
-----

At 0.5 MHz LATE lasts 900 ns instead of 450 ns. The phase margin of
54.1 degrees at tt in the datasheet is m = -0.17 for the loop's slowest mode,
and with the integration time doubled the loop's formula puts m between -1.1
and -1.2, so the loop settles into a period-two cycle. SEARCH is low by then
and the comparator does not strobe, so the cycle lies in the loop and not in
the comparator or the tap.

Fix
---

No fix is in the circuit yet, and the phase cell is the one before the
attempts below. The attempts show that the 0.5 MHz loop is easily made
stable, but that VREF then still depends on where LATE and the hold window sit
in evaluate. A fix needs VDRV and the core recovered from the recharge before
CLK's rise at 1 MHz (the faster output stage does most of that), and the
search's decision taken at the same point of that recovery at both rates.

Attempts
--------

Late window of fixed length
~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first attempt LATE also ended when a third ramp in vref_phase,
started on CLK's rise, crossed its threshold, as a NAND4 of CLK, evaluate,
the search cut and the new window. The ramp was a starved pull-up
(0.15/40 um, half the hold ramp's current) into 17.6 um2 of NMOS gate, reset on CLK's fall and held at
ground in power-down. The gates that made the NAND3's third input from
SEARCH and the cut (XNCT4/XPCT4, XNCT5/6 and XPCT5/6) were removed, because
the cut ramp is held at ground outside search, so cut_n alone carries the cut.

The window was measured in hand-run decks of the phase bench's circuit
(the phase cell from its schematic, clocks through kit inverters, 300 fF on
every output), with 1 MHz clocks for eight periods and 0.5 MHz clocks after
them and SEARCH high in one period of each. The table gives LATE's length
from its rise to its fall at mid-supply. In search the cut ramp always ends
LATE before the window does, so the search was as before.

.. list-table::
   :header-rows: 1

   * - Point
     - Normal, 1 MHz (ns)
     - Normal, 0.5 MHz (ns)
     - Search, 1 MHz (ns)
     - Search, 0.5 MHz (ns)
   * - tt
     - 450
     - 538
     - 450
     - 460
   * - ss_cold
     - 450
     - 512
     - 436
     - 436
   * - ff_hot
     - 450
     - 550
     - 450
     - 492
   * - ff, -40 C, 1.08 V
     - 398
     - 398
     - 331
     - 331
   * - ff, -40 C, 1.32 V
     - 340
     - 340
     - 291
     - 291
   * - tt, -40 C, 1.32 V
     - 368
     - 368
     - 311
     - 311
   * - ff, 85 C, 1.08 V
     - 450
     - 648
     - 450
     - 572
   * - tt, 85 C, 1.08 V
     - 450
     - 751
     - 450
     - 651
   * - ss, 85 C, 1.32 V
     - 450
     - 686
     - 450
     - 595
   * - ss, 85 C, 1.08 V
     - 450
     - 880
     - 450
     - 760

At tt, ss_cold and ff_hot the window ends after RCK's rise at 1 MHz (the ramp
crosses 501 ns after CLK's rise at ss_cold and not before CLK's fall at the
other two), so LATE is as before at the three sign-off corners.
A starved MOS ramp is fastest at -40 C, and there it cuts the 1 MHz window to
340 to 398 ns. At 85 C and slow process it barely cuts the 0.5 MHz window
(880 ns at ss, 85 C, 1.08 V). No ramp size can keep 450 ns at 1 MHz at every
point and cut the 0.5 MHz window at every point, because the ramp's spread
over the ends is 2.6 to 1.

Runs of the late window
~~~~~~~~~~~~~~~~~~~~~~~

Unless a row says otherwise, the figures are from ``signoff sim
signoff/vref.toml BENCH --corner C --samples 0 -j 1`` on commits b103e3f to
1f09bab, which hold the window, with the npn pair, the array and the
mirror extracted and every other cell from its schematic.

The phase bench meets its rows and prints no wrong level at any corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - dead_ns
     - 10.08
     - 11.60
     - 10.00
   * - late_lead_ns
     - 10.11
     - 11.63
     - 10.01
   * - hold_lead_ns
     - 10.12
     - 11.65
     - 10.02
   * - logic_errors
     - 0
     - 0
     - 0
   * - idd_na (one period, every output switching)
     - 3875
     - 3135
     - 5297

The clock_rate bench at tt settles at both rates, and the row has a
figure, but it is missed.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1 MHz
     - 0.5 MHz
   * - Code
     - 36
     - 35
   * - VREF (mV)
     - 609.24
     - 599.24
   * - Mirror error after the search (%)
     - +0.024
     - -0.476
   * - Spread of the last eight period averages of VREF (mV)
     - 0.005
     - 0.013
   * - Ripple (mV)
     - 0.93
     - 1.74
   * - Supply current (uA)
     - 16.78
     - 16.16
   * - dvref_mv
     - -10.00
     -

The wake bench at tt gives VREF 609.26 mV on code 36, a mirror error of
0.024%, 14.7 us to settle, hold_offset -0.38 mV and 16.78 uA, and every row
of the bench is met at tt. The ripple at 85 C is 1.39 mV, and VREF at the ends
is 608.14 mV (-40 C, 1.08 V), 601.14 mV (-40 C, 1.32 V), 620.46 mV (85 C,
1.08 V) and 611.73 mV (85 C, 1.32 V). The -40 C, 1.08 V point stopped in an
npn13G2 in the CI run of commit 90894cb and runs to its end here. VREF and
the mirror error at tt are those of the CI run (609.2 mV, 0.02%), but the
supply current is 0.34 uA higher (16.44 uA there). That is the window ramp and its
inverter. The ramp charges 17.6 um2 of gate every period, and at tt it is
still just below the inverter's threshold when CLK falls. The hand-run window
deck at tt draws 3.88 uA in the phase cell against 3.52 uA with the cell
before the window. With the window's inverter at L = 4 um instead of 1 um it
draws 3.71 uA, but the 0.5 MHz window grows to 585 ns at tt and 545 ns at
ss_cold, so that change is not in the circuit.

At tt, -40 C and 1.32 V, where the window cuts LATE to 368 ns at 1 MHz, a
hand-run copy of the wake bench's deck with the phase cell before the window
gives 602.00 mV, 13.7 us to settle and 16.93 uA, against 601.14 mV, 14.7 us
and 17.55 uA with it.

The loop bench gives pm 48.7 degrees at tt (m_normal -0.006, m_search
-0.320) and 56.3 degrees at ff_hot (m_normal -0.023, m_search -0.111),
against 47.3 and 55.7 degrees in the CI run of commit 90894cb. A hand-run copy
of the tt loop deck with the phase cell before the window gives m_search
-0.357 and pm 47.3 degrees, so the window moved the search loop at tt, though
LATE in search lasts 450 ns with and without it in the phase decks. We have
not found why. One candidate is that at tt the cut ramp is close to its
threshold at RCK's rise (it crosses 460 ns after CLK's rise at 0.5 MHz), and
cut_n went straight into the NAND4 instead of through an inverter and a
NAND2.

The window fails at ff, -40 C and 1.32 V, where it cuts LATE to 340 ns at
1 MHz. ``signoff sim signoff/vref.toml wake --corner ff_hot --at temp=-40 --at
vdd=1.32 --samples 0 -j 1`` gives no VREF figure there, because VREF moves
0.09% between the last two periods, and the period averages of I(VB) wander
between 3.93 and 4.04 uA to the end of the run. A hand-run copy of that deck
with the phase cell before the window settles at 601.10 mV in 15.7 us, as in
the CI run, so the window made the vref_ends row worse at ff_hot, and it was
taken out of the circuit. At ff, -40 C and 1.08 V (398 ns) the same command
settles at 605.27 mV with 18.22 uA, against 605.24 mV and 17.70 uA in a
hand-run copy with the cell before the window.
The strobe bench at tt gives exactly the figures of the note on the comparator
inputs (1.06, -0.33 and -2.57 mV at codes 0, 32 and 63), so the search's late
window was unchanged.

Remaining difference at 0.5 MHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~


The clock_rate run's record shows where the 10 mV comes from. The figures
below are from the last period of each wake.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1 MHz
     - 0.5 MHz
   * - LATE, from the start of evaluate (ns)
     - 450 to 900
     - 900 to 1440
   * - VA - VB at LATE's rise (mV)
     - +2.49
     - +1.07
   * - VA - VB averaged over LATE (mV)
     - -0.37
     - +0.35
   * - I(VB) averaged over LATE (uA)
     - 3.872
     - 3.844
   * - I(VB) at LATE's fall (uA)
     - 3.894
     - 3.838
   * - I(VB) at the end of evaluate (uA)
     - 3.894
     - 3.826
   * - I(VO) / I(VB) at the end of evaluate
     - 0.99678
     - 0.99317

At 1 MHz LATE rises 450 ns into evaluate, while the core is still recovering
from the recharge. I(VB) is then 3% below its value at the end of the period
and VB lags VA by 2.5 mV, so the integrator takes the recovery as an error and
the loop settles with the current still rising through LATE. At 0.5 MHz LATE
rises 900 ns into evaluate, when the core has recovered, and the loop
settles 0.7% lower on the current averaged over LATE. After the window the
current falls for another 360 ns while C_hold still tracks VO, which is a
further 0.3%. The search at 0.5 MHz ends one code lower, and the ratio of O
to B falls by 0.36%, most of which is that one LSB (0.21% at tt). I(VO) at
the end of evaluate is then 2.1% lower at 0.5 MHz, and VREF, which C_hold
takes from VO over the hold window, 1.6% lower, the 10 mV of the row.

The first two parts come from where LATE sits in evaluate, not from its
length. A window of fixed length from CLK's rise makes the 0.5 MHz loop
stable, and so would an integration gain that scales with the clock, but
either still integrates a settled core at 0.5 MHz and a recovering one at
1 MHz. Meeting 1 mV (0.17%)
needs either a core and mirror that have recovered from the recharge before
CLK's rise at 1 MHz, or a late window, and a hold window, placed at a fixed
time from the start of evaluate, whatever the clock.

Late window with the faster output stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~


The faster output stage of the note on the output stage's recovery (xno
1.1/8 um, xpd 0.67/2 um), which was then held back for the start-up at
-40 C, was tried with the window in a hand-run copy of the clock_rate deck at tt
(ngspice -b, the deck and cells that signoff wrote for the run above, with
the two devices changed, post-processed with ``python3 -m artful.clock_rate``).

.. list-table::
   :header-rows: 1

   * - Figure
     - 1 MHz
     - 0.5 MHz
   * - Code
     - 36
     - 35
   * - VREF (mV)
     - 605.69
     - 602.86
   * - Mirror error after the search (%)
     - -0.071
     - -0.552
   * - VA - VB at LATE's rise (mV)
     - +0.36
     - +0.22
   * - I(VB) averaged over LATE (uA)
     - 3.861
     - 3.863
   * - I(VO) / I(VB) at the end of evaluate
     - 0.99701
     - 0.99300
   * - Supply current (uA)
     - 18.65
     - 17.90
   * - dvref_mv
     - -2.84
     -

With VDRV recovered before CLK's rise, the loop settles on the same current
at both rates (within 0.07%), which confirms the cause above. What is left is
the ratio of O to B, 0.40% lower at 0.5 MHz, of which one LSB is the search
ending on code 35. The strobe comes 900 ns into evaluate at 0.5 MHz against
450 ns at 1 MHz, so the search most likely compares the branches at another
point of their recovery.

Status
------

The phase cell is back to the one before the window, so the clock_rate row
again has no figure and stays on the pending list. With the window the
0.5 MHz wake settled and the row gave -10.0 mV at tt, and with the faster
output stage as well -2.84 mV, but the window left the wake at ff, -40 C and
1.32 V unsettled. A ramp large enough to keep 450 ns there would give about
710 ns at 0.5 MHz at tt and about 1160 ns at ss, 85 C, 1.08 V, scaled from
the table, so it would no longer cut the window at 85 C. A late window placed
from the start of evaluate, with VDRV recovered by the faster output stage,
is the next thing to try. The faster output stage is now in the circuit,
with the start-up's x replica at 3.6/8 um (note on the output stage's
recovery), so the clock_rate bench without the window is to be run again.

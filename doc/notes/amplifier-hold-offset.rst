Standing input difference of the error amplifier
================================================

Failure
-------

In calibrated steady state the amplifier holds VA - VB at -9.69 mV at 27 C and
-11.29 mV at 85 C, averaged over the window in which C_hold tracks VO (the
hold_offset figure of the wake bench at tt, schematic). The project row holds it to
0.5 mV, because VREF moves by about 5.5 times that difference, and the part
that changes with temperature costs the TC budget.

Cause
-----

Two parts were found.

* Sampled integration. The pair integrates only late in evaluate, so that the
  recharge dip (VA above VB by tens of mV while the branch currents fall)
  does not reach the integrating node. The first version did this by cutting
  the tails. The sources of the pair then float, and when VA and VB recover
  from the dip the pair conducts again to charge them, with the dip's
  difference on its gates, so part of the dip is still integrated.
* Systematic offset of the first stage. The lv input devices have a halo
  implant, and their gds/Id is near 1 /V at 0.1 uA. The pair's drains sit on
  the diode (near 0.85 V with the 2/2 um load) and on x (near 0.6 V, set by
  the output stage at 1 uA). A DC sweep of the amplifier alone gives 8 mV of
  offset at x = 0.6 V and none with x at the diode level.

Attempts
--------

Every figure below is from the wake bench at tt (``signoff sim
signoff/vref.toml wake --corner tt --samples 0``) on the schematic, with the
rest of the macro unchanged. The DC offsets quoted for single amplifiers come
from a hand-run ngspice DC sweep of vref_amp alone at tt, with the output
stage loaded by 1 uA.

.. list-table::
   :header-rows: 1

   * - Amplifier
     - hold_offset (mV)
     - vref_mv
     - err_pct
     - settle_us
     - ready error (%)
   * - tails cut outside late evaluate, 2/2 um load (in use)
     - -9.69 (-11.29 at 85 C)
     - 619.1
     - 0.51
     - 18.7
     - 0.33
   * - tails on, each gate sampled and held outside late evaluate
     - -6.5
     - 603.8
     - 0.44
     - 20.7
     - -6.1
   * - hv input pair, 0.5/16 um load, xn1's gate on INN outside late evaluate
     - 1.81 (core far below its current, idd 4.6 uA)
     - 188
     - 11.7
     - 21.7
     - 7.3
   * - symmetric load (two diodes, hv sink mirror), gates joined outside late
       evaluate
     - -0.18 (core far below its current, idd 4.9 uA)
     - 142
     - 11.3
     - 20.7
     - 18.1
   * - 0.5/16 um load, output switched between x and the diode
     - 3.97
     - 548.2
     - 0.20
     - 20.7
     - 9.4
   * - tails cut, 0.5/16 um load
     - -2.32 (-2.21 at 85 C)
     - 578.4
     - 0.31
     - 20.7
     - 6.4
   * - tails cut, symmetric load (two 2/8 um diodes, hv 1/4 um sink mirror)
     - 0.69
     - 523.7
     - 0.21
     - 21.7
     - -45.9

What each showed:

* Holding each gate on its own sample keeps the held difference on the pair
  for the whole period, so the loop gain roughly doubles and VREF rings
  after the search, 1.5% high about seven periods after its end.
* An hv pair has gds/Id near 0.04 /V, but it needs about 0.5 V of VGS, and
  during start-up VA sits near 0.45 V, where the pair is cut off. The core
  never reaches its working current.
* The symmetric load keeps the pair's drains equal (0.12 mV of systematic
  offset in the DC sweep, flat within 0.03 mV from 1.08 to 1.32 V), but with
  the gates joined outside late evaluate the core current ran down from
  2 uA to under 1 uA in the first five periods after start-up. The cause was
  not settled.
* Switching the output and moving the diode to 0.6 V both work, but the loop
  becomes slow to pull the core up after the start-up releases it, the
  search runs while the current is still rising, and VREF is still moving
  when READY rises.
* With the tails cut and the 0.5/16 um load the difference hardly moves
  between 27 C and 85 C, so the cut tails do keep the recharge dip out of the
  integrator. The -1.6 mV change of the amplifier in use is then most likely
  its systematic offset, whose x and diode levels move apart with
  temperature.
* With the symmetric load the difference is 0.69 mV, but the core is released
  by the start-up near half its current and the loop takes more than ten
  periods to pull it up, so VREF is still rising at the end of the run.
  The systematic offset of the amplifier in use pulls the current up while
  the core is low, which probably hides the same slow pull-in there.
* Raising the start-up detector's threshold, so that it releases the core
  nearer its working current, was tried with the symmetric load. An hv
  detector device (1/1 um) starts the core at 3 uA but still fires in steady
  state, 216 fC a period at 27 C. An lv 0.3/10 um device starts it no faster,
  and VREF then rings with a period near 14 us (READY's error -19.2%).
  Both runs point to a slow second-order mode of the loop that the amplifier
  alone does not set.

Status
------

The amplifier in use is the first one. The hold_offset row stays on the
pending list with its figure of -9.69 mV. The offset's drift is, by estimate, most of the
270 ppm/C that the tc bench finds at tt in the CI run (schematic), and its
supply dependence most of the 37.7 mV that the line bench prints at tt
(``signoff sim signoff/vref.toml line --corner tt``, schematic). The next step is the symmetric load
together with a start-up that releases the core nearer its working current,
so that the loop keeps its settling time without the offset's help.

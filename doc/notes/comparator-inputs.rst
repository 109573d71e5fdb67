Comparator inputs and their recovery
====================================

In search the comparator compares VO, where branch O feeds R3, with the tap
of the core string, which branch B feeds through TOP. Both nodes are fed by a
current into about 160 kOhm, so each settles with the capacitance on it. The
comparator decides at CLK's rise, 550 ns into the period, and in normal use
C_hold tracks VO from about 675 ns to the end of evaluate. The decision is
therefore only worth as much as V(VO) - V(tap) at the strobe agrees with its
value at the end of evaluate, and the strobe_recovery row asks for 0.6 mV.

Failure
-------

With the drawn mirror, array and diode pair, the strobe bench at tt gave the
figures below (``signoff sim signoff/vref.toml strobe --corner tt --samples
0``, commit 1842f64).

.. list-table::
   :header-rows: 1

   * - Code
     - At the strobe (mV)
     - End of evaluate (mV)
     - Difference (mV)
   * - 0
     - -49.02
     - -54.64
     - 5.62
   * - 32
     - 0.87
     - -3.58
     - 4.45
   * - 63
     - 48.27
     - 47.14
     - 1.13

Cause
-----

A hand-run copy of the bench's deck at code 32 with the core's nodes and the
drain currents of B and O saved shows three effects.

The strobe pulls VO from 625 to 505 mV and TOP from 669 to 565 mV within
30 ns. The 0.5 pF lead capacitors took the StrongARM's channel charge as they
were meant to, but they give it back through R3 and the string with a time
constant of about 130 ns, so VO and the tap are still 5 to 20 mV short of their final
values at the end of evaluate. The reset at CLK's fall kicks both up again in
the recharge.

The dip on TOP falls in the first nanoseconds of late evaluate, when the
amplifier integrates TOP - VA, so the loop takes the kickback as an error. In
steady state branch B carries 4.22 uA at the end of evaluate in search,
against 3.89 uA in normal use in the 1 MHz wake of the clock_rate bench, and the search runs at another operating point
than the one it calibrates.

Without the kickback, VO and the tap still recover from the recharge dip at
different rates. TOP carries the amplifier's input through the sense switch,
about 0.2 pF as seen from the string (fitted from the lag of TOP behind I_B
times the string resistance), and VO has nothing like it. In a copy with
0.2 pF on each comparator input and no lead capacitors, the tap lags 2.1%
behind its current at the strobe and VO 1%, which is 6 mV of difference at
code 32.

Fix
---

The StrongARM now reads its inputs through a transmission gate on each side.
The gates open on the strobe and close again on the reset, so the input pair
holds the sampled inputs on its own gate capacitance while it draws its
channel charge, and the kickback stays inside the comparator. The tail is
switched two slow inverters after the input gates open. The 0.5 pF lead
capacitors are removed, and a 0.2 pF cap_cmim on VO stands for the
amplifier's input on TOP, so that both inputs recover from the recharge at one
rate.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - xsn1, xsp1, xsn2, xsp2 (vref_comp)
     - 0.5/0.13 um
     - small, for little charge injection into VO and the tap
   * - xdp1, xdn1, xdp2, xdn2 (vref_comp)
     - L = 0.5 um
     - tail turns on after the input gates are open
   * - xcvo, xctp (vref_hold)
     - removed
     - no kickback to absorb, and they slowed both inputs
   * - xcvo (vref_hold, VO)
     - 11.2 x 11.2 um, 0.2 pF
     - VO's time constant equal to the tap's

Hand-run copies of the deck at code 32 set the dummy capacitor. With a 0.2 pF
hold capacitor on each gate inside the comparator and nothing on VO the
difference moved by 6.74 mV, and 3.55 mV with 0.1 pF added on VO, because both
inputs then carried the hold capacitor and the tap still had the amplifier on
top. Without the hold capacitors, 0.25 pF on VO gave -1.76 mV and 0.2 pF gave
-0.33 mV.

Results
-------

Strobe bench at tt (``signoff sim signoff/vref.toml strobe --corner tt
--samples 0``):

.. list-table::
   :header-rows: 1

   * - Code
     - At the strobe (mV)
     - End of evaluate (mV)
     - Difference (mV)
   * - 0
     - -51.96
     - -53.01
     - 1.06
   * - 32
     - -6.36
     - -6.03
     - -0.33
   * - 63
     - 38.78
     - 41.35
     - -2.57

The difference at code 32 is now flat from 300 ns to the end of evaluate
(-5.85 to -6.03 mV), and branch B carries 3.77 uA in search at the end of
evaluate, near the 3.89 uA of normal use. At codes 0 and 63 what remains
follows the branch currents themselves.
Between the strobe and the end of evaluate VDRV still falls by 9 to 14 mV, the
tail of its recovery from the plates' charge at the evaluate start, and the
currents of B and O rise by 1.2 to 2.0% with it. V(VO) - V(tap) is a current
times a resistance, so at code 63 (41 mV) that alone is 0.8 mV. The ratio of O
to B moves too, by +0.10% at code 63 and -0.05% at code 0 (0.002% at code 32),
most likely because a set bit's plate follows VDRV and O's k then differs from
B's by the code. That is
another 0.6 mV at code 63. Neither lies in the comparator or the core string.

The wake bench at each corner's own temperature and supply (``signoff sim
signoff/vref.toml wake --corner CORNER --at temp=T --samples 0``, with T = 27,
-40 and 85 C) and the comparator's 40 mismatch samples (``signoff sim
signoff/vref.toml comp --corner CORNER --samples 40``) give:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 C
     - ss_cold, -40 C
     - ff_hot, 85 C
   * - Code
     - 36
     - 34
     - 38
   * - Mirror error after the search (%)
     - 0.024
     - 0.763
     - 0.206
   * - VREF (mV)
     - 609.25
     - 614.87
     - 602.95
   * - Wake time (us)
     - 14.7
     - 15.7
     - 14.7
   * - ready_error (%)
     - 0.001
     - 0.013
     - 0.001
   * - hold_offset (mV)
     - -0.37
     - -0.49
     - 0.31
   * - Comparator offset sigma (mV)
     - 1.35
     - 1.05
     - 1.90
   * - Comparator offset mean (mV)
     - 0.50
     - 0.36
     - 0.64

Before the change, the deck of the tt case run by hand with the old
comparator and core switches ended on code 31 with -0.39%, 603.53 mV, a
ripple of 2.61 mV (0.93 mV now), 14.7 us, 0.001% and -0.34 mV, and the search's
last strobe saw -0.45%. The search's trip point now sits at +1.16% of mirror
error in the search configuration at tt (+1.49% at ss_cold), where the tap
trim of 1.13% puts it, and it returns +0.02% in normal use. The comparator's sigma is 1.35, 1.05 and 1.90 mV at
tt, ss_cold and ff_hot against 1.15, 1.07 and 1.33 mV in the sign-off run of
the drawn cells, and its mean moved from about -0.5 to +0.4 to +0.6 mV. We have
not yet split the rise at ff_hot between the input switches' charge injection
and the floating gates of the pair. The wake at ss_cold, -40 C and
1.32 V stops with a timestep too small in Q2 of the
extracted pair, as on the pending list before this change.

Wake at 0.5 MHz
---------------

The clock_rate bench gave no figure at tt on commit 1842f64 (``signoff sim
signoff/vref.toml clock_rate --corner tt --samples 0``). The wake at 1 MHz
ends on code 31 with VREF at 604.02 mV, steady from period to period. The wake
at 0.5 MHz ends on code 35, and in normal use VREF then alternates between
646.4 and 536.4 mV from one period to the next, with branch B at 4.14 and
3.39 uA at the end of evaluate, so the bench's post refuses it as unsettled.
SEARCH is low by then and the comparator does not strobe, so the cycle lies
in the loop, not in the comparator or the tap.

The amplifier integrates while LATE is high, from CLK's rise to the end of
evaluate, which is 450 ns at 1 MHz and 900 ns at 0.5 MHz. The phase margin of
54.1 degrees at tt in the datasheet is m = -0.17 for the slowest mode, and
with the integration time doubled the sampled loop's formula gives m between
-1.1 and -1.2 for any k from 0.1 to 0.2, so the loop settles into a period-two cycle. The
search's code at 0.5 MHz comes out of that cycle. With the comparator change
the same run ends on codes 36 and 31, the 1 MHz wake at 609.48 mV, and the
0.5 MHz wake alternates between 639.9 and 527.2 mV, so the row still has no
figure. Its fix lies in the loop's integration time, for example a LATE window
of fixed length from CLK's rise in the phase generator, so that the
integration does not grow with the period.

Status
------

strobe_recovery improves from 5.62 to 2.57 mV at tt, and code 32 meets the
0.6 mV. The row stays on the pending list. Reaching 0.6 mV at codes 0 and 63
needs the branch currents within about 1% of their final value at the strobe,
that is VDRV within about 5 mV, which is a matter of the amplifier's output
stage, and O's k held to B's over the code, which is a matter of the array.
clock_rate stays on the pending list with the loop's period-two cycle at
0.5 MHz.

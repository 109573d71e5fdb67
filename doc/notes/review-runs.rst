Design-review runs outside CI
=============================

Four runs that the design review asks for were kept in ``runs/review.toml``
and run with ``make review`` (``signoff sim runs/review.toml NAME --corner
tt``). The first figures below are from one ``make review`` pass at tt on
2026-12-25, simulated on the schematic with the netlists that commit 480420f
holds; the pass took 19 min 28 s. R2 and R5 are now benches of the sign-off
configuration (clock_rate and strobe, rows clock_rate and strobe_recovery at
tt), so CI runs them. In the CI run of commit b606484 they gave -3.48 mV and
2.92 mV (schematic), both on the pending list. R6 and R8 stay in
``runs/review.toml``.

R2, clock rate (r2)
-------------------

The macro wakes at 1 MHz, powers down and wakes again at 0.5 MHz in one
transient, because the co-simulated logic cannot be restarted after a reset.
Both wakes find code 32.

.. list-table::
   :header-rows: 1

   * -
     - 1 MHz
     - 0.5 MHz
   * - VREF (mV)
     - 619.37
     - 613.78
   * - Mirror error, signed (%)
     - -0.51
     - -1.24
   * - VA - VB while C_hold tracks (mV)
     - -9.6
     - -9.2

VREF moves by 5.58 mV against the 1 mV that the review asks for, so this
stays on the pending list. The amplifier's input difference hardly changes
with the rate, so the shift is not plate charge through the pair. The mirror
error changes by 0.7%, and its cause has not been traced yet.

R5, comparator inputs (r5)
--------------------------

Search configuration with the code held, V(VO) - V(tap) averaged over the last
5 us of 50 us. The first circuit, with the 0.7% LSB:

.. list-table::
   :header-rows: 1

   * - Code
     - At the strobe (mV)
     - End of evaluate (mV)
     - Difference (mV)
   * - 0
     - -144.42
     - -147.81
     - 3.40
   * - 32
     - -1.06
     - -2.71
     - 1.65
   * - 63
     - 151.89
     - 153.74
     - -1.85

With the bridged array (0.18% LSB at tt), the comparator of 16/2 input pair
and 1/1 tail, and the 1.59 kOhm tap trim (``signoff sim runs/review.toml r5
--corner tt``, schematic):

.. list-table::
   :header-rows: 1

   * - Code
     - At the strobe (mV)
     - End of evaluate (mV)
     - Difference (mV)
   * - 0
     - -42.61
     - -43.41
     - 0.80
   * - 32
     - -0.81
     - -1.46
     - 0.65
   * - 63
     - 40.36
     - 40.35
     - 0.009

The review asks for agreement within 0.6 mV. The finer array shrinks the part
that grows with the distance from code 32, but both inputs still rise after
the strobe. At code 32 VO dips to 497 mV 150 ns into the period and is
634.6 mV at the strobe and 637.8 mV at the end of evaluate, and the tap moves
alike. With a 1.71 kOhm trim their difference was -0.56 mV at 500 ns,
-1.37 mV at the strobe, -0.29 mV at 800 ns and -2.01 mV at 998 ns, so it still
drifts late in evaluate, after the strobe's kickback has gone.

We tried 0.25 pF lead capacitors in place of 0.5 pF in a hand-run copy of the
r5 deck at codes 0 and 32 (tt, schematic). The two sample points then agree
within 0.03 mV (code 32: -3.00 mV at the strobe, -3.03 mV at the end; code 0:
-44.81 and -44.81 mV). The difference still moves by 2.9 mV between 800 and
998 ns, though, so the agreement is a coincidence of the waveform, while the
kickback grows from 144 to 185 mV and the recharge dip from 138 to 180 mV at
VO. The wake bench at tt with that change and a 1.21 kOhm trim ended on code
33 at -0.28%. We kept 0.5 pF. The late drift comes with the loop's
integration in late evaluate and the branch currents' recovery from the
recharge, and the bench's CLK edge is fixed at 550 ns, so this stays on the
pending list.

A later strobe was tried next, with the comparator clocked on RCK's rise (the
end of evaluate) instead of CLK's, in a copy of commit 67badce with R1 at 3.42
units. Its StrongARM decides within the dead time ahead of REC, and its SR
latch holds the decision until CLK falls. The wakes of ``signoff sim
signoff/vref.toml wake --at temp=27`` at tt (schematic) then ended on code 26
with a mirror error of -0.93% at 1.2 V (-0.82% at 1.08 V, -1.00% at 1.32 V),
against code 31 and +0.26% with the CLK strobe, and the search's last strobe
saw -0.78%. At ss_cold (-40 C, 1.08 V) the error was 1.20% against 1.55%. The
end of evaluate in the search configuration is further from normal use than
the middle is, so we kept the CLK strobe.

The third change keeps the kickback off the core instead. The StrongARM reads
VO and the tap through switches that open on the strobe, the 0.5 pF lead
capacitors are gone, and a 0.2 pF capacitor on VO matches the amplifier's
input on TOP. With the drawn cells the strobe bench at tt then gives 1.06,
-0.33 and -2.57 mV at codes 0, 32 and 63, against 5.62, 4.45 and 1.13 mV
before. What remains at codes 0 and 63 follows the branch currents, which still
rise by 1.2 to 2% after the strobe (design note on the comparator inputs and
their recovery).

R6, offset sensitivity (r6)
---------------------------

1 mV of delvto on the amplifier's input device xn1, set with ``alter`` on the
kit's PSP instance after the reset, moves VREF from 619.35 to 624.10 mV, by
4.75 mV. The review expects about 5.5 mV. The run needs 36 us for VREF to
settle; at 17 us the shift still reads 4.41 mV.

R8, output conductance of branch O (r8)
---------------------------------------

The clocks run at code 32, and O's drain is forced to five levels, each held
for eight periods and averaged over the last four.

.. list-table::
   :header-rows: 1

   * - DO (V)
     - 0.50
     - 0.555
     - 0.61
     - 0.665
     - 0.72
   * - I(DO) (uA)
     - 4.1393
     - 4.1348
     - 4.1288
     - 4.1222
     - 4.1147

The fit gives 2.72 %/V, under the 3 %/V of the review, but the step nearest
0.50 V (VSD 0.48 to 0.535 V) is 3.28 %/V. The run has not been made at ss_cold
and ff_hot yet.

Calibration coarser than the error it corrects
==============================================

Failure
-------

In the first circuit one code of the output array moved I_O by about 0.7%
(codes 0 and 63 gave about -21% and +22% at tt), while the 40-sample mirror
error before calibration had a sigma of 0.35% and the comparator's offset
sigma (2.3 mV at VO) was 0.39% of e. The search chose codes 29 to 34 and left
a mean of -0.75% and a worst case of 1.73%, worse than the raw error.

Cause
-----

Each bit was a binary group of the smallest cap_cmim (2.13 fF) straight on the
gate of branch O. Against about 1 pF of gate, one unit is already a 0.7% step,
so a binary array on the gate cannot give a finer LSB.

Fix
---

The bits now sit behind a bridge capacitor. The array's far node m carries the
binary groups of a 4.10 fF unit (0.9% area sigma a unit), 258 fF in all, and a
43.6 fF bridge couples m to the gate, so a set bit acts on the gate with about
a seventh of its value. An idle cap_cmim from the gate to VDD makes O's total
input capacitance 218 fF, as on A and B, and O's fixed input capacitor is
sized so that O matches B at code 32 at 27 C.

A set bit's plate still follows VDRV in evaluate and a clear bit's plate stays
at VDD, so the gate's capacitance does not depend on the code. Node m is tied
to VDD by a PMOS switch during every recharge, when all plates are at VDD, so
its charge is defined each period and leakage at 85 C cannot walk it. In steady
state the plates bring m back to VDD on their own and the switch carries no
charge. We first tied m to the gate during the recharge instead. That also
works, but it puts the whole array on the gate bus during the copy.

The array's effect on I_O scales with VSG, so the range is tightest at
ff_hot. A 36.1 fF bridge gave 0.154% per code at tt but only +2.90% at code 63
at ff_hot, where code 32 already sits at -0.54%. The 43.6 fF bridge gives
0.182% at tt and +3.44% at ff_hot.

The comparator's tap trim is now 1.59 kOhm (0.5 x 2.85 um rppd), 1.13% of R3.
Half an LSB (0.09%) makes the search round, and the rest takes out the search
configuration's bias against normal use at 27 C. The wake bench at tt shows
that bias. With a 1.46 kOhm trim the search ended on code 31, whose mirror
error at the last strobe of the search (strobe_err_pct) was +0.34% and in
normal use after the hand-back -0.18%, so the bias is -0.53% (about -0.4% in
the first circuit). A 1.71 kOhm trim ended on code 33 at +0.19%, and 1.59 kOhm
ends on code 32.

Results
-------

Array bench (``signoff sim signoff/vref.toml array --corner CORNER``,
schematic). Each code runs 36 us from enable, and the error is the average over
the last period, which agreed with the period before within 0.001%.

.. list-table::
   :header-rows: 1

   * - Bridge
     - Corner
     - Code 0 (%)
     - Code 31 (%)
     - Code 32 (%)
     - Code 63 (%)
     - LSB (%)
   * - 32.5 fF
     - tt
     - -5.18
     - -0.727
     - -0.590
     - +3.90
     - 0.137
   * - 36.1 fF
     - tt
     - -4.94
     - -0.042
     - +0.111
     - +5.08
     - 0.154
   * - 36.1 fF
     - ff_hot
     - -4.03
     - -0.646
     - -0.541
     - +2.90
     - 0.105
   * - 43.6 fF
     - tt
     - -5.94
     - -0.179
     - +0.003
     - +5.87
     - 0.182
   * - 43.6 fF
     - ff_hot
     - -4.74
     - -0.750
     - -0.625
     - +3.44
     - 0.125

In the 32.5 fF row O's fixed capacitor matched A and B exactly, which left O's
own -0.59% at code 32.

Wake bench with the 43.6 fF bridge and the 1.59 kOhm trim (``signoff sim
signoff/vref.toml wake --corner tt --samples 0``, schematic, which also runs
tt at 85 C):

.. list-table::
   :header-rows: 1

   * - Temperature
     - Code
     - err_signed_pct
     - strobe_err_pct
     - raw_err_pct
     - VREF (mV)
   * - 27 C
     - 32
     - +0.002
     - +0.755
     - 0.523
     - 622.27
   * - 85 C
     - 33
     - -0.165
     - +0.606
     - 0.370
     - 638.14

Ten mismatch samples of the wake bench at tt (``signoff sim signoff/vref.toml
wake --corner tt --samples 10 -j 1``, schematic) chose codes 31 to 35 and left
a signed error from -0.20% to +0.58%, mean +0.16% and sigma 0.31%, so the
worst residual is 0.58% against 1.73% in the first circuit's 40 samples.

Status
------

The LSB at tt and the range at tt and ff_hot are met. At ss_cold the array
bench gives no figure. At 36 us branch B carries only 1.7 uA and still rises
by about 2% a period, because the core starts slowly there, so the bench
refuses every code. Branch O also converges over some 20 periods after enable
at tt, because its gate only shares charge with VDRV at each recharge, which is
why the array bench runs each code for 36 us. The spread of the ten calibrated
samples is wider than the rounding and the comparator's 1 mV explain, and its
positive mean suggests that the search configuration's bias itself varies
with mismatch.

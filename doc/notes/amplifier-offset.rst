Random offset of the error amplifier
====================================

Design
------

The pair's sources are joined in normal use, through a transmission gate
across the search resistor, so the two 0.2 uA tails act as one and carry no
degeneration. In search the gate opens and 1 MOhm between the sources cuts the
pair's gm for the string's extra gain. Every device whose mismatch reaches the
input is larger than in the first symmetric amplifier, as far as the
headroom at ss_cold and the speed of the integration late in evaluate allow.

.. list-table::
   :header-rows: 1

   * - Devices
     - First symmetric amplifier
     - Now
     - Limit on the size
   * - Degeneration in normal use
     - 0.8 MOhm between separate tails
     - none, sources joined
     - the loop's m, see below
   * - Input pair xn1, xn2
     - 20/2 um
     - 24/4 um
     - a wider pair raises its sources and eats the drain headroom
   * - Load xp1 to xp4
     - 2/2 um
     - 4/4 um
     - VSG near 0.43 V at ss_cold, and the pole of the diode nodes
   * - Output mirror xn3, xn4
     - 0.15/20 um
     - 0.15/30 um
     - the pole of n3, and n3's level against x
   * - x pull-up xpe4
     - 0.5/0.13 um
     - 0.3/1 um
     - power-down only

With the tails separate, their current mismatch flowed through the
degeneration and appeared at the input as dI R/2. The degeneration also
divided the pair's gm by about three, so every mismatch of the load and the
output mirror was referred to the input three times larger. The loop does not
need the lower gm. With the pair's full gm and the Miller capacitor unchanged,
the slowest modes at tt are m = -0.029 in normal use and -0.19 in search,
against 0.026 and -0.068 before.

How we measure it
-----------------

The amplifier offset testbench holds vref_amp in late evaluate, with the core
on its inputs, branches A and O and leg T as current sources, and a tenth of
branch B with its gate on VDRV. That slow loop sets VA - VB to the
amplifier's input offset, and the deck prints offset_mv once the difference
moves by under 10 uV over 2 us. A sample costs about 2 s of CPU. The deck
sees only the static offset. The part that comes from the sampled operation
(recharge dip, the two output paths' delays, leakage onto the floating x) is
in the wake bench's hold_offset.

The contributions below come from 40 samples at tt with the kit's mismatch
left on in one group of devices only (``mm_ok=0`` on every other MOS of
vref_amp, in a copy), schematic.

.. list-table::
   :header-rows: 1

   * - Group
     - First symmetric amplifier (mV)
     - Now (mV)
   * - Input pair
     - 0.80
     - 0.46
   * - Tails
     - 2.30
     - 0.02
   * - Load
     - 4.27
     - 0.79
   * - Output mirror
     - 2.59
     - 1.08
   * - Everything
     - 5.04
     - 0.98

Attempts
--------

Figures from ``signoff sim signoff/vref.toml amp_offset --corner tt
--samples 40`` (sigma), the wake bench at tt and 1.2 V (``signoff sim
signoff/vref.toml wake --corner tt --samples 0 --at temp=27 --at vdd=1.2``)
and the loop bench at tt, schematic. The step response is from a hand-run deck
with x held at 0.6 V and a 1 mV step on INP, in late evaluate at tt.

.. list-table::
   :header-rows: 1

   * - Pair, load, output mirror (um)
     - Offset sigma (mV)
     - Step t90 (ns)
     - Wake and loop
   * - 20/2, 2/2, 0.15/20 with 0.8 MOhm (first symmetric)
     - 5.04
     - 200
     - hold_offset 0.31 mV
   * - 40/2, 2/10, 0.3/40, sources joined
     - about 0.7
     - not run
     - pair in triode at ss_cold (0.035 V across it), static offset -3.7 mV
   * - 24/4, 6/6, 0.4/53, Miller capacitor 50.1 um square, 1.17 MOhm
     - 0.69
     - 863
     - VREF still moving 0.05% a period at 30 us, hold_offset -2.16 mV at
       1.08 V, m_search 0.67
   * - 24/4, 4/4, 0.2/27
     - 0.94
     - 278
     - hold_offset 0.57 mV, settle 14.7 us, m -0.025 and -0.19
   * - 24/4, 4/4, 0.15/30, long x pull-up (in use)
     - 0.98
     - 289
     - see Status

What each showed:

* The load cannot go to strong inversion. At ss_cold and 1.08 V, VA sits near
  0.74 V and the pair's sources near 0.53 V, so a load VSG much above 0.43 V
  puts the pair in triode.
* Large load and mirror devices do match, but the diode nodes and n3 then
  settle in hundreds of ns, so the pair's signal is still rising when late
  evaluate ends, and the common-mode recovery after the recharge dip reaches x
  through the two output paths' different delays. The larger Miller capacitor,
  sized to keep the old loop gain, was tried with the 6/6 load only. Every
  later run keeps the 31.6 um capacitor and 1 MOhm in search, and the loop
  bench shows that the loop does not need the lower gain.
* n3 sits below x, and the output mirror and the load copy then see
  different drain voltages. At tt the static offset moves by about 2.6 mV per
  volt of x - n3, so 0.15/30 um (n3 45 to 105 mV under x) gives 0.10 to 0.15 mV
  at the three corners. 0.15/40 um brings n3 onto x but slows the step to
  388 ns.
* At ff_hot the 0.5/0.13 um pull-up on x leaked about 1.6 nA, 0.42 mV at the
  input in the static deck, and more in use, since x floats for most of the
  period. It is now 0.3/1 um.

Status
------

Every figure below is schematic. The offset rows come from ``signoff sim
signoff/vref.toml amp_offset --corner C --samples 40`` (sigma) and ``--samples
0`` (nominal), the wake figures from ``signoff sim signoff/vref.toml wake
--corner C --samples 0`` at the corner's own temperature and supply
(``--at temp=T --at vdd=V``), and the loop and mirror figures from their
benches at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - amp_offset.offset_mv, sigma of 40 (mV)
     - 0.98
     - 1.06
     - 0.96
   * - amp_offset.offset_mv, nominal (mV)
     - 0.13
     - 0.10
     - 0.15
   * - wake.eval_offset_mv (mV)
     - -0.05
     - 0.14
     - 0.40
   * - wake.vref_mv
     - 610.8
     - 603.6
     - 617.0
   * - wake.settle_us
     - 15.7
     - 17.7
     - 13.7
   * - wake.err_pct
     - 0.25
     - 0.82
     - 0.21
   * - wake.ready_abs_err_pct
     - 1.87
     - 5.26
     - 0.12
   * - wake.ripple_mv
     - 2.70
     - 2.01
     - 1.43
   * - wake.idd_ua
     - 17.00
     - 14.17
     - 20.91
   * - loop m_normal, m_search
     - -0.029, -0.190
     - -0.014, -0.343
     - -0.042, -0.123
   * - loop.pm_deg
     - 53.5
     - 47.8
     - 55.8
   * - mirror.copy_min
     - no figure
     - 0.916
     - 0.913
   * - mirror.vdrv_rec_mv
     - no figure
     - -9.54
     - -8.37

On the wake bench with mismatch at tt (``signoff sim signoff/vref.toml wake
--corner tt --samples 4 --at temp=27 --at vdd=1.2``, and again with
``--seed 2`` and ``--seed 3``), VREF spans 593.7 to 627.4 mV over the 11 of
12 samples that ran, against 549.8 to 715.3 mV over 34 samples with the first
symmetric amplifier. The twelfth stops with a timestep too small in Q1
(npn13G2) at 4.6 us, the core's known stall. The samples' eval_offset_mv
spans -2.43 to 2.35 mV, and their mirror error is at most 0.90%.

The sigma at ss_cold is 1.06 mV, so the amp_offset row (at most 1 mV, the
plan's budget for the amplifier) is missed there by 6%. The output mirror is
the largest part. A 0.2/40 um mirror gave 0.99 mV at ss_cold but slowed the
step to 416 ns, and was not taken.

The hold_offset row is met at all three corners, and -1.39 mV at ss_cold is
gone. At ss_cold m_search is -0.34, nearer the -0.41 limit than the first
symmetric amplifier's -0.07.

The mirror bench takes VDRV's change across the recharge 4.7 us after EN,
while the loop is still settling from the start-up. With this amplifier VDRV
steps down by about 8 mV at the start of the recharge that the bench
measures (792 to 784 mV at tt, 950 to 942 mV at ff_hot) and stays down, so
recharge_vdrv is -9.54 mV at ss_cold and -8.37 mV at ff_hot, against 1.49 mV
at ff_hot before. The old 0.5/0.13 um x pull-up gives -7.63 mV, and the
first amplifier's pair and load with the sources joined give -11.59 mV (mirror
bench at ff_hot), so the step comes with the pair's full gm. The cause inside
the loop is not settled. At tt the run without the step still moves by
5.65 mV across the recharge, as before, so the bench gives no figure.

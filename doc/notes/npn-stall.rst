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

Status
------

Not mended in the product yet, because every row has to be run again with
the change. The core's devices dissipate a few microwatts at 4 uA, so
their self-heating is negligible, and the next step is selft=0 on Q1 and Q2 as
well, rerun at every corner, with gear integration and reltol=1e-4 kept. The
rows that lose figures stand in signoff/pending with the stop named.

# ARTFUL

ARTFUL is a 600 mV reference hard macro for the 1.2 V core rail of an IHP
SG13G2 microcontroller. It wakes from power-down, calibrates its own current
mirror and delivers VREF, for the ADC and the brown-out monitor, within 20 us
of enable. A Banba current-mode core sets the current. The PMOS mirror that
feeds the core and the output branch is clocked: each device has a
semi-floating gate refreshed from the error amplifier in a short recharge
phase, and the output branch's input capacitance is a 6-bit cap_cmim array,
which a successive-approximation search sets at every enable so that the
output branch carries the core's current. Everything is hand-written SPICE on
the kit's sg13_lv MOS, npn13G2, rppd and cap_cmim, with the search logic in
SystemVerilog, co-simulated in ngspice.

```
                 VDD
                  |
   RCK --> vref_phase --> recharge, evaluate, hold, late evaluate
                  |
   +--------------+---------------+
   | vref_mirror: split-gate PMOS |<----------- VDRV ---------+
   | A, B, O, T, P + 6-bit array  |                           |
   +--+--------+--------+------+--+                           |
      |A       |B       |O     |T                             |
   +--v--------v--------v--+   +--v----------------+          |
   | vref_core: Q1 || R2a, |   | vref_amp: pair    |----------+
   | R1 + Q2 || R2b, R3,   |-->| late in evaluate, |
   | C_hold, string, tap   |   | NMOS output stage |<-- vref_startup
   +--+---------------+----+   +-------------------+
      | VO, tap       +--> VREF
   +--v---------+ CMP  +-------------------+
   | vref_comp  |----->| vref_sar          |--> CODE[5:0], SEARCH, READY
   | StrongARM  |      | (EN, CLK, LOAD)   |
   +------------+      +-------------------+
```

The datasheet is `doc/datasheet.rst`, the design review `doc/design_review.rst`,
and each design failure met so far has a short note in `doc/notes/`.

## Results

Figures from the CI run of `signoff run signoff/vref.toml` on 2026-12-25
(commit b606484, verdict SIGNOFF OPEN), every one simulated on the schematic
with estimated wire loads; no block is drawn yet. The circuit now has the
recharge buffer, the offset-free amplifier, the bridged array, the 1 mV
comparator and the start-up that tracks VBE1. A row that a corner's bench
could not measure names the reason in `signoff/pending`, which also lists each
unmet row. "npn stop" marks a run that ngspice ended with a timestep too small
in the core's npn13G2 (see the design note on that stall).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt, mirror error after the search (%) | at most 2 | 0.06 (schematic) | | | met |
| function, every corner (%) | at most 2 | 0.06 (schematic) | 1.42 (schematic) | 0.05 (schematic) | met |
| vref (mV) | 560 to 640 | 610.5 (schematic) | 615.5 (schematic) | 618.8 (schematic) | met |
| vref_mismatch, 40 samples at tt (mV) | 560 to 640 | 549.8 to 715.3 over 34 samples, 6 npn stops (schematic) | | | pending |
| tc, code held (ppm/C) | at most 80 | 130.6 (schematic) | 182.5 (schematic) | npn stop | pending |
| mirror_error, worst of 40 samples (%) | at most 2 | 1.05 over 34 samples, 6 npn stops (schematic) | | | pending |
| mirror_error_raw, worst of 40 samples (%) | stretch, no limit | 1.52 over 34 samples (schematic) | | | printed |
| comp_offset, sigma of 40 samples (mV) | at most 3 | 1.00 (schematic) | 0.99 (schematic) | 1.10 (schematic) | met |
| ripple at 85 C (mV) | at most 3 | 3.70 (schematic) | not settled at 30 us | 1.52 (schematic) | pending |
| wake_time (us) | at most 20 | 15.7 (schematic) | 19.7 (schematic) | 17.7 (schematic) | met |
| supply_current (uA) | at most 20 | 16.97 (schematic) | | | met |
| line_regulation (mV) | stretch, 2 | not settled | not settled, npn stop | not settled | pending |
| tc_typical (ppm/C) | stretch, 40 | 130.6 (schematic) | | | unmet stretch |
| loop_stability, phase margin (deg) | at least 45 | 57.7 (schematic) | 57.8 (schematic) | 58.4 (schematic) | met |
| startup (us) | at most 10 | 7.39 (schematic) | 10.39 (schematic) | npn stop | pending |
| model_agreement (mV) | at most 3 | no model yet | | | pending |
| logic_bench, failures | 0 | 0 (Icarus) | | | met |
| logic_reset, unknown outputs | 0 | 0 (Icarus) | | | met |
| flow_violations | 0 | 0 (routed) | | | met |
| flow_setup_slack (ns) | at least 0 | 18.985 (routed) | | | met |
| flow_hold_slack (ns) | at least 0 | 0.251 (routed) | | | met |
| comp_offset_mean, project row (mV) | -1 to 1 | -0.63 (schematic) | -0.51 (schematic) | -0.53 (schematic) | met |
| ready_error, project row (%) | at most 0.5 | 2.40 (schematic) | 8.79 (schematic) | 4.07 (schematic) | pending |
| hold_offset, project row (mV) | -0.5 to 0.5 | 0.31 (schematic) | -1.39 (schematic) | 0.27 (schematic) | pending |
| startup_charge, project row (fC) | at most 1 | 0.005 (schematic) | 0.00002 (schematic) | 0.42 (schematic) | met |
| dead_time, project row (ns) | at least 5 | 10.08 (schematic) | 11.60 (schematic) | 9.98 (schematic) | met |
| lsb, project row (%) | 0.1 to 0.25 | 0.235 (schematic) | | | met |
| range_low and range_high, codes 0 and 63 (%) | -3 and +3 | -7.11, +7.65 (schematic) | npn stop | npn stop | pending |
| recharge_copy, project row | at least 0.9 | not settled | not settled | 0.915 (schematic) | pending |
| recharge_vdrv, project row (mV) | -1 to 1 | not settled | not settled | 1.49 (schematic) | pending |
| vref_ends, -40 and 85 C, 1.08 and 1.32 V (mV) | 560 to 640 | 580.8 to 620.7 (schematic) | 610.3 to 622.3, one not settled | 579.6 to 618.8, one npn stop | pending |
| clock_rate, 0.5 MHz against 1 MHz (mV) | -1 to 1 | -3.48 (schematic) | | | pending |
| strobe_recovery, project row (mV) | at most 0.6 | 2.92 (schematic) | | | pending |

One wake run at tt took about 160 s of CPU on one thread while CI used the
other cores (16 min 15 s of user time for the six runs that `signoff sim
signoff/vref.toml wake --corner tt --samples 0 -j 1` makes), against 73 s for
the first circuit's shorter run on an idle machine, and the whole of CI took
50 min 24 s on 8 cores (the run of commit b606484).

## Use

Two commands set everything up on a fresh machine and run the work:

    make wake    # the main job: the macro wakes at the typical corner, searches its code and prints its figures
    make test    # the measurement tests and the search-logic benches

Both make a Python venv in `build/venv` with the packages of
`requirements.txt`. `make signoff` runs every sign-off configuration in
`signoff/` whole, `make review` the design-review runs of `runs/review.toml`
and `make crossings` each block's shortest bench at the crossings of
`runs/crossings.toml`, which are not part of CI. `.ci/run` installs its packages
and runs `make test` and `make signoff`.

The project needs the sign-off command `signoff`, installed on the machine,
with ngspice, Icarus Verilog, Magic, Yosys and the OpenROAD flow scripts, and
the IHP SG13G2 kit under `$PDK_ROOT`. `make layouts` draws the cells with
Magic into `build/gds/`, and `make layout-images` renders them to
`doc/img/` with KLayout's Python module (`$PYTHON_EXE`).

The last line of a sign-off run is its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every
failure is on the pending list, `signoff/pending`, which CI prints.

## Layout of the project

| Folder | Contents |
|---|---|
| `netlist/` | one leaf cell a file, the composing levels `vref_core`, `vref_open` and `vref_analog`, which the library does not list, and `generate.py`, which types out the regular netlists |
| `layout/` | the Magic scripts that draw `vref_npn`, `vref_array` and `vref_mirror`, and `render.py`, which renders a drawn cell to PNG |
| `rtl/` | `vref_sar.sv`, the search logic |
| `benches/` | ngspice decks of the sign-off benches |
| `artful/` | measurement code that the benches call |
| `tests/` | pytest tests of the measurement code, logic benches, test inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the macro's sign-off configuration, one configuration for each drawn cell, the specification's limits and the pending list |
| `runs/` | the design-review runs and the crossings, outside CI |
| `flow/` | the OpenROAD flow script of the search logic |
| `doc/` | datasheet, design review, design notes and the plots' generator |

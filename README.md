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

Figures from CI on a clean clone of commit 6cd86a3 on 2026-12-26 (`.ci/run`,
110 minutes on 8 cores), with vref_npn (signoff's extraction with
self-heating off in every unit, `build/own/vref_npn.spice`), vref_array and
vref_mirror extracted from their layouts and every other block from its
schematic. The tc bench takes vref_mirror and vref_array from their
schematics, with vref_npn extracted. The simulator options are gear
integration, reltol 1e-4 and abstol 10 pA (design note on the npn13G2 stops).
That run ended in SIGNOFF FAIL with 29 of 33 rows met, because vref_ends had
no pending row for its one stopped run. That row is on the pending list since
commit 2904b93, with every other unmet row and its reason. "npn stop" marks a
run that ngspice ended with a timestep too small in an npn13G2.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function, mirror error after the search (%) | at most 2 | 0.07 | 0.64 | 0.28 | met |
| vref (mV) | 560 to 640 | 605.7 | 611.2 | 601.1 | met |
| vref_mismatch, 40 samples at tt (mV) | 560 to 640 | 576.6 to 625.2 | | | met |
| mirror_error, worst of 40 samples (%) | at most 2 | 0.99 | | | met |
| tc, code held (ppm/C) (mirror and array from schematics) | at most 80 | 17.7 | 44.9 | 52.6 | met |
| comp_offset, sigma of 40 samples (mV) | at most 3 | 1.35 | 1.05 | 1.90 | met |
| ripple at 85 C (mV) | at most 3 | 0.49 | 0.54 | 0.52 | met |
| wake_time (us) | at most 20 | 14.7 | 16.7 | 14.7 | met |
| supply_current (uA) | at most 20 | 18.31 | | | met |
| startup (us) | at most 10 | 5.39 | 4.39 | 5.39 | met |
| loop_stability, phase margin (deg) | at least 45 | 60.0 | 45.3 | 53.6 | met |
| line_regulation (mV) | stretch, 2 | not settled at 1.08 V | npn stop | not settled at 1.08 V | unmet stretch |
| tc_typical (ppm/C) (mirror and array from schematics) | stretch, 40 | 17.7 | | | met |
| mirror_error_raw, error at the first strobe of the search, worst of 40 samples (%) | stretch, no limit | 0.78 | | | printed |
| logic_bench and logic_reset | 0 | 0 and 0 (Icarus) | | | met |
| flow violations, setup and hold slack | 0, at least 0 | 0, 18.78 and 0.227 ns (routed) | | | met |
| startup_offset, project row, -40 C (us) | at most 10 | 4.94 | 4.94 | 5.94 | met |
| comp_offset_mean, project row (mV) | -1 to 1 | 0.50 | 0.36 | 0.64 | met |
| ready_error, project row (%) | at most 0.5 | 0.001 | 0.041 | 0.0009 | met |
| hold_offset, project row (mV) | -0.5 to 0.5 | -0.16 | -0.35 | 0.37 | met |
| startup_charge, project row (fC) | at most 1 | 0.007 | 0.002 | 0.61 | met |
| dead_time, project row (ns) | at least 5 | 10.1 | 11.6 | 10.0 | met |
| lsb, project row (% of the branch current) | 0.1 to 0.25 at tt | 0.227 | | | met |
| range_low and range_high, project rows, codes 0 and 63 (%) | at most -3, at least +3 | -8.39 and +6.35 | -10.78 and +10.80 | -6.26 and +3.74 | met |
| recharge_copy, project row | at least 0.9 | 0.918 | 0.911 | 0.906 | met |
| recharge_vdrv, project row (mV) | -1 to 1 | -0.50 | -0.33 | -0.71 | met |
| vref_ends, project row (mV) | 560 to 640 | 604.0 to 608.2 | npn stop at -40 C, 1.32 V; 609.6 to 615.3 | 601.1 to 605.7 | pending |
| strobe_recovery, project row (mV) | at most 0.6 | 0.14 | | | met |
| clock_rate, project row (mV) | -1 to 1 | 0.5 MHz wake not settled | | | pending |
| amp_offset, project row, sigma of 40 (mV) | at most 1 | 1.36 | 1.00 over 32 | 1.33 | pending |
| model_agreement (mV) | at most 3 | no model yet | | | pending |

The mirror_error_raw row takes the error over the 400 ns before the first
CLK rise at least 1 us after SEARCH rises, while the loop still moves, so its
0.78% is not the steady-state error at code 32. Before calibration, with code
32 applied through LOAD and CODE_IN, the steady-state error over 40 samples
at tt lies between -0.15 and -1.87% (mean -0.92%, sigma 0.34%), against at
most 0.99% after the search (`signoff sim signoff/vref.toml wake --corner tt
--samples 40` on a copy of commit 13691bd, the circuit of commit 6cd86a3,
whose wake bench holds LOAD high and CODE_IN at 32, outside CI, with vref_npn,
vref_array and vref_mirror extracted and every other block from its
schematic).

The make target stopped after the macro's configuration, so the drawn cells'
own configurations did not run in that CI. Each passed alone (`signoff run
signoff/vref_npn.toml`, `vref_array.toml` and `vref_mirror.toml`: DRC, LVS,
extraction, its row and its planted layout faults), vref_npn with SIGNOFF PASS
on commit 1842f64 and the other two on commit 2ec92cd, and none of their
layouts has changed since.

The benches other than the wake and tc set KLU in their decks, the start-up
benches run at the default trtol, and the project rows are ordered with their
longest benches first, to bring the sign-off within CI's two hours (design note on
the sign-off run time). Those benches give the figures of the table in the CI
run of commit 273996b (KLU in every deck then, 113 minutes on 8 cores, the same
views as above) but for the loop's phase margin, 51.7, 59.8 and 53.4 deg at tt,
ss_cold and ff_hot:
its fit of the step's decay answers to the solver's round-off. The wake and tc
keep Sparse 1.3, under which the table's wake and tc figures were made.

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

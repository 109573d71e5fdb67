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

Figures from `signoff run signoff/vref.toml` on commit 2ec92cd on
2026-12-26, with vref_npn, vref_array and vref_mirror extracted from their
layouts and every other block from its schematic. The run was stopped after
its wake, comparator, tc, line, phase, logic, flow and loop benches, to leave
the machine to CI, so its rows are the ones below; the rows of the other
benches (array, mirror, start-up, clock rate, strobe, amplifier offset and the
VREF ends) are given in CI's output and, with the runs that made them, in the
datasheet and the design review. "npn stop" marks a run that ngspice ended
with a timestep too small in the extracted npn13G2 pair. Every unmet row is
on the pending list, `signoff/pending`, with its reason.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt, mirror error after the search (%) | at most 2 | 0.39 |  |  | met |
| function, every corner (%) | at most 2 | 0.39 | 0.06 | 0.41 | met |
| vref (mV) | 560 to 640 | 603.5 | 603.3 | 600.1 | met |
| vref_mismatch, 40 samples at tt (mV) | 560 to 640 | 580.6 to 625.9 over 38 samples, 2 npn stops |  |  | pending |
| tc, code held (ppm/C) | at most 80 | npn stop | 166.6 | 58.1 | pending |
| mirror_error, worst of 40 samples (%) | at most 2 | 0.95 over 38 samples, 2 npn stops |  |  | pending |
| mirror_error_raw, worst of 40 samples (%) | stretch, no limit | 0.84 over 38 samples |  |  | printed |
| comp_offset, sigma of 40 samples (mV) | at most 3 | 1.15 | 1.07 | 1.33 | met |
| ripple at 85 C (mV) | at most 3 | 2.87 | 3.66 | 1.11 | pending |
| wake_time (us) | at most 20 | 14.7 | 15.7 | 13.7 | met |
| supply_current (uA) | at most 20 | 16.45 |  |  | met |
| line_regulation (mV) | stretch, 2 | 7.24 | npn stop | not settled | unmet stretch |
| tc_typical (ppm/C) | stretch, 40 | npn stop |  |  | unmet stretch |
| logic_bench, failures | 0 | 0 (Icarus) |  |  | met |
| logic_reset, unknown outputs | 0 | 0 (Icarus) |  |  | met |
| flow_violations | 0 | 0 (routed) |  |  | met |
| flow_setup_slack (ns) | at least 0 | 18.778 (routed) |  |  | met |
| flow_hold_slack (ns) | at least 0 | 0.227 (routed) |  |  | met |
| comp_offset_mean, project row (mV) | -1 to 1 | -0.51 | -0.29 | -0.49 | met |
| ready_error, project row (%) | at most 0.5 | 0.001 | 0.016 | 0.0001 | met |
| hold_offset, project row (mV) | -0.5 to 0.5 | -0.35 | -0.49 | 0.35 | met |
| startup_charge, project row (fC) | at most 1 | 0.007 | 0.001 | 0.61 | met |
| dead_time, project row (ns) | at least 5 | 10.1 | 11.6 | 10.0 | met |

Since that run, the npn pair is simulated from signoff's extraction with
self-heating off in every unit (`build/own/vref_npn.spice`, written by `make
layouts`), the comparator reads its inputs through switches that open at the
strobe, and the amplifier's late window in search ends early at ff and cold.
Runs of `signoff sim signoff/vref.toml BENCH --corner CORNER --samples 0` on
those commits give:

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| tc, code held (ppm/C) | at most 80 | 32.6 | 166.4 | | tc, commit 1842f64 |
| startup (us) | at most 10 | 5.99 | 8.94 | 5.94 | startup, commit 1842f64 |
| ripple at 85 C (mV) | at most 3 | 2.89 | 1.82 | | wake, commits 1842f64 (tt) and 0461b59 |
| vref_ends (mV) | 560 to 640 | 598.2 to 611.9 | 605.5 to 636.1 | | wake, commits 1842f64 (tt) and 0461b59 |
| strobe_recovery (mV) | at most 0.6 | 2.57 | | | strobe, commit d1a73dd |

At ff, -40 C and 1.08 V the core slid below its working current after the
search, and with the late window cut short there it settles at 600.9 mV
(wake at ff_hot, design note on the late cut in search). A faster output stage brings tc at ss_cold to 44.7
ppm/C and strobe_recovery to 0.14 mV, but stops the start-up when cold with
3 mV of amplifier offset, so it is not in the circuit yet (design note on the
output stage's recovery).

Each drawn cell passes its own configuration (`signoff run
signoff/vref_npn.toml`, `vref_array.toml` and `vref_mirror.toml`: DRC, LVS,
extraction, its row and its planted layout faults), SIGNOFF PASS on commit
2ec92cd.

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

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
(commit 480420f, verdict SIGNOFF OPEN; the CI run of commit 4e1c3a0 gave the
same figures), every one simulated on the schematic
with estimated wire loads; no block is drawn yet. Rows that a corner's bench
could not measure name the reason in `signoff/pending`, which also lists each
unmet row.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt, mirror error after the search (%) | at most 2 | 0.51 (schematic) | | | met |
| function, every corner (%) | at most 2 | 0.51 (schematic) | 1.02 (schematic) | 0.82 (schematic) | met |
| vref (mV) | 560 to 640 | 619.1 (schematic) | 523.2 (schematic) | 662.3 (schematic) | pending |
| vref_mismatch, 40 samples at tt (mV) | 560 to 640 | 601.3 to 636.4 (schematic) | | | met |
| tc, code held (ppm/C) | at most 80 | 270 (schematic) | no figure | 994 (schematic) | pending |
| mirror_error, worst of 40 samples (%) | at most 2 | 1.73 (schematic) | | | met |
| mirror_error_raw, worst of 40 samples (%) | stretch, no limit | 0.84 (schematic) | | | printed |
| comp_offset, sigma of 40 samples (mV) | at most 3 | 2.34 (schematic) | 2.48 (schematic) | 2.17 (schematic) | met |
| ripple at 85 C (mV) | at most 3 | 1.70 (schematic) | 3.60 (schematic) | 1.56 (schematic) | pending |
| wake_time (us) | at most 20 | 18.7 (schematic) | 21.7 (schematic) | 20.7 (schematic) | pending |
| supply_current (uA) | at most 20 | 15.39 (schematic) | | | met |
| line_regulation (mV) | stretch, 2 | not taken by signoff | | | pending |
| tc_typical (ppm/C) | stretch, 40 | 270 (schematic) | | | unmet stretch |
| loop_stability, phase margin (deg) | at least 45 | 57.9 (schematic) | no figure | 58.1 (schematic) | pending |
| startup (us) | at most 10 | 13.39 (schematic) | no figure | 5.39 (schematic) | pending |
| model_agreement (mV) | at most 3 | no model yet | | | pending |
| logic_bench, failures | 0 | 0 (Icarus) | | | met |
| logic_reset, unknown outputs | 0 | 0 (Icarus) | | | met |
| flow_violations | 0 | 0 (routed) | | | met |
| flow_setup_slack (ns) | at least 0 | 18.985 (routed) | | | met |
| flow_hold_slack (ns) | at least 0 | 0.251 (routed) | | | met |
| comp_offset_mean, project row (mV) | -1 to 1 | 0.20 (schematic) | 0.16 (schematic) | 0.16 (schematic) | met |
| ready_error, project row (%) | at most 0.5 | 0.33 (schematic) | 36.5 (schematic) | 7.1 (schematic) | pending |
| hold_offset, project row (mV) | -0.5 to 0.5 | -9.69 (schematic) | -2.00 (schematic) | -16.9 (schematic) | pending |
| startup_charge, project row (fC) | at most 1 | 0.38 (schematic) | 0.64 (schematic) | 5.02 (schematic) | pending |

The line deck itself prints 37.7 mV at tt (`signoff sim signoff/vref.toml line
--corner tt`). One wake run at tt took 88 s on one thread in that run, and the whole
of CI took 19 min 54 s on 8 cores (20 min 10 s for commit 4e1c3a0).

## Use

Two commands set everything up on a fresh machine and run the work:

    make wake    # the main job: the macro wakes at the typical corner, searches its code and prints its figures
    make test    # the measurement tests and the search-logic benches

Both make a Python venv in `build/venv` with the packages of
`requirements.txt`. `make signoff` runs every sign-off configuration in
`signoff/` whole, and `make review` the design-review runs of
`runs/review.toml`, which are not part of CI. `.ci/run` installs its packages
and runs `make test` and `make signoff`.

The project needs the sign-off command `signoff`, installed on the machine,
with ngspice, Icarus Verilog, Yosys and the OpenROAD flow scripts, and the
IHP SG13G2 kit under `$PDK_ROOT`. The last line of a sign-off run is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the pending list, `signoff/pending`, which CI prints.

## Layout of the project

| Folder | Contents |
|---|---|
| `netlist/` | one leaf cell a file, the analog tops `vref_open` and `vref_analog`, and `generate.py`, which types out the regular netlists |
| `rtl/` | `vref_sar.sv`, the search logic |
| `benches/` | ngspice decks of the sign-off benches |
| `artful/` | measurement code that the benches call |
| `tests/` | pytest tests of the measurement code, logic benches, and test inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `runs/` | the design-review runs outside CI |
| `flow/` | the OpenROAD flow script of the search logic |
| `doc/` | datasheet, design review, design notes and the plots' generator |

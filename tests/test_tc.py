import json
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path
from string import Template

import numpy as np
import pytest

import signals
from signals import VDD, logic

from artful import tc

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
US = 1e-6

# VREF at each temperature in two orders: the highest and lowest swap places, and the 27 C value differs
COLD_HIGH = {-40: 0.6008, -10: 0.6021, 27: 0.6000, 55: 0.6012, 85: 0.5990}
COLD_LOW = {-40: 0.6190, -10: 0.6179, 27: 0.6200, 55: 0.6188, 85: 0.6210}


def clock(t, first_rise, end):
    rises = np.arange(first_rise, end, 1.0)
    return logic(t, 0, np.ravel([[rise, rise + 0.1] for rise in rises]))


def search_columns(code, end=14.3, search=(6.05, 13.05), late_toggle=None):
    """Search run in SI units: bits flip during the search and end on code."""
    t = np.unique(np.concatenate((np.linspace(0, end, 4000), [end])))
    columns = {"time": t * US, "v(rck)": clock(t, 0.0, end)}
    columns["v(search)"] = logic(t, 0, [time for time in search if time is not None])
    for index, name in enumerate(tc.CODE_BITS):
        bit = code >> (5 - index) & 1
        toggles = [7.05 + index, 7.55 + index] + ([] if bit == 0 else [12.0 + index * 0.1])
        if search[1] is not None and name == late_toggle:
            toggles.append(search[1] + 0.5)
        columns[name] = logic(t, 0, [time for time in toggles if time < end])
    return columns


def hold_columns(levels, end=4.0):
    """Held-code run from 0.3 us into a period: RCK rises at 0.7 us, VREF steps at the rises."""
    # on a whole-picosecond grid, so that stitched times stay distinct
    rises = np.arange(700, 1000 * end, 1000)
    edges = np.concatenate((rises - 0.5, rises + 0.5, rises + 99.5, rises + 100.5))
    t = np.unique(np.concatenate((np.arange(0, 1000 * end + 1, 2), rises, rises - 0.001, edges)))
    t = t[t <= 1000 * end] / 1000
    rises = rises / 1000
    vref = np.full(t.shape, levels[0])
    for rise, level in zip(rises, levels[1:]):
        vref[t >= rise] = level
    return {"time": t * US, "v(rck)": clock(t, 0.7, end), "v(vref)": vref}


# Code read back from the search

@pytest.mark.parametrize("code", [44, 19, 0, 63])
def test_read_code(code):
    assert tc.read_code(search_columns(code)) == code


@pytest.mark.parametrize("change, message", [
    (dict(search=(None, None)), "SEARCH never rises"),
    (dict(search=(6.05, None)), "SEARCH never falls"),
    (dict(search=(6.05, 14.2999)), "ends as SEARCH falls"),
    (dict(late_toggle="v(c2)"), r"v\(c2\) still moves"),
])
def test_read_code_faults(change, message):
    with pytest.raises(ValueError, match=message):
        tc.read_code(search_columns(44, **change))


def test_read_code_mid_level():
    columns = search_columns(44)
    columns["v(c3)"][-1] = 0.5 * VDD
    with pytest.raises(ValueError, match="v\\(c3\\) ends at 0.600 V"):
        tc.read_code(columns)


# Saved states

def test_parse_state_case():
    nodes, time = tc.parse_state((CASES / "tc_state.ic").read_text())
    assert time == pytest.approx(4e-6, rel=1e-12)
    assert nodes["vref"] == 0.619397
    assert nodes["xdut.xo.xamp.y"] == 0.897778
    kept = tc.macro_nodes(nodes)
    assert set(kept) == {"vref", "xdut.da", "xdut.xo.xph.en_n", "xdut.xo.xph.evaluate",
                         "xdut.xo.xcore.xch.1", "xdut.xo.x", "xdut.xo.xamp.y"}


def test_state_round_trip(tmp_path):
    nodes = {"vref": 0.6123456789, "xdut.xo.x": 1.5e-9, "xdut.xo.xcore.xch.1": -0.001}
    tc.write_state(tmp_path / "state.ic", nodes)
    text = "* recorded at simulation time: 1e-06\n" + (tmp_path / "state.ic").read_text()
    parsed, time = tc.parse_state(text)
    assert time == 1e-6
    assert parsed == pytest.approx(nodes, rel=1e-8)


@pytest.mark.parametrize("text, message", [
    ("* Recorded at simulation time: 4e-06\n.ic v(vref) = abc\n", "is not a number"),
    ("* Recorded at simulation time: 4e-06\nvref 0.6\n", "not a node voltage"),
    ("* Recorded at simulation time: 4e-06\n.ic v(vref) = nan\n", "vref is nan"),
    (".ic v(vref) = 0.6\n", "no recording time"),
    ("* Recorded at simulation time: 4e-06\n", "no node voltages"),
    ("", "no node voltages"),
])
def test_parse_state_garbled(text, message):
    with pytest.raises(ValueError, match=message):
        tc.parse_state(text)


def test_macro_nodes_need_vref():
    with pytest.raises(ValueError, match="no voltage for vref"):
        tc.macro_nodes({"xdut.xo.x": 0.6, "rck": 0.0})


def test_extrapolate():
    states = {27: {"vref": 0.60, "xdut.g": 0.70}, 55: {"vref": 0.61, "xdut.g": 0.63}}
    hot = tc.extrapolate(states, 85)
    assert hot["vref"] == pytest.approx(0.60 + 0.01 * 58 / 28)
    assert hot["xdut.g"] == pytest.approx(0.70 - 0.07 * 58 / 28)
    cold = tc.extrapolate(states, -10)
    assert cold["vref"] == pytest.approx(0.60 - 0.01 * 37 / 28)

    # the two nearest points, not the first two
    states[85] = {"vref": 0.70, "xdut.g": 0.50}
    assert tc.extrapolate(states, 70)["vref"] == pytest.approx(0.61 + 0.09 * 15 / 30)
    assert tc.extrapolate({27: {"vref": 0.6}}, -40) == {"vref": 0.6}


def test_extrapolate_faults():
    with pytest.raises(ValueError, match="no settled state"):
        tc.extrapolate({}, 27)
    with pytest.raises(ValueError, match="different nodes"):
        tc.extrapolate({27: {"vref": 0.6}, 55: {"vref": 0.6, "xdut.g": 0.7}}, 85)


# VREF at one temperature

def test_stitch():
    first = hold_columns([0.61, 0.62, 0.63, 0.64, 0.65])
    second = hold_columns([0.66, 0.67, 0.68, 0.69, 0.70])
    whole = tc.stitch([first, second], 4 * US)
    assert whole["time"].size == first["time"].size + second["time"].size - 1
    assert (np.diff(whole["time"]) > 0).all()
    assert whole["time"][-1] == pytest.approx(8 * US)
    assert np.interp(5.2 * US, whole["time"], whole["v(vref)"]) == pytest.approx(0.67)


def test_stitch_short_segment():
    short = hold_columns([0.6] * 5, end=3.5)
    with pytest.raises(ValueError, match="segment 1 ends"):
        tc.stitch([short, hold_columns([0.6] * 5)], 4 * US)


def two_stretches(levels):
    """Nine levels: before the first edge, the seven full periods, and after the last edge."""
    return tc.stitch([hold_columns(levels[:5]), hold_columns(levels[4:])], 4 * US)


@pytest.mark.parametrize("last_six", [[0.6002, 0.6010, 0.6005, 0.6001, 0.6004, 0.6003],
                                      [0.6003, 0.6004, 0.6001, 0.6005, 0.6010, 0.6002]])
def test_settled_vref(last_six):
    # the period before the window and the part after the last edge lie far outside it
    value, spread = tc.settled_vref(two_stretches([0.5, 0.9] + last_six + [0.7]))
    # the 1 ps VREF steps cost 0.05 uV
    assert value == pytest.approx(last_six[-1], abs=1e-7)
    assert spread == pytest.approx(0.0009, abs=1e-7)


def test_settled_vref_too_few_periods():
    assert tc.settled_vref(hold_columns([0.6] * 5)) is None


# Figures

@pytest.mark.parametrize("vref, expected", [(COLD_HIGH, 0.0031 / 0.6 / 125 * 1e6),
                                            (COLD_LOW, 0.0031 / 0.62 / 125 * 1e6)])
def test_figures(vref, expected):
    result = dict(tc.figures(44, vref))
    assert list(result) == ["tc_ppm", "code", "vref_m40_mv", "vref_m10_mv", "vref_27_mv",
                            "vref_55_mv", "vref_85_mv"]
    assert result["tc_ppm"] == pytest.approx(expected)
    assert result["code"] == 44
    assert result["vref_m40_mv"] == pytest.approx(1e3 * vref[-40])
    assert result["vref_85_mv"] == pytest.approx(1e3 * vref[85])


def test_figures_over_a_narrower_range():
    result = dict(tc.figures(32, {0: 0.601, 27: 0.600, 50: 0.6005}))
    assert result["tc_ppm"] == pytest.approx(0.001 / 0.6 / 50 * 1e6)


@pytest.mark.parametrize("vref, message", [
    ({-40: 0.6, 85: 0.6}, "no VREF at 27 C"),
    ({27: 0.6}, "fewer than two temperatures"),
    ({27: 0.0, 85: 0.6}, "VREF at 27 C is 0"),
])
def test_figures_faults(vref, message):
    with pytest.raises(ValueError, match=message):
        tc.figures(32, vref)


def test_hold_fields_fill_the_template():
    fields = tc.hold_fields(44)
    assert [fields[f"c{bit}_n"] for bit in range(5, -1, -1)] == ["0", "{vdd}", "0", "0", "{vdd}", "{vdd}"]
    deck = Template((ROOT / "benches" / "tc_hold.sp").read_text()).substitute(
        name="run", temperature=-40, cells="cells.spice", state="start.ic", stop=4e-6, **fields)
    assert "$" not in deck
    assert "option temp=-40" in deck
    assert "vc5 c5_n 0 0\n" in deck and "vc4 c4_n 0 {vdd}\n" in deck


def test_search_template_fills():
    deck = Template((ROOT / "benches" / "tc_search.sp").read_text()).substitute(
        name="search", temperature=27, cells="cells.spice", logic="logic.spice", stop=14.3e-6)
    assert "$" not in deck
    assert "option temp=27" in deck


# Logs

def test_check_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\nNo. of Data Rows : 10\n")
    tc.check_log(log, -40)
    with pytest.raises(tc.BenchError, match="ran at -40 C, not 85 C"):
        tc.check_log(log, 85)
    log.write_text("Doing analysis at TEMP = 27.000000\ndoAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(tc.BenchError, match="Timestep too small"):
        tc.check_log(log, 27)
    log.write_text("Circuit: nothing\n")
    with pytest.raises(tc.BenchError, match="no analysis ran"):
        tc.check_log(log, 27)


# Whole command with a stand-in simulator

FAKE_NGSPICE = textwrap.dedent('''\
    import json, os, re, sys
    from pathlib import Path
    import numpy as np
    sys.path[:0] = [os.environ["FAKE_ROOT"], os.path.join(os.environ["FAKE_ROOT"], "tests")]
    import test_tc as bench

    deck = Path(sys.argv[2]).read_text()
    mode = os.environ["FAKE_MODE"]
    table = {int(key): value for key, value in json.loads(os.environ["FAKE_TABLE"]).items()}
    temperature = int(re.search(r"option temp=(\\S+)", deck)[1])
    stop = float(re.search(r"^tran \\S+ (\\S+)", deck, re.MULTILINE)[1])
    name = re.search(r"wrdata (\\S+)\\.dat", deck)[1]
    ran = 85 if mode == "wrong temperature" else temperature
    print(f"Doing analysis at TEMP = {ran:f} and TNOM = 27.000000")
    if mode == "error":
        print("doAnalyses: TRAN:  Timestep too small")

    nodes = {"vref": 0.6, "xdut.t": temperature, "xdut.xo.g": 0.7}
    if name == "tc_search":
        columns = bench.search_columns(44)
        nodes["xlogic.q"] = 1.0
    else:
        start = Path(re.search(r"^\\.include (\\S+_start\\.ic)", deck, re.MULTILINE)[1]).read_text()
        start_t = re.search(r"v\\(xdut\\.t\\) = (\\S+)", start)[1]
        with open(os.environ["FAKE_STARTS"], "a") as handle:
            handle.write(f"{temperature} {start_t}\\n")
        first = name.endswith("_1")
        if mode == "ringing":
            levels = [table[temperature] + 1e-3 * (-1) ** k for k in range(5)]
        else:
            levels = [table[temperature] + (5e-3 if first else 0.0)] * 5
        columns = bench.hold_columns(levels)
        nodes["vref"] = levels[-1]

    with open(f"{name}.dat", "w") as handle:
        handle.write(" ".join(columns) + "\\n")
        rows = np.column_stack(list(columns.values()))
        if mode == "garbled" and name != "tc_search":
            rows = rows[:, :-1]
        np.savetxt(handle, rows, fmt="% .15e")
    with open(f"{name}.ic", "w") as handle:
        handle.write(f"* Intermediate Transient Solution\\n* Recorded at simulation time: {stop:g}\\n")
        for node, value in nodes.items():
            handle.write(f".ic v({node}) = {value:g}\\n")
''')


def fake_run(tmp_path, mode="good", table=COLD_HIGH):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    ngspice = bin_folder / "ngspice"
    ngspice.write_text(f"#!{sys.executable}\n" + FAKE_NGSPICE)
    ngspice.chmod(0o755)

    folder = tmp_path / "run"
    folder.mkdir()
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    cells = ["vref_npn", "vref_res", "vref_array", "vref_core", "vref_amp", "vref_mirror",
             "vref_startup", "vref_comp", "vref_phase", "sg13g2_inv_1", "sg13g2_inv_4"]
    netlist.write_text("".join(f".subckt {cell} A B\n.ends\n" for cell in cells))

    env = dict(os.environ, PATH=f"{bin_folder}{os.pathsep}{os.environ['PATH']}",
               SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               FAKE_MODE=mode, FAKE_TABLE=json.dumps(table), FAKE_ROOT=str(ROOT),
               FAKE_STARTS=str(tmp_path / "starts.txt"))
    result = subprocess.run([sys.executable, "-m", "artful.tc"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    return result, folder


def parse(out):
    return signals.parse(out, r"(\w+) = (-?\d+(?:\.\d+)?)")


@pytest.mark.parametrize("table", [COLD_HIGH, COLD_LOW], ids=["cold high", "cold low"])
def test_command(tmp_path, table):
    result, folder = fake_run(tmp_path, table=table)
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    expected = dict(tc.figures(44, table))
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=2e-6), name

    # The first stretch is 5 mV off, so every point takes three stretches.
    for label in ("27", "55", "85", "m10", "m40"):
        assert (folder / f"tc_hold_{label}_3.dat").exists()
        assert not (folder / f"tc_hold_{label}_4.dat").exists()

    # 55 C starts from the 27 C state, the rest from a linear extrapolation of node xdut.t
    starts = [line.split() for line in (tmp_path / "starts.txt").read_text().splitlines()]
    firsts = [float(start) for temperature, start in starts[::3]]
    assert [int(temperature) for temperature, _ in starts[::3]] == [27, 55, 85, -10, -40]
    assert firsts == pytest.approx([27, 27, 85, -10, -40])
    start_27 = (folder / "tc_hold_27_1_start.ic").read_text()
    assert "xlogic" not in start_27 and "v(xdut.xo.g)" in start_27


@pytest.mark.parametrize("mode, message", [
    ("ringing", "VREF at 27 C still moves by 2.000 mV"),
    ("wrong temperature", "ran at 85 C, not 27 C"),
    ("error", "Timestep too small"),
    ("garbled", "fields, header has 3"),
])
def test_command_faults(tmp_path, mode, message):
    result, _ = fake_run(tmp_path, mode=mode)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_command_without_environment():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "artful.tc"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR is not set" in result.stderr

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from signals import VDD, logic, parse, write

from artful import wake

ROOT = Path(__file__).resolve().parent.parent
US = 1e-6
I_REF = 10e-6

SEARCH_NAMES = ["raw_err_pct", "raw_err_signed_pct", "strobe_err_pct", "ready_us", "search_us",
                "search_end_us", "vref_drift_pct"]
NAMES = ["vref_mv", "ripple_mv", "settle_us", "err_pct", "err_signed_pct", "ready_err_pct",
         "ready_abs_err_pct", "idd_ua", "startup_fc", "eval_offset_mv", *SEARCH_NAMES]

NORMAL = dict(end=30.5, enable=2.3, search=3.05, search_end=10.05, ready=10.06,
              final=0.6, step=0.06, tau=2.0, ripple=2e-3,
              err=0.3, err_before=1.0, raw=-7.0, strobe=-0.8,
              idd=12e-6, startup_peak=-100e-9, offset=0.4e-3, header="lower")

# Every error, the settling and the edges in the other direction.
SWAPPED = dict(NORMAL, step=-0.06, err=-0.3, err_before=-1.0, raw=7.0, strobe=0.8,
               idd=8e-6, startup_peak=100e-9, ripple=3e-3, offset=-0.7e-3, header="upper")


def steps(t, initial, transitions):
    """Piecewise-constant value changing at the {time (us): value} transitions, 1 ps edges."""
    corner_t, corner_y = [0.0], [initial]
    for time in sorted(transitions):
        corner_t += [time - 5e-7, time + 5e-7]
        corner_y += [corner_y[-1], transitions[time]]
    return np.interp(t, corner_t, corner_y)


def event_times(case):
    rck_rises = np.arange(1, math.ceil(case["end"]))
    rck = sorted(np.concatenate((rck_rises, np.arange(0, case["end"]) + 0.1)))
    clk_rises = np.arange(0, case["end"] - 0.55) + 0.55
    clk = sorted(np.concatenate((clk_rises, clk_rises + 0.5)))
    clk = [time for time in clk if time < case["end"] - 0.01]
    return rck_rises, rck, clk


def synthesise(case, seed=11):
    """Columns of a wake run in SI units, on an uneven grid holding every corner."""
    rck_rises, rck, clk = event_times(case)
    last = rck_rises[-1]
    # Branch and supply currents change just outside the last period, so its averages are exact.
    before, after = last - 1 - 5e-7, last + 5e-7
    step_times = (4.0, 4.6, 9.0, 9.6, last - 2, before, after)
    periods = np.arange(0, math.ceil(case["end"]) + 1)
    corners = np.concatenate((
        np.ravel([[time - 0.0005, time + 0.0005] for time in rck + clk]),
        periods, periods + 0.1, periods + 0.02, periods + 0.05, periods + 0.08,
        [case["end"]] + ([] if case["enable"] is None else [case["enable"]]),
        np.ravel([[time - 5e-7, time + 5e-7] for time in step_times]),
    ))
    for key in ("enable", "search", "search_end", "ready"):
        if case[key] is not None:
            corners = np.concatenate((corners, [case[key] - 0.0005, case[key] + 0.0005]))
    corners = corners[(corners >= 0) & (corners <= case["end"])]
    rng = np.random.default_rng(seed)
    t = np.unique(np.concatenate((corners, rng.uniform(0, case["end"], 6000))))

    enable = case["enable"]
    columns = {"time": t * US}
    columns["v(rck)"] = logic(t, 1, rck)
    columns["v(clk)"] = logic(t, 0, clk)
    columns["v(en)"] = logic(t, 0, [] if enable is None else [enable])
    search = [time for time in (case["search"], case["search_end"]) if time is not None]
    columns["v(search)"] = logic(t, 0, search)
    columns["v(ready)"] = logic(t, 0, [] if case["ready"] is None else [case["ready"]])

    ripple = np.interp(t, np.ravel([[k, k + 0.1] for k in periods]),
                       np.ravel([[0.0, case["ripple"]] for k in periods]))
    settling = case["step"] * np.exp(-(t - (enable or 0)) / case["tau"])
    columns["v(vref)"] = np.where(t >= (enable if enable is not None else np.inf),
                                  case["final"] + settling + ripple, 0.0)

    columns["i(vb)"] = steps(t, I_REF, {after: 1.2 * I_REF})
    error = steps(t, 5.0, {4.0: case["raw"], 4.6: 5.0, 9.0: case["strobe"], 9.6: 5.0,
                           last - 2: case["err_before"], before: case["err"], after: 2.0})
    columns["i(vo)"] = columns["i(vb)"] * (1 + error / 100)
    columns["i(vdd)"] = -steps(t, 15e-6, {before: case["idd"], after: 20e-6})

    # VA dips 30 mV in each recharge and sits offset above VB from 0.5 us into each period
    # until just after the next one starts, so the hold window sees the offset alone.
    columns["v(xdut.xcore.vb)"] = np.full_like(t, 0.62)
    dip = np.interp(t, np.ravel([[k, k + 0.05, k + 0.1] for k in periods]),
                    np.ravel([[0.0, -0.03, 0.0] for k in periods]))
    phase = np.mod(t, 1.0)
    shifted = (phase >= 0.5) | (phase < 0.02)
    columns["v(la)"] = 0.62 + dip + np.where(shifted, case["offset"], 0.0)

    peaks = np.where(periods == last - 1, case["startup_peak"], 2 * case["startup_peak"])
    columns["i(vpd)"] = np.interp(t, np.ravel([[k + 0.02, k + 0.05, k + 0.08] for k in periods]),
                                  np.ravel([[0.0, peak, 0.0] for peak in peaks]))
    return columns


def expected(case):
    """Figures from the closed forms of the synthetic waveforms."""
    rck_rises, _, _ = event_times(case)
    enable, tau, step = case["enable"], case["tau"], case["step"]

    def vref_average(start):
        decay = step * tau * (math.exp(-(start - enable) / tau) - math.exp(-(start + 1 - enable) / tau))
        return case["final"] + case["ripple"] / 2 + decay

    last = rck_rises[-2]
    vref = vref_average(last)
    drift = 100 * (vref / vref_average(last - 1) - 1)
    starts = [start for start in rck_rises[:-1] if start >= enable]
    outside = [start for start in starts if abs(vref_average(start) - vref) > 0.005 * vref]
    settle_start = starts[starts.index(outside[-1]) + 1] if outside else starts[0]
    corners = [(0.0, 0.0), (0.1, case["ripple"]), (1.0, 0.0)]
    vref_corners = [case["final"] + step * math.exp(-(last + offset - enable) / tau) + ripple
                    for offset, ripple in corners]
    ready_period = max(start for start in rck_rises if start < case["ready"]) - 1
    ready_error = 100 * (vref_average(ready_period) / vref - 1)
    return {
        "vref_mv": 1e3 * vref,
        "ripple_mv": 1e3 * (max(vref_corners) - min(vref_corners)),
        "settle_us": settle_start - enable,
        "err_pct": abs(case["err"]),
        "err_signed_pct": case["err"],
        "raw_err_pct": abs(case["raw"]),
        "raw_err_signed_pct": case["raw"],
        "strobe_err_pct": case["strobe"],
        "ready_err_pct": ready_error,
        "ready_abs_err_pct": abs(ready_error),
        "ready_us": case["ready"] - enable,
        "search_us": case["search"] - enable,
        "search_end_us": case["search_end"] - enable,
        "idd_ua": 1e6 * case["idd"],
        "startup_fc": 1e15 * abs(0.5 * 60e-9 * case["startup_peak"]),
        "eval_offset_mv": 1e3 * case["offset"],
        "vref_drift_pct": drift,
    }


def run(capsys, path):
    code = wake.main([str(path)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# Figures

@pytest.mark.parametrize("case", [NORMAL, SWAPPED], ids=["normal", "swapped"])
def test_figures(tmp_path, capsys, case):
    path = write(tmp_path / "wake.txt", synthesise(case), case["header"])
    code, out, err = run(capsys, path)
    assert code == 0, err
    assert err == ""
    figures = parse(out)
    assert list(figures) == NAMES
    for name, value in expected(case).items():
        assert figures[name] == pytest.approx(value, abs=2e-6), name


def test_normal_case_by_hand():
    # VREF deviations of 0.04722 V * exp(-(start - 2.3 us) / 2 us) enter the 3.005 mV band from 8 us on.
    figures = expected(NORMAL)
    assert figures["settle_us"] == pytest.approx(5.7)
    assert figures["vref_mv"] == pytest.approx(601.0, abs=1e-3)
    assert figures["ready_err_pct"] == pytest.approx(0.2757, abs=1e-4)
    assert figures["ripple_mv"] == pytest.approx(2.0, abs=1e-3)
    assert figures["startup_fc"] == pytest.approx(3.0)
    assert expected(SWAPPED)["ready_err_pct"] < 0


# A slow settling leaves VREF 0.069% apart over the last two periods (tau 10 us), or 0.044%
# (tau 8 us), against the 0.05% that the steady-state figures need.

@pytest.mark.parametrize("step", [0.06, -0.06], ids=["rising", "falling"])
def test_unsettled_run_prints_no_steady_state_figure(tmp_path, capsys, step):
    case = dict(NORMAL, tau=10.0, step=step)
    code, out, err = run(capsys, write(tmp_path / "wake.txt", synthesise(case)))
    assert code == 0, err
    figures = parse(out)
    assert list(figures) == SEARCH_NAMES
    assert figures["vref_drift_pct"] == pytest.approx(-0.0687 if step > 0 else 0.0697, abs=1e-4)
    for name in ("raw_err_signed_pct", "strobe_err_pct", "search_us", "vref_drift_pct"):
        assert figures[name] == pytest.approx(expected(case)[name], abs=2e-6), name
    assert "not settled" in err or "before VREF has settled" in err


def test_settled_just_inside(tmp_path, capsys):
    case = dict(NORMAL, tau=8.0)
    code, out, err = run(capsys, write(tmp_path / "wake.txt", synthesise(case)))
    assert code == 0 and err == ""
    figures = parse(out)
    assert list(figures) == NAMES
    assert figures["vref_drift_pct"] == pytest.approx(expected(case)["vref_drift_pct"], abs=2e-6)
    assert -0.05 < figures["vref_drift_pct"] < -0.04


def test_command_line(tmp_path):
    path = write(tmp_path / "wake.txt", synthesise(NORMAL))
    result = subprocess.run([sys.executable, "-m", "artful.wake", str(path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["err_signed_pct"] == pytest.approx(0.3, abs=2e-6)


# Faults

def garble(text, how):
    lines = text.splitlines()
    if how == "truncated row":
        lines[500] = lines[500].rsplit(None, 1)[0]
    elif how == "non-numeric field":
        fields = lines[800].split()
        fields[6] = "abc"
        lines[800] = " ".join(fields)
    elif how == "empty file":
        return ""
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("how", ["truncated row", "non-numeric field", "empty file"])
def test_garbled_file(tmp_path, capsys, how):
    text = write(tmp_path / "good.txt", synthesise(NORMAL)).read_text()
    path = tmp_path / "wake.txt"
    path.write_text(garble(text, how))
    code, out, err = run(capsys, path)
    assert code != 0
    assert out == ""
    assert "artful.wake" in err


def test_missing_column(tmp_path, capsys):
    columns = synthesise(NORMAL)
    del columns["i(vpd)"]
    code, out, err = run(capsys, write(tmp_path / "wake.txt", columns))
    assert code != 0 and out == ""
    assert "i(vpd)" in err


def test_missing_file(tmp_path, capsys):
    code, out, err = run(capsys, tmp_path / "absent.txt")
    assert code != 0 and out == ""
    assert "absent.txt" in err


@pytest.mark.parametrize("change, event", [
    (dict(ready=None), "READY never rises"),
    (dict(enable=None, search=None, search_end=None, ready=None), "EN never rises"),
    (dict(search=None, search_end=None), "SEARCH never rises"),
    (dict(search_end=None), "SEARCH never falls"),
    (dict(end=5.5, search=3.05, search_end=4.05, ready=4.06), "fewer than 3 RCK periods"),
])
def test_missing_event(tmp_path, capsys, change, event):
    case = dict(NORMAL, **change)
    code, out, err = run(capsys, write(tmp_path / "wake.txt", synthesise(case)))
    assert code != 0 and out == ""
    assert event in err


def test_missing_event_command_line(tmp_path):
    path = write(tmp_path / "wake.txt", synthesise(dict(NORMAL, ready=None)))
    result = subprocess.run([sys.executable, "-m", "artful.wake", str(path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "READY never rises" in result.stderr

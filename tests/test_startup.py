import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from artful import startup, startup_offset
from signals import parse, write

ROOT = Path(__file__).resolve().parent.parent
US = 1e-6
UA = 1e-6
VDD = 1.2
END = 16.5
RAMP_US = 10.0


def clock(t, amplitude):
    """RCK high for the first 100 ns of every period, 1 ns edges."""
    rises = np.arange(0, END + 1)
    corner_t, corner_y = [], []
    for rise in rises:
        corner_t += [rise - 0.0005, rise + 0.0005, rise + 0.0995, rise + 0.1005]
        corner_y += [0.0, 1.0, 1.0, 0.0]
    return amplitude * np.interp(t, corner_t, corner_y)


def current(t, samples):
    """Core current in uA that holds samples[k] from k - 0.5 us to k + 0.5 us, so the
    sample 10 ns before the RCK rise at k us reads samples[k] and one taken at the CLK
    rise reads samples[k + 1]."""
    corner_t, corner_y = [0.0], [samples[0]]
    for k in range(1, len(samples)):
        corner_t += [k - 0.5 - 5e-7, k - 0.5 + 5e-7]
        corner_y += [samples[k - 1], samples[k]]
    return np.interp(t, corner_t, corner_y) * UA


def grid(events, seed):
    periods = np.arange(0, END + 1)
    corners = np.concatenate((
        periods - 0.0005, periods + 0.0005,
        periods + 0.0995, periods + 0.1005,
        periods - 0.5 - 5e-7, periods - 0.5 + 5e-7,
        periods - 0.01, periods + 0.54, [0.0, END], events,
    ))
    corners = corners[(corners >= 0) & (corners <= END)]
    rng = np.random.default_rng(seed)
    return np.unique(np.concatenate((corners, rng.uniform(0, END, 3000))))


def enable_case(enable, samples, seed=3):
    t = grid([enable - 0.0005, enable + 0.0005], seed)
    en = VDD * np.interp(t, [0, enable - 0.0005, enable + 0.0005, END], [0, 0, 1, 1])
    return {"time": t * US, "v(rck)": clock(t, VDD), "v(en)": en, "i(vb)": current(t, samples)}


def ramp_case(samples, seed=4):
    t = grid([RAMP_US], seed)
    vdd = VDD * np.clip(t / RAMP_US, 0, 1)
    return {"time": t * US, "v(rck)": clock(t, vdd), "v(vdd)": vdd, "i(vb)": current(t, samples)}


def tail(values, length=int(END) + 1, final=4.0):
    return list(values) + [final] * (length - len(values))


# Samples 10 ns before each RCK rise at k us, in uA; the final value is 4 uA and the band
# 3.6 to 4.4 uA. Each comment gives the first sample from which the current stays in band.
RECHARGE = tail([0, 0, 3.0, 3.7, 4.5, 4.2])            # 4.99 us, 3.94 us after EN at 1.05 us
EVALUATE = tail([0, 0, 2.0, 3.0, 3.5])                 # 4.99 us, 3.39 us after EN at 1.6 us
SEARCH = tail([0, 0, 1.0, 3.3, 3.65, 4.3])             # 3.99 us, 2.39 us after EN at 1.6 us
RAMP = tail([0, 0, 0, 0, 0, 0, 0, 1.0, 4.0, 4.0, 6.0])  # 10.99 us, 1.99 us after 90% VDD at 9 us
COLD_PLUS = tail([0, 0, 3.9])                          # 1.99 us, 0.94 us after EN at 1.05 us
COLD_MINUS = tail([0, 0, 1.0, 2.0, 3.0, 3.5, 4.1])     # 5.99 us, 4.94 us after EN at 1.05 us

EXPECTED = {"start_recharge_us": 3.94, "start_evaluate_us": 3.39,
            "start_search_us": 2.39, "start_ramp_us": 1.99}
OFFSET_EXPECTED = {"start_cold_plus_us": 0.94, "start_cold_minus_us": 4.94}


def write_run(folder, recharge=RECHARGE, evaluate=EVALUATE, search=SEARCH, ramp=RAMP,
              cold_plus=COLD_PLUS, cold_minus=COLD_MINUS, header="lower"):
    write(folder / "startup_recharge.dat", enable_case(1.05, recharge), header)
    write(folder / "startup_evaluate.dat", enable_case(1.6, evaluate), header)
    write(folder / "startup_search.dat", enable_case(1.6, search), header)
    write(folder / "startup_ramp.dat", ramp_case(ramp), header)
    write(folder / "startup_cold_plus.dat", enable_case(1.05, cold_plus), header)
    write(folder / "startup_cold_minus.dat", enable_case(1.05, cold_minus), header)
    return folder


def run(capsys, folder, module=startup):
    code = module.main([str(folder)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# Figures

@pytest.mark.parametrize("header", ["lower", "upper"])
def test_figures(tmp_path, capsys, header):
    code, out, err = run(capsys, write_run(tmp_path, header=header))
    assert code == 0, err
    assert err == ""
    figures = parse(out)
    assert list(figures) == ["start_us"] + list(EXPECTED)
    for name, value in EXPECTED.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name
    assert figures["start_us"] == pytest.approx(3.94, abs=1e-6)


@pytest.mark.parametrize("header", ["lower", "upper"])
def test_offset_figures(tmp_path, capsys, header):
    code, out, err = run(capsys, write_run(tmp_path, header=header), startup_offset)
    assert code == 0, err
    assert err == ""
    figures = parse(out)
    assert list(figures) == ["start_us"] + list(OFFSET_EXPECTED)
    for name, value in OFFSET_EXPECTED.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name
    assert figures["start_us"] == pytest.approx(4.94, abs=1e-6)


def test_offset_run_reads_only_its_own_files(tmp_path, capsys):
    for name in ["recharge", "evaluate", "search", "ramp"]:
        (write_run(tmp_path) / f"startup_{name}.dat").unlink()
    code, out, err = run(capsys, tmp_path, startup_offset)
    assert code == 0, err
    assert parse(out)["start_cold_minus_us"] == pytest.approx(4.94, abs=1e-6)


def test_worst_is_the_latest_case(tmp_path, capsys):
    # Every case but the ramp starts within two periods here.
    early = tail([0, 0, 4.0])
    late = tail([0, 0, 0, 0, 0, 0, 1.0, 4.0, 4.0, 6.0, 3.0, 4.5])
    code, out, err = run(capsys, write_run(tmp_path, recharge=early, evaluate=early, search=early, ramp=late,
                                           cold_plus=early, cold_minus=early))
    assert code == 0, err
    figures = parse(out)
    assert figures["start_recharge_us"] == pytest.approx(1.99 - 1.05, abs=1e-6)
    assert figures["start_ramp_us"] == pytest.approx(11.99 - 9.0, abs=1e-6)
    assert figures["start_us"] == pytest.approx(2.99, abs=1e-6)


def test_samples_before_the_start_are_ignored(tmp_path, capsys):
    # The current is in band before VDD reaches 90%, yet the time counts from there.
    early = tail([0, 0, 0, 4.0])
    code, out, err = run(capsys, write_run(tmp_path, ramp=early))
    assert code == 0, err
    assert parse(out)["start_ramp_us"] == pytest.approx(9.99 - 9.0, abs=1e-4)


def test_command_line(tmp_path):
    write_run(tmp_path)
    result = subprocess.run([sys.executable, "-m", "artful.startup", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["start_evaluate_us"] == pytest.approx(3.39, abs=1e-6)


# Faults

@pytest.mark.parametrize("samples, message", [
    (tail([0.0], final=0.0), "never started"),
    (tail([0.0], final=0.2), "never started"),
    ([-value for value in RECHARGE], "never started"),
    ([0, 0] + [2.0 + 0.15 * k for k in range(15)], "not settled"),
])
def test_case_fails(tmp_path, capsys, samples, message):
    code, out, err = run(capsys, write_run(tmp_path, recharge=samples))
    assert code != 0
    figures = parse(out)
    assert "start_us" not in figures and "start_recharge_us" not in figures
    assert figures["start_evaluate_us"] == pytest.approx(3.39, abs=1e-6)
    assert "start_recharge_us" in err and message in err


def test_enable_never_rises(tmp_path, capsys):
    write_run(tmp_path)
    columns = enable_case(1.6, EVALUATE)
    columns["v(en)"] = np.zeros_like(columns["time"])
    write(tmp_path / "startup_evaluate.dat", columns)
    code, out, err = run(capsys, tmp_path)
    assert code != 0
    assert "start_us" not in parse(out)
    assert "v(en) ends at 0" in err


def test_supply_never_reaches_ninety_percent(tmp_path, capsys):
    write_run(tmp_path)
    columns = ramp_case(RAMP)
    # Clamped at 85%, below the 90% point that would be taken from a 1.2 V final level.
    columns["v(vdd)"] = np.minimum(columns["v(vdd)"], 0.85 * VDD)
    columns["v(vdd)"][-1] = VDD
    write(tmp_path / "startup_ramp.dat", columns)
    code, out, err = run(capsys, tmp_path)
    assert code != 0
    assert "start_us" not in parse(out)
    assert "start_ramp_us" in err


def garble(text, how):
    lines = text.splitlines()
    if how == "truncated row":
        lines[500] = lines[500].rsplit(None, 1)[0]
    elif how == "non-numeric field":
        fields = lines[800].split()
        fields[3] = "abc"
        lines[800] = " ".join(fields)
    elif how == "empty file":
        return ""
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("how", ["truncated row", "non-numeric field", "empty file"])
def test_garbled_file(tmp_path, capsys, how):
    path = write_run(tmp_path) / "startup_search.dat"
    path.write_text(garble(path.read_text(), how))
    code, out, err = run(capsys, tmp_path)
    assert code != 0
    figures = parse(out)
    assert "start_us" not in figures and "start_search_us" not in figures
    assert "startup_search.dat" in err


def test_missing_column(tmp_path, capsys):
    write_run(tmp_path)
    columns = ramp_case(RAMP)
    del columns["i(vb)"]
    write(tmp_path / "startup_ramp.dat", columns)
    code, out, err = run(capsys, tmp_path)
    assert code != 0
    assert "start_us" not in parse(out)
    assert "i(vb)" in err


def test_missing_file(tmp_path, capsys):
    (write_run(tmp_path) / "startup_evaluate.dat").unlink()
    code, out, err = run(capsys, tmp_path)
    assert code != 0
    assert "start_us" not in parse(out)
    assert "startup_evaluate.dat" in err


def test_missing_folder_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "artful.startup", str(tmp_path / "absent")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "absent" in result.stderr


def test_missing_case_file(tmp_path, capsys):
    (write_run(tmp_path) / "startup_cold_minus.dat").unlink()
    code, out, err = run(capsys, tmp_path, startup_offset)
    assert code != 0
    figures = parse(out)
    assert "start_us" not in figures and "start_cold_minus_us" not in figures
    assert figures["start_cold_plus_us"] == pytest.approx(0.94, abs=1e-6)
    assert "startup_cold_minus.dat" in err


def test_offset_command_line(tmp_path):
    write_run(tmp_path, cold_minus=tail([0.0], final=0.2))
    result = subprocess.run([sys.executable, "-m", "artful.startup_offset", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    figures = parse(result.stdout)
    assert "start_us" not in figures
    assert figures["start_cold_plus_us"] == pytest.approx(0.94, abs=1e-6)
    assert "never started" in result.stderr

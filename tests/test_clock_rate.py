import math
import subprocess
import sys

import numpy as np
import pytest

from artful import clock_rate
from signals import logic, parse, write
from test_wake import NAMES, NORMAL, ROOT, US, expected, synthesise

# The second wake is the same synthetic run with every time doubled, starting at 31 us,
# and settling 1.2 mV higher.
FAST = NORMAL
SLOW = dict(NORMAL, final=0.6012)
POWER_DOWN = 30.3
SLOW_START = 31.0


def two_wakes(fast=FAST, slow=SLOW):
    first = synthesise(fast)
    first["v(en)"] = logic(first["time"] / US, 0, [fast["enable"], POWER_DOWN])
    second = synthesise(slow, seed=12)
    second["time"] = (SLOW_START + 2 * second["time"] / US) * US
    return {name: np.concatenate((first[name], second[name])) for name in first}


def run(capsys, path):
    code = clock_rate.main([str(path)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def decayed_average(case, start):
    """Period average of the synthetic VREF over the 1 us period from start."""
    enable, tau, step = case["enable"], case["tau"], case["step"]
    decay = step * tau * (math.exp(-(start - enable) / tau) - math.exp(-(start + 1 - enable) / tau))
    return case["final"] + case["ripple"] / 2 + decay


def test_figures(tmp_path, capsys):
    code, out, err = run(capsys, write(tmp_path / "r2.txt", two_wakes()))
    assert code == 0, err
    figures = parse(out)

    names = [clock_rate.with_rate(name, rate)
             for rate in clock_rate.RATES for name in NAMES + ["vref_spread_mv"]]
    assert list(figures) == names + ["dvref_mv"]

    fast, slow = expected(FAST), expected(SLOW)
    assert figures["vref_1mhz_mv"] == pytest.approx(fast["vref_mv"], abs=2e-6)
    assert figures["vref_500khz_mv"] == pytest.approx(slow["vref_mv"], abs=2e-6)
    assert figures["dvref_mv"] == pytest.approx(1.2, abs=2e-6)

    # times of the slow wake come out doubled, everything else as at 1 MHz
    for name in ("settle_us", "search_us", "search_end_us", "ready_us"):
        assert figures[clock_rate.with_rate(name, "1mhz")] == pytest.approx(fast[name], abs=2e-6)
        assert figures[clock_rate.with_rate(name, "500khz")] == pytest.approx(2 * slow[name], abs=2e-6)
    for name in ("err_signed_pct", "ripple_mv", "idd_ua", "eval_offset_mv"):
        assert figures[clock_rate.with_rate(name, "500khz")] == pytest.approx(slow[name], abs=2e-6)

    # VREF still decays, so the spread is the first of the last eight periods (22 to 23 us)
    # against the last (29 to 30 us)
    spread = 1e3 * (decayed_average(FAST, 22) - decayed_average(FAST, 29))
    assert figures["vref_spread_1mhz_mv"] == pytest.approx(spread, abs=2e-6)
    assert figures["vref_spread_500khz_mv"] == pytest.approx(spread, abs=2e-6)


def test_lower_second_wake(tmp_path, capsys):
    slow = dict(SLOW, final=0.5991)
    code, out, err = run(capsys, write(tmp_path / "r2.txt", two_wakes(slow=slow)))
    assert code == 0, err
    assert parse(out)["dvref_mv"] == pytest.approx(-0.9, abs=2e-6)


def test_command_line(tmp_path):
    path = write(tmp_path / "r2.txt", two_wakes(), header="upper")
    result = subprocess.run([sys.executable, "-m", "artful.clock_rate", str(path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["dvref_mv"] == pytest.approx(1.2, abs=2e-6)


def test_split_at_power_down():
    first, second = clock_rate.split(two_wakes())
    assert first["time"][-1] < POWER_DOWN * US <= second["time"][0]
    assert first["time"].size + second["time"].size == two_wakes()["time"].size


def test_spread_of_steps():
    t = np.linspace(0, 10, 10001)
    levels = np.array([5.0, 4.0, 3.0, 2.5, 2.0, 1.9, 2.2, 2.1, 2.05, 2.0])
    y = levels[np.minimum(t.astype(int), 9)]
    edges = np.arange(11.0)
    # the last eight averages run from 3.0 to 2.0, and 3.0 lies furthest from the last
    assert clock_rate.spread(t, y, edges) == pytest.approx(1.0, abs=2e-3)
    assert clock_rate.spread(t, y, edges, count=3) == pytest.approx(0.1, abs=2e-3)


def test_spread_needs_periods():
    t = np.linspace(0, 5, 501)
    with pytest.raises(ValueError, match="5 full RCK periods, 8 are needed"):
        clock_rate.spread(t, np.ones_like(t), np.arange(6.0))


def test_rate_in_name():
    assert clock_rate.with_rate("vref_mv", "1mhz") == "vref_1mhz_mv"
    assert clock_rate.with_rate("err_signed_pct", "500khz") == "err_signed_500khz_pct"


# Faults

def test_single_wake(tmp_path, capsys):
    code, out, err = run(capsys, write(tmp_path / "r2.txt", synthesise(FAST)))
    assert code != 0 and out == ""
    assert "EN never falls" in err


def test_second_wake_without_ready(tmp_path, capsys):
    code, out, err = run(capsys, write(tmp_path / "r2.txt", two_wakes(slow=dict(SLOW, ready=None))))
    assert code != 0 and out == ""
    assert "500khz wake: READY never rises" in err


def test_missing_column(tmp_path, capsys):
    columns = two_wakes()
    del columns["v(en)"]
    code, out, err = run(capsys, write(tmp_path / "r2.txt", columns))
    assert code != 0 and out == ""
    assert "v(en)" in err


def test_truncated_file(tmp_path, capsys):
    text = write(tmp_path / "good.txt", two_wakes()).read_text().splitlines()
    path = tmp_path / "r2.txt"
    path.write_text("\n".join(text[:-1] + [text[-1].rsplit(None, 1)[0]]) + "\n")
    code, out, err = run(capsys, path)
    assert code != 0 and out == ""
    assert "artful.clock_rate" in err

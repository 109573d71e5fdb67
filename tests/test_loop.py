# WORKER NOTE (remove this line): before writing anything, read /tmp/artful/briefs/common.md, the rest of your brief: project context, machine limits, house style and two rules.
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from artful import loop

ROOT = Path(__file__).resolve().parent.parent
US = 1e-6
VDD = 1.2
STEP_US = 5.3


def rck(t, end):
    """RCK high for the first 100 ns of every microsecond, 1 ns edges."""
    corner_t, corner_y = [0.0, 0.0995, 0.1005], [VDD, VDD, 0.0]
    for rise in range(1, int(end) + 1):
        corner_t += [rise - 0.0005, rise + 0.0005, rise + 0.0995, rise + 0.1005]
        corner_y += [0.0, VDD, VDD, 0.0]
    return np.interp(t, corner_t, corner_y)


def difference_corners(m, scale, end):
    """V(vdrv) difference, exactly scale * m**n at the samples that count and wrong elsewhere."""
    corner_t, corner_y = [0.0, STEP_US], [0.0, 0.0]
    for rise in range(6, int(end) + 1):
        sample = rise - 0.01
        if rise == 6:
            value = 5 * scale
        elif rise <= 12:
            value = scale * m ** (rise - 7)
        else:
            value = 3 * scale * (-1) ** rise
        corner_t += [sample, sample + 0.005]
        corner_y += [value, -4 * scale]
    return np.array(corner_t), np.array(corner_y)


def run_files(tmp_path, m, scale, end=15.5):
    corner_t, corner_y = difference_corners(m, scale, end)
    edges = np.concatenate([[k - 0.0005, k + 0.0005, k + 0.0995, k + 0.1005] for k in range(int(end) + 1)])
    paths = []
    for name, seed, perturbed in (("base.txt", 21, False), ("perturbed.txt", 22, True)):
        rng = np.random.default_rng(seed)
        t = np.unique(np.concatenate(([0.0, end], corner_t, edges[(edges > 0) & (edges < end)],
                                      rng.uniform(0, end, 1500))))
        vdrv = 0.7 + 0.05 * np.sin(2 * np.pi * 0.37 * t) + 0.01 * (t % 1.0)
        if perturbed:
            vdrv = vdrv + np.interp(t, corner_t, corner_y)
        vref = 0.6 + 0.001 * np.sin(t)
        data = np.column_stack((t * US, rck(t, end), vdrv, vref))
        path = tmp_path / name
        with open(path, "w") as handle:
            handle.write(" time            v(rck)          v(vdrv)         v(vref)\n")
            np.savetxt(handle, data, fmt="% .15e")
        paths.append(path)
    return paths


def run(capsys, *args):
    code = loop.main([str(arg) for arg in args])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def parse_m(out):
    match = re.fullmatch(r"m = (-?\d+\.\d+)\n", out)
    assert match, out
    return float(match[1])


@pytest.mark.parametrize("m", [0.3, -0.41])
@pytest.mark.parametrize("scale", [2e-3, -1e-3])
@pytest.mark.parametrize("step", [STEP_US, 5.0])
def test_multiplier(tmp_path, capsys, m, scale, step):
    base, perturbed = run_files(tmp_path, m, scale)
    code, out, err = run(capsys, base, perturbed, step * US)
    assert code == 0, err
    assert parse_m(out) == pytest.approx(m, abs=2e-6)


def test_four_periods_after_step(tmp_path, capsys):
    base, perturbed = run_files(tmp_path, -0.41, 2e-3, end=9.5)
    code, out, err = run(capsys, base, perturbed, STEP_US * US)
    assert code == 0, err
    assert parse_m(out) == pytest.approx(-0.41, abs=2e-6)


def test_three_periods_after_step(tmp_path, capsys):
    base, perturbed = run_files(tmp_path, -0.41, 2e-3, end=8.5)
    code, out, err = run(capsys, base, perturbed, STEP_US * US)
    assert code != 0 and out == ""
    assert "RCK periods" in err


def test_unreadable_files(tmp_path, capsys):
    base, perturbed = run_files(tmp_path, 0.3, 2e-3)
    code, out, err = run(capsys, base, tmp_path / "absent.txt", STEP_US * US)
    assert code != 0 and out == "" and "absent.txt" in err
    lines = base.read_text().splitlines()
    lines[40] = lines[40] + " 1.0"
    base.write_text("\n".join(lines) + "\n")
    code, out, err = run(capsys, base, perturbed, STEP_US * US)
    assert code != 0 and out == "" and "base.txt" in err


def test_bad_step_time(tmp_path, capsys):
    base, perturbed = run_files(tmp_path, 0.3, 2e-3)
    code, out, err = run(capsys, base, perturbed, "5.3u")
    assert code != 0 and out == "" and "5.3u" in err


def test_command_line(tmp_path):
    base, perturbed = run_files(tmp_path, 0.3, 2e-3)
    result = subprocess.run([sys.executable, "-m", "artful.loop", str(base), str(perturbed), "5.3e-6"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert parse_m(result.stdout) == pytest.approx(0.3, abs=2e-6)

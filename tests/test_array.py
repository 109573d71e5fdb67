import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from signals import logic, parse, write

from artful import array

ROOT = Path(__file__).resolve().parent.parent
US = 1e-6
END_US = 12.5
I_B = 4e-6


def write_code(path, final, first, rate=0.5, seed=3, growth=0.0):
    """One held code: the error (%) starts at `first` and closes on `final` by `rate` each
    period, constant inside a period, with a recharge dip on both branches. Branch B grows
    by `growth` (a fraction) each period."""
    periods = np.arange(0, int(END_US) + 1)
    rises = periods[1:]
    rck = sorted(np.concatenate((rises, periods + 0.1)))
    rng = np.random.default_rng(seed)
    edges = np.ravel([[k - 5e-7, k + 5e-7, k + 0.1 - 5e-7, k + 0.1 + 5e-7] for k in periods])
    t = np.unique(np.concatenate((edges, rck, rng.uniform(0, END_US, 3000), [0.0, END_US])))
    t = t[(t >= 0) & (t <= END_US)]

    index = np.floor(t).astype(int)
    error = final + (first - final) * rate ** index
    dip = np.where(t - np.floor(t) < 0.1, 0.7, 1.0)
    branch_b = I_B * dip * (1 + growth) ** index
    columns = {"time": t * US, "v(rck)": logic(t, 1, rck), "i(vb)": branch_b,
               "i(vo)": branch_b * (1 + error / 100)}
    write(path, columns)


def run_folder(folder, errors, first=None):
    folder.mkdir()
    for code, final in errors.items():
        write_code(folder / f"array_c{code}.dat", final, final if first is None else first)
    return folder


def run(capsys, folder):
    code = array.main([str(folder)])
    out, err = capsys.readouterr()
    return code, out, err


@pytest.mark.parametrize("errors", [{31: -0.3, 32: -0.15, 0: -4.5, 63: 5.0},
                                    {31: 0.4, 32: 0.2, 0: 3.1, 63: -4.0}])
def test_figures(tmp_path, capsys, errors):
    code, out, err = run(capsys, run_folder(tmp_path / "run", errors))
    assert code == 0, err
    values = parse(out)
    assert list(values) == ["err_c31_pct", "err_c32_pct", "err_c0_pct", "err_c63_pct",
                            "lsb_pct", "range_pct"]
    for code_held, final in errors.items():
        assert values[f"err_c{code_held}_pct"] == pytest.approx(final, abs=1e-6)
    assert values["lsb_pct"] == pytest.approx(errors[32] - errors[31], abs=1e-6)
    assert values["range_pct"] == pytest.approx(min(-errors[0], errors[63]), abs=1e-6)


def test_settling_record_gives_the_last_period(tmp_path, capsys):
    # 2 % at the start, closing by half a period: 0.002 % apart at the end
    folder = run_folder(tmp_path / "run", {31: -0.3, 32: -0.15, 0: -4.5, 63: 5.0}, first=2.0)
    code, out, err = run(capsys, folder)
    assert code == 0, err
    assert parse(out)["err_c0_pct"] == pytest.approx(-4.5 + 6.5 * 0.5 ** 11, abs=1e-6)


def test_unsettled_code_gives_no_figure(tmp_path, capsys):
    folder = run_folder(tmp_path / "run", {31: -0.3, 32: -0.15, 0: -4.5, 63: 5.0})
    # 0.08 % apart over the last two periods
    write_code(folder / "array_c31.dat", -0.3, 2.0, rate=0.9)
    code, out, err = run(capsys, folder)
    values = parse(out)
    assert code != 0 and "code 31: not settled" in err
    assert "err_c31_pct" not in values and "lsb_pct" not in values
    assert values["range_pct"] == pytest.approx(4.5, abs=1e-6)


def test_rising_core_gives_no_figure(tmp_path, capsys):
    folder = run_folder(tmp_path / "run", {31: -0.3, 32: -0.15, 0: -4.5, 63: 5.0})
    # the ratio holds while branch B still rises by 0.1 % a period
    write_code(folder / "array_c0.dat", -4.5, -4.5, growth=1e-3)
    code, out, err = run(capsys, folder)
    values = parse(out)
    assert code != 0 and "code 0: not settled, branch B moves by 0.1000 %" in err
    assert "err_c0_pct" not in values and "range_pct" not in values
    assert values["lsb_pct"] == pytest.approx(0.15, abs=1e-6)


def test_missing_code(tmp_path, capsys):
    folder = run_folder(tmp_path / "run", {31: -0.3, 32: -0.15, 0: -4.5, 63: 5.0})
    (folder / "array_c63.dat").unlink()
    code, out, err = run(capsys, folder)
    values = parse(out)
    assert code != 0 and "array_c63.dat" in err
    assert "range_pct" not in values and "err_c63_pct" not in values
    assert values["lsb_pct"] == pytest.approx(0.15, abs=1e-6)


def test_garbled_code(tmp_path, capsys):
    folder = run_folder(tmp_path / "run", {31: -0.3, 32: -0.15, 0: -4.5, 63: 5.0})
    path = folder / "array_c32.dat"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, out, err = run(capsys, folder)
    assert code != 0 and "array_c32.dat" in err
    assert "lsb_pct" not in parse(out)


def test_command_line(tmp_path):
    folder = run_folder(tmp_path / "run", {31: 0.1, 32: 0.25, 0: -3.5, 63: 3.8})
    result = subprocess.run([sys.executable, "-m", "artful.array", str(folder)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["lsb_pct"] == pytest.approx(0.15, abs=1e-6)

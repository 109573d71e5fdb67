import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from artful import mirror
from signals import parse, write

ROOT = Path(__file__).resolve().parent.parent
US = 1e-6
VDD = 1.2
KICK_US = 6.6
REC_US = (7.01, 7.09)
END_US = 7.2
GATES = ("a", "b", "o", "t")


def pulse(t, start, end, high):
    """Level `high` from start to end with 1 ns edges."""
    return np.interp(t, [start - 0.0005, start + 0.0005, end - 0.0005, end + 0.0005], [0, high, high, 0])


def write_run(path, seed, step=0.0, fractions=None, current=0.0, vdrv_rec=0.0, base_drift=0.0):
    """One run of the bench: VDRV steps by `step` after the kick and moves by `vdrv_rec`
    across the recharge, and each gate moves the given fraction of the way to VDRV."""
    rng = np.random.default_rng(seed)
    guard = 1e6 * mirror.EDGE_GUARD
    fixed = [0.0, END_US, KICK_US, KICK_US + 0.02, *REC_US, REC_US[0] + guard, REC_US[1] - guard,
             6.97, 6.99, 7.11, 7.13, 6.9995, 7.0005]
    t = np.unique(np.concatenate([fixed, np.linspace(0, END_US, 4000), rng.uniform(0, END_US, 500)]))
    rck = sum(pulse(t, rise, rise + 0.1, VDD) for rise in range(8))
    rec = sum(pulse(t, rise + 0.01, rise + 0.09, VDD) for rise in range(8))
    kick = pulse(t, KICK_US, END_US + 1, current)

    # from just inside the recharge's rise to just inside its fall, where the bench samples
    inside = np.clip((t - REC_US[0] - guard) / (REC_US[1] - REC_US[0] - 2 * guard), 0, 1)
    # wild in evaluate, still across the recharge
    quiet = np.interp(t, [6.97, 6.99, 7.11, 7.13], [1, 0, 0, 1])
    vdrv = 0.78 + 0.01 * np.sin(2 * np.pi * t) * quiet + base_drift * inside
    # VDRV's own change runs from late evaluate to the end of REC
    across = np.clip((t - 6.99) / (REC_US[1] - guard - 6.99), 0, 1)
    vdrv = vdrv + step * np.clip((t - KICK_US) / 0.02, 0, 1) + vdrv_rec * across
    columns = {"time": t * US, "v(rck)": rck, "v(xdut.rec)": rec, "v(lp)": vdrv, "i(vkick)": kick}
    for index, gate in enumerate(GATES):
        level = 0.70 + 0.01 * index + 0.02 * np.sin(2 * np.pi * (t + 0.1 * index)) * quiet
        fraction = (fractions or {}).get(gate, 0.0)
        columns[mirror.gate_column(gate)] = level + fraction * step * inside
    return write(path, columns)


def run_folder(folder, fractions, step=5e-3, vdrv_rec=(0.0, 0.0)):
    folder.mkdir(exist_ok=True)
    write_run(folder / "mirror_base.dat", 1, vdrv_rec=vdrv_rec[0])
    write_run(folder / "mirror_kick.dat", 2, step, fractions, 0.5e-6, vdrv_rec=vdrv_rec[1])
    return folder


def run(capsys, folder):
    code = mirror.main([str(folder)])
    captured = capsys.readouterr()
    return code, parse(captured.out), captured.err


@pytest.mark.parametrize("fractions", [
    {"a": 0.95, "b": 0.45, "o": 0.92, "t": 0.99},
    {"a": 0.45, "b": 0.95, "o": 0.99, "t": 0.92},
])
@pytest.mark.parametrize("step", [5e-3, -4e-3])
def test_fractions(tmp_path, capsys, fractions, step):
    code, values, err = run(capsys, run_folder(tmp_path / "run", fractions, step))
    assert code == 0, err
    for gate, fraction in fractions.items():
        assert values[f"copy_{gate}"] == pytest.approx(fraction, abs=1e-3)
    assert values["copy_min"] == pytest.approx(0.45, abs=1e-3)
    assert values["step_mv"] == pytest.approx(1e3 * step, rel=1e-3)


@pytest.mark.parametrize("vdrv_rec, worst", [((0.3e-3, -0.6e-3), -0.6), ((-0.6e-3, 0.3e-3), -0.6)])
def test_vdrv_change_takes_the_worse_run(tmp_path, capsys, vdrv_rec, worst):
    fractions = {gate: 1.0 for gate in GATES}
    code, values, err = run(capsys, run_folder(tmp_path / "run", fractions, vdrv_rec=vdrv_rec))
    assert code == 0, err
    assert values["vdrv_rec_mv"] == pytest.approx(worst, abs=1e-3)


def test_missing_run(tmp_path, capsys):
    folder = run_folder(tmp_path / "run", {"a": 1.0})
    (folder / "mirror_kick.dat").unlink()
    code, values, err = run(capsys, folder)
    assert code != 0 and "mirror_kick.dat" in err and values == {}


def test_garbled_run(tmp_path, capsys):
    folder = run_folder(tmp_path / "run", {"a": 1.0})
    path = folder / "mirror_base.dat"
    lines = path.read_text().splitlines()
    lines[30] = lines[30] + " 1.0"
    path.write_text("\n".join(lines) + "\n")
    code, values, err = run(capsys, folder)
    assert code != 0 and "mirror_base.dat" in err and values == {}


def test_kick_in_baseline(tmp_path, capsys):
    folder = run_folder(tmp_path / "run", {"a": 1.0})
    write_run(folder / "mirror_base.dat", 1, current=0.5e-6)
    code, values, err = run(capsys, folder)
    assert code != 0 and "carries a step" in err and values == {}


def test_no_kick(tmp_path, capsys):
    folder = run_folder(tmp_path / "run", {"a": 1.0})
    write_run(folder / "mirror_kick.dat", 2, 5e-3, {"a": 1.0})
    code, values, err = run(capsys, folder)
    assert code != 0 and "no step in i(vkick)" in err and values == {}


def test_unsettled_baseline(tmp_path, capsys):
    folder = run_folder(tmp_path / "run", {"a": 1.0})
    # 4 mV across the recharge against a 5 mV step
    write_run(folder / "mirror_base.dat", 1, base_drift=4e-3)
    code, values, err = run(capsys, folder)
    assert code != 0 and "has not settled" in err and values == {}


def test_command_line(tmp_path):
    folder = run_folder(tmp_path / "run", {gate: 0.97 for gate in GATES})
    result = subprocess.run([sys.executable, "-m", "artful.mirror", str(folder)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["copy_min"] == pytest.approx(0.97, abs=1e-3)

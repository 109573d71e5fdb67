import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from artful import loop
from signals import parse

ROOT = Path(__file__).resolve().parent.parent
US = 1e-6
VDD = 1.2
KICK_US = 8.9
END_US = 30.5


def rck(t, end):
    """RCK high for the first 100 ns of every microsecond, 1 ns edges."""
    corner_t, corner_y = [0.0, 0.0995, 0.1005], [VDD, VDD, 0.0]
    for rise in range(1, int(end) + 1):
        corner_t += [rise - 0.0005, rise + 0.0005, rise + 0.0995, rise + 0.1005]
        corner_y += [0.0, VDD, VDD, 0.0]
    return np.array(corner_t), np.interp(t, corner_t, corner_y)


def kick(amplitude):
    """20 ns current pulse late in evaluate, 1 ns edges."""
    corner_t = np.array([0.0, KICK_US, KICK_US + 0.001, KICK_US + 0.02, KICK_US + 0.021])
    return corner_t, np.array([0.0, 0.0, amplitude, amplitude, 0.0])


def difference(m, scale, end, slow=None):
    """V(vdrv) difference, exactly scale * m**n at the late-evaluate samples from the
    kicked period on (plus scale * amplitude * slow**n for slow = (slow, amplitude)),
    and wrong everywhere else after the kick."""
    corner_t, corner_y = [0.0, KICK_US], [0.0, 0.0]
    corner_t += [KICK_US + 0.01, KICK_US + 0.05]
    corner_y += [7 * scale, -6 * scale]
    first = int(KICK_US) + 1
    for rise in range(first, int(end) + 1):
        sample = rise - 0.01
        n = rise - first
        value = scale * m ** n
        if slow is not None:
            value += scale * slow[1] * slow[0] ** n
        corner_t += [sample - 0.005, sample, sample + 0.005, rise + 0.5]
        corner_y += [-5 * scale, value, -4 * scale, 2 * scale]
    return np.array(corner_t), np.array(corner_y)


def write_run(path, seed, end, step=None, current=0.0, drift=0.0):
    rng = np.random.default_rng(seed)
    edges, _ = rck(np.zeros(1), end)
    kick_t, kick_i = kick(current)
    points = [[0.0, end], edges, kick_t, rng.uniform(0, end, 1500)]
    if step is not None:
        points.append(step[0])
    # both runs of a pair must hold the sample instants
    points.append(np.arange(1, int(end) + 1) - 0.01)
    t = np.unique(np.concatenate(points))
    t = t[t <= end]
    # wild inside each period, slow from one late-evaluate sample to the next
    vdrv = 0.84 + 0.05 * np.sin(2 * np.pi * t) + 0.01 * (t % 1.0) + 2e-3 * np.sin(2 * np.pi * 0.05 * t)
    vdrv = vdrv + drift * t
    if step is not None:
        vdrv = vdrv + np.interp(t, *step)
    data = np.column_stack((t * US, rck(t, end)[1], vdrv, np.interp(t, kick_t, kick_i)))
    with open(path, "w") as handle:
        handle.write(" time            v(rck)          v(lp)           i(vkick)\n")
        np.savetxt(handle, data, fmt="% .15e")


def run_folder(folder, m_normal, m_search, scale=3e-3, current=0.25e-6, end=END_US):
    folder.mkdir(exist_ok=True)
    for seed, (name, m) in enumerate((("normal", m_normal), ("search", m_search))):
        write_run(folder / f"{name}_base.dat", 10 + seed, end)
        write_run(folder / f"{name}_kick.dat", 20 + seed, end, difference(m, scale, end), current)
    return folder


def run(capsys, folder):
    code = loop.main([str(folder)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def margin(m):
    return 90 - math.degrees(math.asin((1 - m) / 2))


@pytest.mark.parametrize("m_normal, m_search", [(0.3, -0.2), (-0.2, 0.3), (-0.41, 0.05)])
@pytest.mark.parametrize("scale, current", [(3e-3, 0.25e-6), (-2e-3, -0.25e-6)])
def test_figures(tmp_path, capsys, m_normal, m_search, scale, current):
    folder = run_folder(tmp_path / "run", m_normal, m_search, scale, current)
    code, out, err = run(capsys, folder)
    assert code == 0, err
    values = parse(out)
    assert list(values) == ["m_normal", "modes_normal", "step_normal_mv",
                            "m_search", "modes_search", "step_search_mv", "pm_deg"]
    assert values["modes_normal"] == values["modes_search"] == 1
    assert values["m_normal"] == pytest.approx(m_normal, abs=2e-6)
    assert values["m_search"] == pytest.approx(m_search, abs=2e-6)
    assert values["step_normal_mv"] == pytest.approx(1e3 * scale, rel=1e-6)
    assert values["pm_deg"] == pytest.approx(margin(min(m_normal, m_search)), abs=1e-4)


def test_margin_values():
    assert loop.phase_margin_deg(0.0) == pytest.approx(60)
    assert loop.phase_margin_deg(-0.41) == pytest.approx(45.17, abs=0.01)
    assert loop.phase_margin_deg(0.5) == pytest.approx(75.52, abs=0.01)


# A fast mode that carries most of the step hides a slow one of a tenth of it after a few
# periods; the margin must come from the slow one, in either configuration.
@pytest.mark.parametrize("slow_in", ["normal", "search"])
def test_slow_mode_sets_the_margin(tmp_path, capsys, slow_in):
    folder = run_folder(tmp_path / "run", -0.2, 0.1)
    m = -0.2 if slow_in == "normal" else 0.1
    write_run(folder / f"{slow_in}_kick.dat", 30, END_US,
              difference(m, 3e-3, END_US, slow=(0.8, 0.1)), 0.25e-6)
    code, out, err = run(capsys, folder)
    assert code == 0, err
    values = parse(out)
    assert values[f"m_{slow_in}"] == pytest.approx(0.8, abs=1e-5)
    assert values[f"modes_{slow_in}"] == 2
    other = "search" if slow_in == "normal" else "normal"
    assert values["pm_deg"] == pytest.approx(margin(-0.2 if other == "normal" else 0.1), abs=1e-3)


def test_ring_sets_the_margin(tmp_path, capsys):
    # a ring of 0.9 per period and 15 periods a cycle, alone after the step
    folder = run_folder(tmp_path / "run", 0.1, 0.1)
    z = 0.9 * np.exp(2j * np.pi / 15)
    first = int(KICK_US) + 1
    corner_t, corner_y = [0.0, KICK_US], [0.0, 0.0]
    for rise in range(first, int(END_US) + 1):
        corner_t += [rise - 0.01]
        corner_y += [3e-3 * float(np.real(np.exp(0.4j) * z ** (rise - first)))]
    write_run(folder / "normal_kick.dat", 31, END_US, (np.array(corner_t), np.array(corner_y)),
              0.25e-6)
    code, out, err = run(capsys, folder)
    assert code == 0, err
    values = parse(out)
    m = -(0.9 ** 7.5)
    assert values["m_normal"] == pytest.approx(m, abs=1e-5)
    assert values["ring_normal_periods"] == pytest.approx(15, abs=1e-3)
    assert values["pm_deg"] == pytest.approx(margin(m), abs=1e-3)


def test_high_m_is_printed(tmp_path, capsys):
    folder = run_folder(tmp_path / "run", 0.7, 0.1)
    code, out, err = run(capsys, folder)
    assert code == 0, err
    values = parse(out)
    assert values["m_normal"] == pytest.approx(0.7, abs=2e-6)
    assert values["pm_deg"] == pytest.approx(margin(0.1), abs=1e-4)


@pytest.mark.parametrize("m_normal, m_search", [(-1.3, 0.1), (0.1, 1.2)])
def test_growing_disturbance_fails(tmp_path, capsys, m_normal, m_search):
    folder = run_folder(tmp_path / "run", m_normal, m_search)
    code, out, err = run(capsys, folder)
    values = parse(out)
    assert code != 0 and "does not decay" in err
    assert "pm_deg" not in values
    assert values["m_normal"] == pytest.approx(m_normal, abs=2e-6)
    assert values["m_search"] == pytest.approx(m_search, abs=2e-6)


def test_missing_run(tmp_path, capsys):
    folder = run_folder(tmp_path / "run", 0.2, -0.1)
    (folder / "search_kick.dat").unlink()
    code, out, err = run(capsys, folder)
    values = parse(out)
    assert code != 0 and "search_kick.dat" in err
    assert list(values) == ["m_normal", "modes_normal", "step_normal_mv"]
    assert values["m_normal"] == pytest.approx(0.2, abs=2e-6)


def test_garbled_run(tmp_path, capsys):
    folder = run_folder(tmp_path / "run", 0.2, -0.1)
    path = folder / "normal_base.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40] + " 1.0"
    path.write_text("\n".join(lines) + "\n")
    code, out, err = run(capsys, folder)
    assert code != 0 and "normal_base.dat" in err
    assert list(parse(out)) == ["m_search", "modes_search", "step_search_mv"]


def test_too_few_periods(tmp_path, capsys):
    # 19 late-evaluate samples after the step
    folder = run_folder(tmp_path / "run", 0.2, -0.1, end=27.5)
    code, out, err = run(capsys, folder)
    assert code != 0 and out == ""
    assert "RCK periods" in err


def test_kick_in_baseline(tmp_path, capsys):
    folder = run_folder(tmp_path / "run", 0.2, -0.1)
    write_run(folder / "search_base.dat", 11, END_US, current=0.25e-6)
    code, out, err = run(capsys, folder)
    assert code != 0 and "carries a step" in err
    assert "pm_deg" not in parse(out)


def test_drift_below_the_step_cancels(tmp_path, capsys):
    folder = run_folder(tmp_path / "run", 0.2, -0.1)
    write_run(folder / "normal_base.dat", 10, END_US, drift=2e-3)
    write_run(folder / "normal_kick.dat", 20, END_US, difference(0.2, 3e-3, END_US), 0.25e-6, drift=2e-3)
    code, out, err = run(capsys, folder)
    assert code == 0, err
    assert parse(out)["m_normal"] == pytest.approx(0.2, abs=2e-6)


def test_unsettled_baseline(tmp_path, capsys):
    folder = run_folder(tmp_path / "run", 0.2, -0.1)
    # 4 mV a period against a 3 mV step
    write_run(folder / "normal_base.dat", 10, END_US, drift=4e-3)
    write_run(folder / "normal_kick.dat", 20, END_US, difference(0.2, 3e-3, END_US), 0.25e-6, drift=4e-3)
    code, out, err = run(capsys, folder)
    assert code != 0 and "has not settled" in err
    values = parse(out)
    assert "m_normal" not in values and "pm_deg" not in values
    assert values["m_search"] == pytest.approx(-0.1, abs=2e-6)


def test_no_kick(tmp_path, capsys):
    folder = run_folder(tmp_path / "run", 0.2, -0.1)
    write_run(folder / "normal_kick.dat", 20, END_US, difference(0.2, 3e-3, END_US), 0.0)
    code, out, err = run(capsys, folder)
    assert code != 0 and "no step in i(vkick)" in err
    assert "m_normal" not in parse(out)


def test_command_line(tmp_path):
    folder = run_folder(tmp_path / "run", 0.25, -0.3)
    result = subprocess.run([sys.executable, "-m", "artful.loop", str(folder)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert values["m_normal"] == pytest.approx(0.25, abs=2e-6)
    assert values["pm_deg"] == pytest.approx(margin(-0.3), abs=1e-4)

"""Per-period multiplier and phase margin of the sampled reference loop."""

import sys
from pathlib import Path

import numpy as np

from artful import measure, post, waves

CONFIGURATIONS = ("normal", "search")
# V(LP) is the amplifier output VDRV
COLUMNS = ["time", "v(rck)", "v(lp)", "i(vkick)"]
SAMPLE_LEAD = 10e-9
# A slow mode of the loop (a ring of 15 periods, say) only shows over many periods
MIN_PERIODS = 20
# Between two of its samples the baseline may move by less than the step, or the loop is
# still starting and its gain is not the settled one.
SETTLED_DRIFT = 1.0


def _sample(data, times, path):
    t = data["time"]
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError(f"{path}: data do not span {times[0]:g} to {times[-1]:g} s")
    return np.interp(times, t, data["v(lp)"])


def multiplier(base, kicked, base_name="baseline", kicked_name="kicked"):
    """Slowest mode of the V(lp) difference (VDRV) sampled late in evaluate over every
    period from the charge step to the end of the run: its complex per-period multiplier,
    the number of modes fitted, and the first of those differences."""
    _, t_kick, _ = measure.kick_pulse(base, kicked, base_name, kicked_name)

    t = base["time"]
    rck = base["v(rck)"]
    rises = measure.rising_edges(t, rck, float(rck.max()) / 2)
    samples = rises - SAMPLE_LEAD
    samples = samples[samples > t_kick]
    if samples.size < MIN_PERIODS:
        raise ValueError(f"{base_name}: {samples.size} RCK periods after the charge step "
                         f"at {t_kick:g} s, {MIN_PERIODS} are needed")

    baseline = _sample(base, samples, base_name)
    difference = _sample(kicked, samples, kicked_name) - baseline
    step = float(difference[0])
    drift = float(np.abs(np.diff(baseline)).max())
    if not drift < SETTLED_DRIFT * abs(step):
        raise ValueError(f"{base_name}: the baseline moves by {1e3 * drift:.3f} mV in one period "
                         f"against a step of {1e3 * step:.3f} mV, so the loop has not settled")
    mode, modes = measure.slowest_mode(difference)
    return mode, modes, step


def phase_margin_deg(m):
    """pm of a per-period multiplier, for a disturbance that decays."""
    if not -1 < m < 1:
        raise ValueError(f"m = {m:.6f} does not decay, so there is no phase margin")
    return measure.phase_margin_deg(m)


def figures(folder):
    """Return the figures that could be measured as (name, value) pairs and the
    errors that stopped the rest."""
    results, errors, margins = [], [], []
    for name in CONFIGURATIONS:
        base_path = Path(folder) / f"{name}_base.dat"
        kicked_path = Path(folder) / f"{name}_kick.dat"
        try:
            mode, modes, step = multiplier(waves.read(base_path, COLUMNS),
                                           waves.read(kicked_path, COLUMNS), base_path, kicked_path)
        except ValueError as error:
            errors.append(f"{name}: {error}")
            continue
        m = measure.equivalent_multiplier(mode)
        results.append((f"m_{name}", m))
        results.append((f"modes_{name}", modes))
        cycle = measure.ring_periods(mode)
        if cycle is not None:
            results.append((f"ring_{name}_periods", cycle))
        results.append((f"step_{name}_mv", 1e3 * step))
        try:
            margins.append(phase_margin_deg(m))
        except ValueError as error:
            errors.append(f"{name}: {error}")

    if not errors:
        results.append(("pm_deg", min(margins)))
    return results, errors


def main(argv=None):
    return post.run_folder(argv, "artful.loop", "Print the loop bench figures.", figures)


if __name__ == "__main__":
    sys.exit(main())

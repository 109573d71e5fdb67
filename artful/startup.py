"""Start-up times of the startup and startup_offset benches from their wrdata files."""

import sys
from pathlib import Path

import numpy as np

from artful import measure, post, waves

# figure, file, start signal, fraction of its final value that marks the start
CASES = [
    ("start_recharge_us", "startup_recharge.dat", "v(en)", 0.5),
    ("start_evaluate_us", "startup_evaluate.dat", "v(en)", 0.5),
    ("start_search_us", "startup_search.dat", "v(en)", 0.5),
    ("start_ramp_us", "startup_ramp.dat", "v(vdd)", 0.9),
]
# -40 C with 3 mV of amplifier offset of either sign, a bench of its own so that CI runs
# it beside the cases above
OFFSET_CASES = [
    ("start_cold_plus_us", "startup_cold_plus.dat", "v(en)", 0.5),
    ("start_cold_minus_us", "startup_cold_minus.dat", "v(en)", 0.5),
]
CURRENT = "i(vb)"
SAMPLE_LEAD = 10e-9
TOLERANCE = 0.1
# The loop rings at about 70 kHz after a start, so the final value is only trusted once
# five periods in a row agree.
SETTLED_SAMPLES = 5
DRIFT = 0.02
STARTED_CURRENT = 1e-6


class NoStart(ValueError):
    pass


def late_samples(data):
    """Times and values of the core current 10 ns before every RCK rise, at the end of evaluate."""
    t = data["time"]
    rck = data["v(rck)"]
    high = float(rck.max())
    if not high > 0:
        raise NoStart("RCK never goes high")
    times = measure.rising_edges(t, rck, high / 2) - SAMPLE_LEAD
    times = times[times >= t[0]]
    return times, np.interp(times, t, data[CURRENT])


def start_time(data, signal, fraction):
    """Time from the start event to the first sample from which the core current stays
    within TOLERANCE of its value in the last sample."""
    t = data["time"]
    level = data[signal]
    final_level = float(level[-1])
    if not final_level > 0:
        raise NoStart(f"{signal} ends at {final_level:g}")
    rises = measure.rising_edges(t, level, fraction * final_level)
    if rises.size == 0:
        raise NoStart(f"{signal} never rises through {100 * fraction:g}% of its final value")
    start = float(rises[0])

    times, current = late_samples(data)
    after = times >= start
    times, current = times[after], current[after]
    if times.size < SETTLED_SAMPLES:
        raise NoStart(f"{times.size} RCK periods after {signal} rises, "
                      f"at least {SETTLED_SAMPLES} are needed")

    # Final value, and whether the run was long enough to show it
    final = float(current[-1])
    if final < STARTED_CURRENT:
        raise NoStart(f"core current ends at {1e6 * final:.3f} uA, so the reference never started")
    tail = current[-SETTLED_SAMPLES:]
    drift = float(tail.max() - tail.min()) / final
    if drift > DRIFT:
        raise NoStart(f"core current still moves {100 * drift:.1f}% over the last {SETTLED_SAMPLES} "
                      f"periods and ends at {1e6 * final:.3f} uA, so it has not settled within the run")

    outside = np.flatnonzero(np.abs(current - final) > TOLERANCE * final)
    first = outside[-1] + 1 if outside.size else 0
    return float(times[first] - start)


def figures(folder, cases=CASES):
    """Return the figures that could be measured and the errors of the others."""
    results, errors = [], []
    for name, filename, signal, fraction in cases:
        path = Path(folder) / filename
        try:
            data = waves.read(path, ["v(rck)", signal, CURRENT])
            results.append((name, 1e6 * start_time(data, signal, fraction)))
        except ValueError as error:
            errors.append(f"{name}: {path}: {error}")
    return results, errors


def summary(folder, cases=CASES):
    """figures, with start_us, the slowest case, ahead of the cases when every case gave one."""
    results, errors = figures(folder, cases)
    if not errors:
        results = [("start_us", max(value for _, value in results)), *results]
    return results, errors


def offset_summary(folder):
    return summary(folder, OFFSET_CASES)


def main(argv=None):
    return post.run_folder(argv, "artful.startup", "Print the startup bench figures.", summary)


if __name__ == "__main__":
    sys.exit(main())

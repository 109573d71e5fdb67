"""Per-period multiplier of the sampled reference loop from two loop bench runs."""

import argparse
import sys

import numpy as np

from artful import measure, waves

COLUMNS = ["time", "v(rck)", "v(vdrv)"]
SAMPLE_LEAD = 10e-9
USED_PERIODS = 6


def _seconds(text):
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"step time '{text}' is not a number of seconds") from None


def _sample(data, times, path):
    t = data["time"]
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError(f"{path}: data do not span {times[0]:g} to {times[-1]:g} s")
    return np.interp(times, t, data["v(vdrv)"])


def multiplier(base, perturbed, t_step, base_name="baseline", perturbed_name="perturbed"):
    """m of the V(vdrv) difference, sampled late in each evaluate phase after t_step."""
    t = base["time"]
    rck = base["v(rck)"]
    rises = measure.rising_edges(t, rck, float(rck.max()) / 2)
    samples = rises - SAMPLE_LEAD
    samples = samples[samples > t_step]
    if samples.size < 4:
        raise ValueError(f"{samples.size} RCK periods after the step at {t_step:g} s, at least 4 are needed")

    # The period that holds the step is only partly disturbed, so it is left out.
    samples = samples[1:1 + USED_PERIODS]
    difference = _sample(perturbed, samples, perturbed_name) - _sample(base, samples, base_name)
    return measure.sampled_ratio(difference)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m artful.loop",
                                     description="Print the per-period multiplier m of the loop bench.")
    parser.add_argument("base", help="wrdata file of the baseline run")
    parser.add_argument("perturbed", help="wrdata file of the perturbed run")
    parser.add_argument("t_step", help="time of the perturbation, in seconds")
    args = parser.parse_args(argv)
    try:
        t_step = _seconds(args.t_step)
        base = waves.read(args.base, COLUMNS)
        perturbed = waves.read(args.perturbed, COLUMNS)
        m = multiplier(base, perturbed, t_step, args.base, args.perturbed)
    except ValueError as error:
        print(f"artful.loop: {error}", file=sys.stderr)
        return 1
    print(f"m = {m:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

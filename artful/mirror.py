"""Fraction of a VDRV step that one recharge copies onto each mirror gate."""

import sys
from pathlib import Path

import numpy as np

from artful import measure, post, waves

# every gate on the recharge bus; leg P has a fixed bias and no gate of its own there
GATES = ("a", "b", "o", "t")


def gate_column(gate):
    """O's gate is the mirror's port GO, shared with the array, so it is probed one level up."""
    return "v(xdut.go)" if gate == "o" else f"v(xdut.xmir.g{gate})"


COLUMNS = ["time", "v(rck)", "v(xdut.rec)", "v(lp)", "i(vkick)"] + [
    gate_column(gate) for gate in GATES]
# instants just inside REC, clear of the switch edges
EDGE_GUARD = 2e-9
# VDRV's level before the recharge phase is taken this long before RCK rises, late in evaluate
SAMPLE_LEAD = 10e-9
# a step this small against VDRV is lost in the numerical noise of the two runs
MIN_STEP = 1e-3
# the baseline may move across the recharge by less than this part of the step, or the
# loop is still starting and the copy is not what the bench measures
SETTLED_DRIFT = 0.5


def _at(data, name, time, path):
    t = data["time"]
    if not t[0] <= time <= t[-1]:
        raise ValueError(f"{path}: data do not reach {time:g} s")
    return float(np.interp(time, t, data[name]))


def recharge_window(data, after, path):
    """Rise and fall of the first REC pulse that starts after `after`."""
    t, rec = data["time"], data["v(xdut.rec)"]
    threshold = float(rec.max()) / 2
    rises = measure.rising_edges(t, rec, threshold)
    falls = measure.falling_edges(t, rec, threshold)
    rises = rises[rises > after]
    if rises.size == 0:
        raise ValueError(f"{path}: no recharge after {after:g} s")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise ValueError(f"{path}: the recharge from {rises[0]:g} s does not end in the data")
    return float(rises[0]), float(falls[0])


def copy_figures(base, kicked, base_name="baseline", kicked_name="kicked"):
    """Per-gate copy fractions of the recharge after the step, VDRV's largest change across
    that recharge in either run and the step itself, both in V."""
    t_kick, _, _ = measure.kick_pulse(base, kicked, base_name, kicked_name)

    start, end = recharge_window(kicked, t_kick, kicked_name)
    base_window = recharge_window(base, t_kick, base_name)
    if abs(base_window[0] - start) > 5e-9 or abs(base_window[1] - end) > 5e-9:
        raise ValueError(f"{base_name}: its recharge does not line up with the kicked run's")
    before, after = start + EDGE_GUARD, end - EDGE_GUARD

    def difference(name, time):
        return _at(kicked, name, time, kicked_name) - _at(base, name, time, base_name)

    step = difference("v(lp)", after)
    if not abs(step) >= MIN_STEP:
        raise ValueError(f"{kicked_name}: VDRV step {1e3 * step:.3f} mV at the recharge, "
                         f"{1e3 * MIN_STEP:g} mV is needed")
    base_drift = _at(base, "v(lp)", after, base_name) - _at(base, "v(lp)", before, base_name)
    if not abs(base_drift) < SETTLED_DRIFT * abs(step):
        raise ValueError(f"{base_name}: VDRV moves by {1e3 * base_drift:.3f} mV across the "
                         f"recharge against a step of {1e3 * step:.3f} mV, so the loop has not settled")

    fractions = {}
    for gate in GATES:
        name = gate_column(gate)
        start_difference = difference(name, before)
        fractions[gate] = ((difference(name, after) - start_difference)
                           / (step - start_difference))

    # The recharge phase starts when RCK rises; the buffer's turn-on disturbs VDRV just before
    # REC, so its change is taken from late evaluate, where the loop set it.
    t = kicked["time"]
    rck = kicked["v(rck)"]
    rises = measure.rising_edges(t, rck, float(rck.max()) / 2)
    rises = rises[rises <= start]
    if rises.size == 0:
        raise ValueError(f"{kicked_name}: no RCK rise before the recharge at {start:g} s")
    evaluate = float(rises[-1]) - SAMPLE_LEAD
    changes = [_at(run, "v(lp)", after, path) - _at(run, "v(lp)", evaluate, path)
               for run, path in ((base, base_name), (kicked, kicked_name))]
    return fractions, max(changes, key=abs), step


def figures(folder):
    """Return the figures as (name, value) pairs and the errors that stopped them."""
    base_path = Path(folder) / "mirror_base.dat"
    kicked_path = Path(folder) / "mirror_kick.dat"
    try:
        fractions, vdrv_change, step = copy_figures(
            waves.read(base_path, COLUMNS), waves.read(kicked_path, COLUMNS), base_path, kicked_path)
    except ValueError as error:
        return [], [str(error)]
    results = [(f"copy_{gate}", fractions[gate]) for gate in GATES]
    results.append(("copy_min", min(fractions.values())))
    results.append(("vdrv_rec_mv", 1e3 * vdrv_change))
    results.append(("step_mv", 1e3 * step))
    return results, []


def main(argv=None):
    return post.run_folder(argv, "artful.mirror", "Print the mirror bench figures.", figures)


if __name__ == "__main__":
    sys.exit(main())

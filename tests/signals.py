"""Test signals shared by the measurement tests."""

import numpy as np

VDD = 1.2


def logic(t, initial, toggles):
    """Logic level with 1 ns edges centred on the toggle times (us)."""
    level = initial
    corner_t, corner_y = [0.0], [initial * VDD]
    for toggle in sorted(toggles):
        corner_t += [toggle - 0.0005, toggle + 0.0005]
        corner_y += [level * VDD, (1 - level) * VDD]
        level = 1 - level
    return np.interp(t, corner_t, corner_y)

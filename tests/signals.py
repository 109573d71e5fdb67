"""Signals, wrdata files and figure parsing shared by the measurement tests."""

import re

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


def write(path, columns, header="lower"):
    """wrdata file of the given columns, with the vector names in lower or upper case."""
    names = list(columns)
    if header == "upper":
        names = [name.upper() for name in names]
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="% .15e")
    return path


FIGURE_LINE = r"(\w+) = (-?\d+\.\d+)"


def parse(out, pattern=FIGURE_LINE):
    """The name = value lines of a post step's output, every line one."""
    figures = {}
    for line in out.splitlines():
        match = re.fullmatch(pattern, line)
        assert match, f"not a figure line: {line!r}"
        figures[match[1]] = float(match[2])
    return figures

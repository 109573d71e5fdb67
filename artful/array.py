"""Mirror error of the output branch at held codes, and the array's LSB and range."""

import sys
from pathlib import Path

import numpy as np

from artful import measure, post, waves

CODES = (31, 32, 0, 63)
COLUMNS = ["time", "v(rck)", "i(vb)", "i(vo)"]
# largest change between the last two periods, of the error in percentage points and of
# branch B's current in %
SETTLED_PCT = 0.05


def _last_edges(data):
    t = data["time"]
    rck = data["v(rck)"]
    vdd = float(rck.max())
    if not vdd > 0:
        raise ValueError("RCK never goes high")
    edges = measure.rising_edges(t, rck, vdd / 2)
    if edges.size < 3:
        raise ValueError(f"{max(edges.size - 1, 0)} full RCK periods, at least 2 are needed")
    return edges[-3:]


def period_errors(data, edges=None):
    """Mirror error in % over each of the last two full RCK periods."""
    edges = _last_edges(data) if edges is None else edges
    return np.array([measure.mirror_error_pct(data["time"], data["i(vo)"], data["i(vb)"], start, end)
                     for start, end in zip(edges[:-1], edges[1:])])


def settled_error(data):
    """Error of the last period, if it and branch B's current agree with the period before.
    A core that is still starting can hold the ratio steady at the wrong current."""
    edges = _last_edges(data)
    previous, last = period_errors(data, edges)
    if abs(last - previous) > SETTLED_PCT:
        raise ValueError(f"not settled, the last two periods give {previous:.4f} and {last:.4f} %")
    before, after = measure.period_averages(data["time"], data["i(vb)"], edges)
    drift = 100 * (after / before - 1)
    if abs(drift) > SETTLED_PCT:
        raise ValueError(f"not settled, branch B moves by {drift:.4f} % in the last period")
    return float(last)


def figures(folder):
    """Figures that could be measured as (name, value) pairs, and the errors that stopped the rest."""
    results, errors, error_at = [], [], {}
    for code in CODES:
        path = Path(folder) / f"array_c{code}.dat"
        try:
            error_at[code] = settled_error(waves.read(path, COLUMNS))
        except ValueError as error:
            errors.append(f"code {code}: {error}")
            continue
        results.append((f"err_c{code}_pct", error_at[code]))

    if 31 in error_at and 32 in error_at:
        results.append(("lsb_pct", error_at[32] - error_at[31]))
    if 0 in error_at and 63 in error_at:
        results.append(("range_pct", min(-error_at[0], error_at[63])))
    return results, errors


def main(argv=None):
    return post.run_folder(argv, "artful.array", "Print the array bench figures.", figures)


if __name__ == "__main__":
    sys.exit(main())

"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import numpy as np


class WaveError(ValueError):
    pass


def read(path, names=None):
    """Return {name: array} with lower-case names, or only `names` if given."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise WaveError(f"{path}: cannot read ({error.strerror})") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise WaveError(f"{path}: empty file")

    header_line, header = lines[0][0], lines[0][1].lower().split()
    if header[0] != "time":
        raise WaveError(f"{path}:{header_line}: header must start with 'time', found '{header[0]}'")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise WaveError(f"{path}:{header_line}: repeated vector names {', '.join(repeated)}")

    rows = lines[1:]
    if not rows:
        raise WaveError(f"{path}: header but no data rows")
    fields = []
    for number, line in rows:
        row = line.split()
        if len(row) != len(header):
            raise WaveError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
        fields.extend(row)

    # Convert in one call and only go field by field to report a bad one.
    try:
        data = np.array(fields, dtype=float).reshape(len(rows), len(header))
    except ValueError:
        for index, field in enumerate(fields):
            try:
                float(field)
            except ValueError:
                number = rows[index // len(header)][0]
                column = header[index % len(header)]
                raise WaveError(f"{path}:{number}: '{field}' in {column} is not a number") from None
        raise

    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise WaveError(f"{path}:{rows[row][0]}: {header[column]} is {data[row, column]}")
    steps = np.diff(data[:, 0])
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 1
        raise WaveError(f"{path}:{rows[row][0]}: time does not increase "
                        f"({data[row - 1, 0]:.12g} then {data[row, 0]:.12g})")

    waves = {name: data[:, column].copy() for column, name in enumerate(header)}
    if names is None:
        return waves
    wanted = ["time"] + [name.lower() for name in names if name.lower() != "time"]
    absent = [name for name in wanted if name not in waves]
    if absent:
        raise WaveError(f"{path}: no vector {', '.join(absent)} (has {' '.join(header)})")
    return {name: waves[name] for name in wanted}

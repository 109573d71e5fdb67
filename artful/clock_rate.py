"""Wake figures at two clock rates from one run that wakes, powers down and wakes again."""

import sys

import numpy as np

from artful import measure, wake

RATES = ("1mhz", "500khz")
SPREAD_PERIODS = 8


def split(data):
    """The run as two wakes, cut where EN first falls after it has risen."""
    t = data["time"]
    vdd = float(data["v(rck)"].max())
    if not vdd > 0:
        raise wake.MissingEvent("RCK never goes high")
    rises = measure.rising_edges(t, data["v(en)"], vdd / 2)
    if rises.size == 0:
        raise wake.MissingEvent("EN never rises")
    falls = measure.falling_edges(t, data["v(en)"], vdd / 2)
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise wake.MissingEvent("EN never falls after it rises, so there is no second wake")
    cut = int(np.searchsorted(t, falls[0]))
    first = {name: column[:cut] for name, column in data.items()}
    second = {name: column[cut:] for name, column in data.items()}
    return first, second


def spread(t, y, edges, count=SPREAD_PERIODS):
    """Largest distance of the last count period averages from the last one."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < count + 1:
        raise wake.MissingEvent(f"{max(edges.size - 1, 0)} full RCK periods, {count} are needed")
    averages = measure.period_averages(t, y, edges[-count - 1:])
    return float(np.max(np.abs(averages - averages[-1])))


def with_rate(name, rate):
    """vref_mv with rate 1mhz is vref_1mhz_mv."""
    quantity, unit = name.rsplit("_", 1)
    return f"{quantity}_{rate}_{unit}"


def figures(data):
    """The wake figures of both wakes, named by rate, then their VREF difference."""
    result = []
    vref = {}
    for rate, part in zip(RATES, split(data)):
        try:
            named = dict(wake.figures(part))
            edges = measure.rising_edges(part["time"], part["v(rck)"], part["v(rck)"].max() / 2)
            named["vref_spread_mv"] = 1e3 * spread(part["time"], part["v(vref)"], edges)
        except ValueError as error:
            raise ValueError(f"{rate} wake: {error}") from None
        vref[rate] = named["vref_mv"]
        result += [(with_rate(name, rate), value) for name, value in named.items()]
    result.append(("dvref_mv", vref[RATES[1]] - vref[RATES[0]]))
    return result


def main(argv=None):
    return wake.report(argv, "artful.clock_rate",
                       "Print the figures of a wake at 1 MHz and one at 0.5 MHz.",
                       "wrdata file holding both wakes, with the wake bench's columns", figures)


if __name__ == "__main__":
    sys.exit(main())

"""Figures of the wake bench from its wrdata file."""

import argparse
import sys

from artful import measure, waves

COLUMNS = ["time", "v(rck)", "v(en)", "v(clk)", "v(search)", "v(ready)",
           "v(vref)", "i(vb)", "i(vo)", "i(vdd)", "i(vpd)", "v(la)", "v(xdut.xcore.vb)"]
SETTLE_TOLERANCE = 0.005
# The last two period averages of VREF must agree this closely, in %, before any figure of the
# calibrated steady state is printed.
SETTLED_DRIFT_PCT = 0.05
STROBE_WINDOW = 400e-9
RAW_STROBE_DELAY = 1e-6


class MissingEvent(ValueError):
    pass


class Unsettled(ValueError):
    """VREF still moves at the end of the run. partial holds the figures that do not
    depend on the calibrated steady state."""

    def __init__(self, message, partial):
        super().__init__(message)
        self.partial = partial


def _first(edges, after, event):
    later = edges[edges >= after]
    if later.size == 0:
        raise MissingEvent(event)
    return float(later[0])


def figures(data):
    """Return the bench figures in print order as (name, value) pairs."""
    t = data["time"]
    vref = data["v(vref)"]
    branch_b = data["i(vb)"]
    branch_o = data["i(vo)"]

    # Logic edges
    vdd = float(data["v(rck)"].max())
    if not vdd > 0:
        raise MissingEvent("RCK never goes high")
    threshold = vdd / 2
    rck = measure.rising_edges(t, data["v(rck)"], threshold)
    clk = measure.rising_edges(t, data["v(clk)"], threshold)
    enable = _first(measure.rising_edges(t, data["v(en)"], threshold), t[0], "EN never rises")
    periods = rck[rck >= enable]
    if periods.size < 4:
        raise MissingEvent(f"fewer than 3 RCK periods after EN rises ({max(periods.size - 1, 0)})")
    last = (periods[-2], periods[-1])
    vref_before, vref_avg = measure.period_averages(t, vref, periods[-3:])
    if not vref_before > 0:
        raise MissingEvent(f"VREF averages {1e3 * vref_before:g} mV in the last period but one")
    drift = 100 * (vref_avg / vref_before - 1)
    search = _first(measure.rising_edges(t, data["v(search)"], threshold), enable,
                    "SEARCH never rises after EN")
    search_end = _first(measure.falling_edges(t, data["v(search)"], threshold), search,
                        "SEARCH never falls after it rises")
    ready = _first(measure.rising_edges(t, data["v(ready)"], threshold), enable,
                   "READY never rises after EN")

    # Strobes of the search
    raw_strobe = _first(clk, search + RAW_STROBE_DELAY,
                        "no CLK rise 1 us or more after SEARCH rises")
    raw_error = measure.mirror_error_pct(t, branch_o, branch_b,
                                         raw_strobe - STROBE_WINDOW, raw_strobe)
    strobes = clk[(clk > search) & (clk < search_end)]
    if strobes.size == 0:
        raise MissingEvent("no CLK rise while SEARCH is high")
    strobe_error = measure.mirror_error_pct(t, branch_o, branch_b,
                                            strobes[-1] - STROBE_WINDOW, strobes[-1])
    search_figures = [
        ("raw_err_pct", abs(raw_error)),
        ("raw_err_signed_pct", raw_error),
        ("strobe_err_pct", strobe_error),
        ("ready_us", 1e6 * (ready - enable)),
        ("search_us", 1e6 * (search - enable)),
        ("search_end_us", 1e6 * (search_end - enable)),
        ("vref_drift_pct", drift),
    ]
    if abs(drift) > SETTLED_DRIFT_PCT:
        raise Unsettled(f"VREF moves {drift:+.4f}% between the last two RCK periods "
                        f"(at most {SETTLED_DRIFT_PCT}%), so the run ends before VREF has "
                        f"settled and no figure of the calibrated steady state is printed",
                        search_figures)

    # Calibrated steady state
    ripple = measure.peak_to_peak(t, vref, *last)
    settle = measure.settle_time(t, vref, rck, enable, SETTLE_TOLERANCE)
    error = measure.mirror_error_pct(t, branch_o, branch_b, *last)
    supply = measure.window_average(t, data["i(vdd)"], *last)
    startup = measure.charge(t, data["i(vpd)"], *last)

    # Amplifier input while C_hold tracks VO, from the last strobe to the end of the period
    last_strobe = clk[(clk > last[0]) & (clk < last[1])]
    if last_strobe.size == 0:
        raise MissingEvent("no CLK rise in the last full RCK period")
    hold_offset = measure.window_average(t, data["v(la)"] - data["v(xdut.xcore.vb)"],
                                         float(last_strobe[0]), last[1])

    # VREF when READY rises
    before_ready = rck[rck < ready]
    if before_ready.size < 2:
        raise MissingEvent("no full RCK period before READY rises")
    ready_avg = measure.window_average(t, vref, before_ready[-2], before_ready[-1])
    ready_error = 100 * (ready_avg / vref_avg - 1)

    return [
        ("vref_mv", 1e3 * vref_avg),
        ("ripple_mv", 1e3 * ripple),
        ("settle_us", 1e6 * settle),
        ("err_pct", abs(error)),
        ("err_signed_pct", error),
        ("ready_err_pct", ready_error),
        ("ready_abs_err_pct", abs(ready_error)),
        ("idd_ua", 1e6 * abs(supply)),
        ("startup_fc", 1e15 * abs(startup)),
        ("eval_offset_mv", 1e3 * hold_offset),
        *search_figures,
    ]


def report(argv, module, description, file_help, compute):
    """Command line of a post step: read one wrdata file with the wake bench's columns and
    print the figures that compute returns, or the reason there are none. A run that ends
    before VREF settles is no failure of the run: it prints what it can stand behind, and the
    reason for the rest on stderr."""
    parser = argparse.ArgumentParser(prog=f"python3 -m {module}", description=description)
    parser.add_argument("file", help=file_help)
    args = parser.parse_args(argv)
    try:
        result = compute(waves.read(args.file, COLUMNS))
    except Unsettled as unsettled:
        result = unsettled.partial
        print(f"{module}: {args.file}: {unsettled}", file=sys.stderr)
    except ValueError as error:
        print(f"{module}: {args.file}: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value:.6f}")
    return 0


def main(argv=None):
    return report(argv, "artful.wake", "Print the wake bench figures.",
                  "wrdata file of the wake bench", figures)


if __name__ == "__main__":
    sys.exit(main())

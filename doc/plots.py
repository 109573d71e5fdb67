#!/usr/bin/env python3
"""Datasheet curves from a sign-off run: the wake at tt and VREF against temperature."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from artful import waves  # noqa: E402

WAKE_COLUMNS = ["time", "v(en)", "v(search)", "v(ready)", "v(vref)"]
TC_PATTERN = re.compile(r"^vref_(m?)(\d+)_mv = (\S+)$", re.MULTILINE)


def wake_plot(path, out):
    data = waves.read(path, WAKE_COLUMNS)
    t = 1e6 * data["time"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(t, 1e3 * data["v(vref)"], lw=0.8)
    top.set_ylabel("VREF (mV)")
    top.set_ylim(0, 1200)
    top.grid(alpha=0.3)
    for name, offset in (("v(en)", 2.4), ("v(search)", 1.2), ("v(ready)", 0.0)):
        level = data[name] / data[name].max()
        bottom.plot(t, level + offset, lw=0.8)
        bottom.text(t[-1] + 0.3, offset + 0.3, name[2:-1].upper(), fontsize=8)
    bottom.set_yticks([])
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def tc_plot(logs, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for corner, path in logs:
        points = sorted((-int(number) if sign else int(number), float(value))
                        for sign, number, value in TC_PATTERN.findall(Path(path).read_text()))
        if len(points) < 2:
            raise ValueError(f"{path}: fewer than two temperatures")
        temperature, vref = np.array(points).T
        axis.plot(temperature, vref, "o-", ms=3, lw=0.8, label=corner)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VREF (mV)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wake", required=True, help="wake.dat of the run at tt")
    parser.add_argument("--tc", nargs="+", required=True, metavar="CORNER=LOG",
                        help="output of the tc bench at a corner")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent / "img"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    wake_plot(args.wake, out / "wake_tt.png")
    tc_plot([item.split("=", 1) for item in args.tc], out / "tc.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())

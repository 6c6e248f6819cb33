#!/usr/bin/env python3
"""Draws the datasheet plots from the logs of a signoff run (default build/signoff/pll)."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

# the vco bench names its points by frequency: top is the fast end of the band, at 0.20 vdd
POSITIONS = {"top": 0.20, "mid": 0.325, "bottom": 0.45}
CORNERS = ("tt", "slow", "fast")


def printed(log):
    values = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", log.read_text(errors="replace"), flags=re.M):
        try:
            values[name] = float(value)
        except ValueError:
            pass
    return values


def tuning(run, out, logs):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(10, 3.4), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        log = logs.get(corner, run / "spec" / "vco" / corner / "run.log")
        if not log.is_file():
            sys.exit(f"plots: no oscillator log at {log}")
        values = printed(log)
        for band in range(8):
            points = [(share, values.get(f"f_b{band}_{name}_mhz")) for name, share in POSITIONS.items()]
            points = [(share, f) for share, f in points if f is not None]
            if len(points) < 2:
                sys.exit(f"plots: band {band} has no tuning points in {log}")
            share, frequency = zip(*points)
            axis.plot(share, frequency, marker="o", markersize=3, label=f"band {band}")
        axis.axhspan(600, 800, color="0.9", zorder=0)
        axis.set_title(corner)
        axis.set_xlabel("vctrl / vdd")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("frequency (MHz)")
    axes[-1].legend(fontsize=6, loc="upper right")
    figure.suptitle("Oscillator tuning, schematic (vco bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "tuning.png", dpi=110)


def lock(run, out, corner, trace_file=None):
    trace_file = trace_file or run / "spec" / "loop" / corner / "lock_trace.txt"
    if not trace_file.is_file():
        sys.exit(f"plots: no lock trace at {trace_file}")
    trace = np.loadtxt(trace_file)
    t_us = (trace[:, 0] - trace[0, 0]) * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    upper.plot(t_us, trace[:, 2], linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.grid(True, linewidth=0.3)
    lower.plot(t_us, trace[:, 1] * 1e12, marker=".", markersize=2, linewidth=0.6)
    lower.axhline(100, color="0.5", linewidth=0.5)
    lower.axhline(-100, color="0.5", linewidth=0.5)
    lower.set_ylabel("phase error (ps)")
    lower.set_xlabel("time from the first reference edge (us)")
    lower.set_ylim(-2500, 2500)
    lower.grid(True, linewidth=0.3)
    figure.suptitle(f"Lock transient at {corner}, transistors (loop bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / f"lock_{corner}.png", dpi=110)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/pll")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--vco-log", action="append", default=[], metavar="CORNER=LOG",
                        help="oscillator bench log of one corner from another run")
    parser.add_argument("--lock-trace", help="lock trace of the tt loop run from another run")
    args = parser.parse_args()
    run, out = Path(args.run), Path(args.out)
    logs = dict((corner, Path(path)) for corner, path in (item.split("=", 1) for item in args.vco_log))
    out.mkdir(parents=True, exist_ok=True)
    tuning(run, out, logs)
    lock(run, out, "tt", Path(args.lock_trace) if args.lock_trace else None)


if __name__ == "__main__":
    main()

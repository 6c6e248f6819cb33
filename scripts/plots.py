#!/usr/bin/env python3
"""Draws the datasheet plots: the lock transient from the loop model, the tuning curves from a signoff run,
and the drawn prescaler core from its GDS."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

# the vco bench names its points by frequency: top is the fast end of the band, at 0.20 vdd
POSITIONS = {"top": 0.20, "mid": 0.325, "bottom": 0.45}
CORNERS = ("tt", "slow", "fast")
ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "pll_model"
TRACE_COLUMNS = ["time_us", "vctrl_v", "ring_mhz", "band", "code", "tap", "pump", "locked"]
TAPS = ("off", "low", "mid", "high")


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


class TraceError(ValueError):
    pass


def read_trace(text):
    """Rows of a pll_model trace as arrays by column, and the time of the enable write (us)."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != TRACE_COLUMNS:
        raise TraceError("trace does not start with its column names")
    if lines[-1] != ["end"]:
        raise TraceError("trace has no end line, so it is truncated")
    if len(lines) < 4 or len(lines[-2]) != 2 or lines[-2][0] != "enable_written_us":
        raise TraceError("trace has no enable_written_us line before its end")
    rows = lines[1:-2]
    for number, fields in enumerate(rows, 2):
        if len(fields) != len(TRACE_COLUMNS) or fields[5] not in TAPS:
            raise TraceError(f"trace line {number} is garbled: {' '.join(fields)}")
    try:
        columns = {name: np.array([float(fields[k]) for fields in rows])
                   for k, name in enumerate(TRACE_COLUMNS) if name != "tap"}
        enable = float(lines[-2][1])
    except ValueError as error:
        raise TraceError(f"trace holds a value that is not a number ({error})") from error
    columns["tap"] = np.array([fields[5] for fields in rows])
    if not all(np.all(np.isfinite(values)) for name, values in columns.items() if name != "tap"):
        raise TraceError("trace holds NaN or infinity")
    if np.any(np.diff(columns["time_us"]) <= 0):
        raise TraceError("trace times are not increasing")
    return columns, enable


def lock_steps(trace, enable):
    """Start and end (us) of the band search, both trims, the close and the run."""
    time, tap, pump = trace["time_us"], trace["tap"], trace["pump"] > 0
    if not (np.any(tap == "low") and np.any(tap == "high") and np.any(pump)):
        raise TraceError("the cold start never reached both trims and the run")
    low = time[np.argmax(tap == "low")]
    high = time[np.argmax(tap == "high")]
    closed = time[np.argmax((time > high) & (tap != "high"))]
    run = time[np.argmax(pump)]
    if not enable < low < high < closed <= run:
        raise TraceError("the steps of the cold start are out of order")
    return [("band search", enable, low), ("trim low", low, high), ("trim high", high, closed),
            ("close", closed, run), ("run", run, time[-1])]


def lock(parameters, out, ratio):
    if not MODEL.is_file():
        sys.exit(f"plots: no loop model at {MODEL} (make model)")
    result = subprocess.run([str(MODEL), "trace", str(parameters), "--ratio", str(ratio)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"plots: pll_model trace failed: {result.stderr.strip()}")
    try:
        trace, enable = read_trace(result.stdout)
        steps = lock_steps(trace, enable)
    except TraceError as error:
        sys.exit(f"plots: {parameters}: {error}")
    locked = trace["locked"] > 0
    if locked[0] or not locked[-1]:
        sys.exit(f"plots: the cold start at {parameters} did not lock, or was locked from the start")
    lock_at = trace["time_us"][np.flatnonzero(~locked)[-1] + 1]

    corner, (low, high) = corner_and_lock_range(parameters)
    shown = parameters.resolve()
    shown = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else shown
    time = trace["time_us"] - enable
    ring = np.where(trace["ring_mhz"] > 0, trace["ring_mhz"], np.nan)

    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True,
                                                  gridspec_kw={"height_ratios": [3, 3, 2]})
    upper.plot(time, ring, linewidth=0.8)
    upper.axhline(ratio * 50, color="0.4", linewidth=0.5, linestyle="--")
    upper.text(time[0], ratio * 50, " N x 50 MHz", va="bottom", fontsize=6)
    upper.set_ylabel("ring (MHz)")
    middle.plot(time, trace["vctrl_v"], linewidth=0.8)
    for level in (low, high):
        middle.axhline(level, color="0.4", linewidth=0.5, linestyle="--")
    middle.text(time[0], high, " lock range", va="bottom", fontsize=6)
    middle.set_ylabel("vctrl (V)")
    lower.step(time, trace["band"], where="post", linewidth=0.8, label="band")
    lower.step(time, trace["code"], where="post", linewidth=0.8, label="code")
    lower.step(time, trace["locked"], where="post", linewidth=0.8, label="locked")
    lower.set_ylim(-0.5, 7.5)
    lower.set_ylabel("setting")
    lower.set_xlabel("time from the enable write (us)")
    lower.legend(fontsize=6, loc="upper left", ncol=3)

    for number, (name, begin, finish) in enumerate(steps):
        for axis in (upper, middle, lower):
            axis.axvspan(begin - enable, finish - enable, color=("0.93", "1.0")[number % 2], zorder=0)
        upper.text(0.5 * (begin + finish) - enable, 1.02, name, transform=upper.get_xaxis_transform(),
                   ha="center", fontsize=6)
    for axis in (upper, middle, lower):
        axis.axvline(lock_at - enable, color="0.3", linewidth=0.6, linestyle=":")
        axis.grid(True, linewidth=0.3)
    lower.text(lock_at - enable, 3, f" lock flag at {lock_at - enable:.2f} us", fontsize=6)

    figure.suptitle(f"Cold start at {corner}, N = {ratio}, loop model with the Verilated logic\n"
                    f"(parameters {shown})", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "lock.png", dpi=100)


def layout(gds, out):
    # klayout.lay is imported here, so the other plots need only matplotlib
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props("/".join([os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"]))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out / "prescaler45_layout.png"), 1400, 500)


def corner_and_lock_range(path):
    settings = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and not fields[0].startswith("#"):
            settings.setdefault(fields[0], fields[1:])
    corner, lock_range = settings.get("corner", []), settings.get("lock_range_v", [])
    try:
        if len(corner) == 1 and len(lock_range) == 2:
            return corner[0], [float(value) for value in lock_range]
    except ValueError:
        pass
    sys.exit(f"plots: {path} has no readable corner and lock range")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", choices=("lock", "tuning", "layout"), default=["lock", "tuning"])
    parser.add_argument("--run", default="build/signoff/pll")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--vco-log", action="append", default=[], metavar="CORNER=LOG",
                        help="oscillator bench log of one corner from another run")
    parser.add_argument("--parameters", default="tests/cases/loop_parameters_tt.txt",
                        help="parameters file of the lock transient's cold start")
    parser.add_argument("--ratio", type=int, default=16)
    parser.add_argument("--gds", default="build/gds/prescaler45.gds")
    args = parser.parse_args()
    run, out = Path(args.run), Path(args.out)
    logs = dict((corner, Path(path)) for corner, path in (item.split("=", 1) for item in args.vco_log))
    out.mkdir(parents=True, exist_ok=True)
    if "lock" in args.plots:
        lock(Path(args.parameters), out, args.ratio)
    if "tuning" in args.plots:
        tuning(run, out, logs)
    if "layout" in args.plots:
        layout(Path(args.gds), out)


if __name__ == "__main__":
    main()

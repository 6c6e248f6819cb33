#!/usr/bin/env python3
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import measure
from measure import MeasureError

PHASES = [f"v(phase{k})" for k in range(8)]
SETTINGS = ("target_mhz", "record_from_ns", "record_stop_ns", "threshold_v")
MIN_CYCLES = 4


def read_settings(log_path):
    try:
        text = pathlib.Path(log_path).read_text()
    except OSError as error:
        raise MeasureError(f"{log_path}: cannot read ({error.strerror})") from error
    found = dict(re.findall(r"^(\w+) = (\S+)\s*$", text, re.M))
    settings = {}
    for name in SETTINGS:
        if name not in found:
            raise MeasureError(f"{log_path}: the deck printed no {name}")
        try:
            settings[name] = float(found[name])
        except ValueError as error:
            raise MeasureError(f"{log_path}: {name} = {found[name]} is not a number") from error
    return settings


def spacing(folder):
    folder = pathlib.Path(folder)
    settings = read_settings(folder / "run.log")
    start = settings["record_from_ns"] * 1e-9
    stop = settings["record_stop_ns"] * 1e-9
    t, waves = measure.read_wrdata(folder / "phases.txt", PHASES, t_stop=stop)

    edges = []
    for name in PHASES:
        found = measure.crossings(t, waves[name], settings["threshold_v"])
        edges.append(found[found >= start])
    worst, spacings = measure.spacing_error_deg(edges, min_cycles=MIN_CYCLES)

    frequency = measure.frequency_hz(edges[0])
    target = settings["target_mhz"] * 1e6
    return {
        "spacings": spacings,
        "spacing_error_deg": worst,
        "frequency_mhz": frequency / 1e6,
        "frequency_error_pct": abs(frequency - target) / target * 100,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = spacing(folder)
    except MeasureError as error:
        print(f"phases: {error}", file=sys.stderr)
        sys.exit(1)
    for k, value in enumerate(result["spacings"]):
        print(f"spacing_{k}_deg = {value:.4f}")
    print(f"spacing_error_deg = {result['spacing_error_deg']:.4f}")
    print(f"frequency_mhz = {result['frequency_mhz']:.3f}")
    print(f"frequency_error_pct = {result['frequency_error_pct']:.4f}")


if __name__ == "__main__":
    main()

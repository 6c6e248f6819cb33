#!/usr/bin/env python3
"""Minutes of simulation by bench, read from the run folders of a signoff run.

Each run is one ngspice thread (or one command), so its wall time from the
command file to the last line of its log stands for its CPU time.
"""

import sys
from collections import defaultdict
from pathlib import Path


def run_minutes(folder):
    log = folder / "run.log"
    starts = [path.stat().st_mtime for path in (folder / "run.log.cmd", folder / "run.sp") if path.exists()]
    if not starts:
        return None
    return max(0.0, log.stat().st_mtime - min(starts)) / 60


def main(top):
    top = Path(top)
    if not top.is_dir():
        print(f"run_times: no folder {top}")
        return 1
    totals = defaultdict(float)
    counts = defaultdict(int)
    for log in sorted(top.rglob("run.log")):
        minutes = run_minutes(log.parent)
        if minutes is None:
            continue
        parts = log.parent.relative_to(top).parts
        group = "/".join(parts[:2]) if parts[0] == "spec" else "/".join(parts[:-1]) or parts[0]
        totals[group] += minutes
        counts[group] += 1
    if not totals:
        print(f"run_times: no runs under {top}")
        return 1
    for group in sorted(totals):
        print(f"{group:40s} {totals[group]:7.1f} min in {counts[group]} runs")
    print(f"{'total':40s} {sum(totals.values()):7.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pll"))

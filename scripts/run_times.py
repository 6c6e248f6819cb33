#!/usr/bin/env python3
"""Minutes of simulation by bench, read from the run folders of a signoff run.

A deck's run is one ngspice thread, so its wall time from the command file to
the last line of its log stands for its CPU time. A command bench runs its decks
one after another unless BLOCKS_PARALLEL is raised, which makes its wall time
less than its CPU time.
"""

import sys
from collections import defaultdict
from pathlib import Path


def run_minutes(log):
    folder = log.parent
    starts = [path.stat().st_mtime for path in (log.with_name(log.name + ".cmd"), folder / "run.sp") if path.exists()]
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
    logs = sorted([*top.rglob("run.log"), *top.rglob("command.log")])
    for log in logs:
        if "run" in log.parent.relative_to(top).parts[2:]:
            continue
        minutes = run_minutes(log)
        if minutes is None:
            continue
        parts = log.parent.relative_to(top).parts
        group = "/".join(parts[:2])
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

#!/usr/bin/env python3
"""Logic bench, run by signoff as the command bench `logic` from the project root."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TESTS = ROOT / "tests" / "logic"
TABLES = ROOT / "tests" / "cases"
CORNERS = ("tt", "slow", "fast")
BENCH = Path("build") / "model" / "logic_bench"
CASE_LINE = re.compile(r"case (\w+): (pass|miss) \(.*\)")


class BenchError(RuntimeError):
    pass


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def sources(rtl):
    files = sorted(Path(rtl).glob("*.sv"))
    if not files:
        raise BenchError(f"no SystemVerilog sources in {rtl}")
    return files


def run(command, log):
    try:
        result = subprocess.run([str(part) for part in command], capture_output=True, text=True,
                                timeout=600)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} ran over 600 s") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def figure(text, name):
    """The one value printed as `name = integer` in a simulator's output."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def icarus(test, top, work, rtl=RTL):
    image = work / f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", image,
         TESTS / test, *sources(rtl)], work / f"{top}.compile.log")
    return run(["vvp", "-n", image], work / f"{top}.log")


def reset_test(work, rtl=RTL):
    output = icarus("reset_test.sv", "reset_test", work, rtl)
    return {"reset_unknowns": figure(output, "reset_unknowns")}


def bench_results(text):
    """Case lines and the failures count of the logic bench; any other line fails."""
    cases = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("failures = "):
            continue
        match = CASE_LINE.fullmatch(line.strip())
        if not match:
            raise BenchError(f"garbled logic bench line '{line}'")
        if match[1] in cases:
            raise BenchError(f"case {match[1]} reported twice")
        cases[match[1]] = match[2]
    failures = figure(text, "failures")
    if not cases:
        raise BenchError("the logic bench reported no case")
    misses = sum(result == "miss" for result in cases.values())
    if failures < misses or (failures > 0) != (misses > 0):
        raise BenchError(f"failures = {failures} does not match {misses} missed cases")
    return cases, failures


def logic_bench(work, tables=TABLES):
    paths = [Path(tables) / f"loop_parameters_{corner}.txt" for corner in CORNERS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise BenchError(f"missing oscillator and pump tables {', '.join(missing)} (make tables)")
    # make rebuilds the bench after any change to the logic or the model, and is quick otherwise
    run(["make", "-s", "-C", ROOT, "logic-bench"], work / "logic_bench.build.log")
    output = run([ROOT / BENCH, *paths], work / "logic_bench.log")
    failures = bench_results(output)[1]
    for line in output.splitlines():
        if line.startswith("case "):
            print(line, file=sys.stderr)
    return {"failures": failures}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default=TABLES, help="folder of loop_parameters_CORNER.txt")
    arguments = parser.parse_args()
    work = work_folder()
    figures = {}
    errors = []
    for step in (lambda: reset_test(work), lambda: logic_bench(work, arguments.tables)):
        try:
            figures.update(step())
        except BenchError as error:
            errors.append(str(error))
    for name, value in figures.items():
        print(f"{name} = {value}")
    for error in errors:
        print(f"logic: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())

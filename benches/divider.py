#!/usr/bin/env python3
import os
import re
import subprocess
import sys

# The ratio and runaway fixtures are separate decks. One netlist with both makes the ratio runs
# about five times longer, and selecting one with .if fails because the kit's resistor and
# capacitor models then refer to parameters that are defined after them.
DECKS = [
    ("benches/divider.sp", ["ratio_errors"]),
    ("benches/divider_runaway.sp", ["runaway_errors", "runaway_ring_mhz"]),
]


def assemble(deck, header, netlist, root):
    title, body = open(deck).read().split("\n", 1)
    body = re.sub(r"^\.include (\S+)", lambda m: ".include " + os.path.join(root, m.group(1)), body, flags=re.M)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]
    root = os.getcwd()
    failed = False
    for deck, figures in DECKS:
        name = os.path.splitext(os.path.basename(deck))[0]
        path = os.path.join(folder, name + ".sp")
        with open(path, "w") as f:
            f.write(assemble(deck, header, netlist, root))
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
        with open(os.path.join(folder, name + ".log"), "w") as f:
            f.write(result.stdout + result.stderr)
        values = dict(re.findall(r"^(\w+) = (\S+)\s*$", result.stdout, re.M))
        for figure in figures:
            if result.returncode != 0 or figure not in values:
                print(f"{deck}: no {figure} (ngspice exit {result.returncode}, see {name}.log)", file=sys.stderr)
                failed = True
            else:
                print(f"{figure} = {values[figure]}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()

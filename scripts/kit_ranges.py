#!/usr/bin/env python3
"""Devices outside the kit's drawn ranges in SPICE netlists."""

import re
import sys
from pathlib import Path

MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_SIDE_UM = (2.0, 30.0)
PARAMETRIC_RESISTOR = "sky130_fd_pr__res_high_po"
DRAWN_RESISTORS = {PARAMETRIC_RESISTOR + suffix for suffix in ("_0p35", "_0p69", "_1p41", "_2p85", "_5p73")}


class NetlistError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if line.lstrip().startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append((len(lines), line.strip()))
    return [line for _, line in lines]


def side_um(value, where):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(u)?", value, re.I)
    if not match:
        raise NetlistError(f"{where}: side '{value}' is not a plain number")
    number = float(match.group(1))
    return number if match.group(2) or number > 1e-3 else number * 1e6


def violations(text, name="netlist"):
    found = []
    for line in logical_lines(text):
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        models = [word for word in words if word.startswith("sky130_fd_pr__")]
        if not models:
            continue
        model = models[0]
        where = f"{name}: {words[0]}"
        if model == PARAMETRIC_RESISTOR:
            found.append(f"{where}: width-parametric {model} matches no drawn device")
        elif model.startswith(PARAMETRIC_RESISTOR) and model not in DRAWN_RESISTORS:
            found.append(f"{where}: {model} is not a drawn width")
        elif model == MIM:
            sizes = dict(re.findall(r"\b([wl])\s*=\s*(\S+)", line, re.I))
            for key in ("w", "l"):
                if key not in sizes:
                    raise NetlistError(f"{where}: MIM without {key}=")
                side = side_um(sizes[key], where)
                if not MIM_SIDE_UM[0] <= side <= MIM_SIDE_UM[1]:
                    found.append(f"{where}: MIM {key}={sizes[key]} outside {MIM_SIDE_UM[0]:g} to {MIM_SIDE_UM[1]:g} um")
            if re.search(r"\bm\s*=", line, re.I):
                found.append(f"{where}: m= on a MIM, repeat the instance")
    return found


def main(paths):
    found = []
    for path in paths:
        found += violations(Path(path).read_text(), str(path))
    for line in found:
        print(line)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or sorted(Path("circuits").glob("*.spice"))))

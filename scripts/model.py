#!/usr/bin/env python3
"""Model bench: block benches at the corner, the noise decks, then the loop model's figures."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL = Path("build") / "model" / "pll_model"
REQUIRED = ["bandwidth_min_mhz", "bandwidth_max_mhz", "phase_margin_deg", "lock_time_us", "jitter_ps",
            "lock_vctrl_margin_v", "runaway_recovered", "drift_bandwidth_min_mhz", "drift_bandwidth_max_mhz",
            "drift_phase_margin_deg", "drift_vctrl_margin_v"]


class ModelError(RuntimeError):
    pass


def binary():
    # signoff runs in a copy of the project, so the binary is built there when it is missing
    if not MODEL.is_file():
        result = subprocess.run(["make", "model"], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0 or not MODEL.is_file():
            raise ModelError(f"make model failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return ROOT / MODEL


def read_output(text, what):
    """name value lines ending in 'end'; anything else fails."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != ["end"]:
        raise ModelError(f"{what}: output does not end with 'end', it is truncated")
    values = {}
    for fields in lines[:-1]:
        if len(fields) != 2:
            raise ModelError(f"{what}: garbled line '{' '.join(fields)}'")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise ModelError(f"{what}: '{fields[1]}' is not a number")
    return values


def run_model(arguments, what):
    result = subprocess.run([str(binary())] + [str(a) for a in arguments], capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise ModelError(f"{what}: pll_model exit {result.returncode}")
    return read_output(result.stdout, what)


def parameter_figures(path):
    """A few measured block values, printed beside the figures they feed."""
    text = Path(path).read_text()
    picks = {"filter_r_ohm": ("filter_r_kohm", 1e-3), "filter_c1_f": ("filter_c1_pf", 1e12),
             "filter_c2_f": ("filter_c2_pf", 1e12), "pfd_reset_s": ("pfd_reset_ps", 1e12),
             "divider_delay_s": ("divider_delay_ps", 1e12)}
    figures = {}
    for key, (name, scale) in picks.items():
        found = re.findall(rf"^{key} (\S+)$", text, flags=re.M)
        if len(found) != 1:
            raise ModelError(f"{path}: {key} given {len(found)} times")
        figures[name] = float(found[0]) * scale
    return figures


def main():
    setup = blocks.corner()
    work = setup["dir"]
    started = os.times()
    wall = time.time()

    parameters = blocks.write_parameters(setup, work / "blocks")
    blocks_cpu = os.times().children_user - started.children_user

    # noise at the band, code and lock point that the logic picks for N = 16
    chosen = run_model(["calibrate", parameters, "--ratio", "16"], "calibrate")
    blocks.set_operating_point(parameters, int(chosen["band"]), chosen["lock_vctrl_v"], int(chosen["code"]),
                               chosen["frequency_hz"])
    noise_file = noise.measure(setup, work / "noise", parameters)
    noise_cpu = os.times().children_user - started.children_user - blocks_cpu

    spectrum = work / "phase_noise.txt"
    figures = run_model(["figures", parameters, noise_file, "--spectrum", spectrum], "figures")
    missing = [name for name in REQUIRED if name not in figures]
    if missing:
        raise ModelError("figures missing: " + ", ".join(missing))

    figures.update(parameter_figures(parameters))
    figures["blocks_cpu_s"] = blocks_cpu
    figures["noise_cpu_s"] = noise_cpu
    figures["model_bench_cpu_s"] = os.times().children_user - started.children_user
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"note: model bench took {time.time() - wall:.0f} s of wall time", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (ModelError, blocks.BlockError, noise.NoiseError, measure.MeasureError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

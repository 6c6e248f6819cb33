#!/usr/bin/env python3
"""Output phase noise by source, from the spectrum file that the model bench leaves in its run folder."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def read_spectrum(path):
    lines = Path(path).read_text().splitlines()
    if not lines or lines[-1].strip() != "end":
        raise ValueError(f"{path}: no 'end' line, the file is truncated")
    header = [line for line in lines if line.startswith("# offset_hz")]
    if len(header) != 1:
        raise ValueError(f"{path}: no column header")
    names = header[0].split()[2:]
    rows = [line.split() for line in lines[:-1] if line.strip() and not line.startswith("#")]
    data = np.array(rows, dtype=float)
    if data.ndim != 2 or data.shape[1] != len(names) + 1:
        raise ValueError(f"{path}: rows do not match the header")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}, lines[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spectrum", help="phase_noise.txt of the model bench at the worst corner")
    parser.add_argument("--title", required=True, help="the run, for example 'model bench at slow'")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "phase_noise.png"))
    args = parser.parse_args()
    offsets, sources, _ = read_spectrum(args.spectrum)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    total = np.zeros_like(offsets)
    for name, density in sources.items():
        total += density
        axes.semilogx(offsets, 10 * np.log10(np.maximum(density / 2, 1e-30)), label=name)
    axes.semilogx(offsets, 10 * np.log10(total / 2), "k", linewidth=2, label="total")
    axes.axvspan(10e3, 25e6, color="0.9", zorder=0)
    axes.set_ylim(-180, -60)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"output phase noise by source, {args.title} (model estimate)", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(args.out)
    print(args.out)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"phase noise plot failed: {error}", file=sys.stderr)
        sys.exit(1)

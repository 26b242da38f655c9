"""Plots the noise budget's phase noise from its phase_noise.csv: the free-running DCO and the loop's output by source.

usage: python3 doc/plots/phase_noise.py OUT.png PHASE_NOISE_CSV
"""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

TARGET_DBC = -90.0


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    with open(argv[2], newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        print(f"{argv[2]} holds no rows", file=sys.stderr)
        return 1
    columns = {name: np.array([float(row[name]) for row in rows]) for name in rows[0]}
    offsets = columns.pop("offset_hz")

    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=100)
    axes.semilogx(offsets, columns.pop("dco_free_dbc"), color="0.5", linestyle="--", label="DCO, free-running")
    axes.semilogx(offsets, columns.pop("total_dbc"), color="k", linewidth=2, label="output, total")
    for name, level in columns.items():
        axes.semilogx(offsets, level, linewidth=1, label=name.removesuffix("_dbc").replace("_", " "))
    axes.plot([1e6], [TARGET_DBC], marker="x", color="r", linestyle="none", label="DCO plan, -90 at 1 MHz")
    axes.set_xlabel("offset from 995 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz), estimate")
    axes.set_ylim(-170, -20)
    axes.grid(True, which="both", color="0.9")
    axes.legend(loc="upper right", fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

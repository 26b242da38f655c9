"""Plots the DCO's band table at several corners from the DCO bench's dco_table.csv files.

usage: python3 doc/plots/dco_tuning.py OUT.png CORNER=CSV [CORNER=CSV ...]
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    figure, axes = plt.subplots(figsize=(7, 4), dpi=100)
    for index, pair in enumerate(argv[2:]):
        corner, path = pair.split("=", 1)
        data = np.loadtxt(path, delimiter=",", skiprows=1)
        if data.ndim != 2 or data.shape[1] != 4:
            print(f"{path}: expected band and three fine columns", file=sys.stderr)
            return 1
        colour = f"C{index}"
        axes.fill_between(data[:, 0], data[:, 1], data[:, 3], color=colour, alpha=0.25, linewidth=0)
        axes.plot(data[:, 0], data[:, 2], color=colour, linewidth=1, label=corner)
    for limit, label in ((800, "0.8 and 1.0 GHz"), (1000, None)):
        axes.axhline(limit, color="0.3", linestyle="--", linewidth=1, label=label)
    for limit, label in ((760, "5% to spare"), (1050, None)):
        axes.axhline(limit, color="0.6", linestyle=":", linewidth=1, label=label)
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (MHz), fine 0 to 255, line at 128")
    axes.grid(True, color="0.9")
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

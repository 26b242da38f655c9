"""Plots the settling run's edge error per reference cycle from the loop bench's settling_errors.csv files.

usage: python3 doc/plots/lock_transient.py OUT.png CORNER=CSV [CORNER=CSV ...]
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
    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    for pair in argv[2:]:
        corner, path = pair.split("=", 1)
        data = np.loadtxt(path, delimiter=",", skiprows=1)
        errors = np.where(np.isfinite(data[:, 2]), data[:, 2], np.nan) * 1e12
        axes.plot(data[:, 0], errors, label=corner, linewidth=1)
    axes.axhspan(-100, 100, color="0.9", label="lock window")
    axes.axvline(60, color="0.5", linestyle=":", linewidth=1)
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("edge error at the BBPD (ps)")
    axes.set_ylim(-400, 400)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Plots a cold start of the model from reset: band, fine code, edge error and lock, from the model's run CSV files.

usage: python3 doc/plots/lock_from_reset.py OUT.png CORNER=CSV [CORNER=CSV ...]
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

COLUMNS = ["cycle", "edge_error_ps", "early", "dtc_code", "modulus", "band", "fine", "lock"]
REFERENCE_PERIOD_US = 0.01
LOCK_LIMIT_US = 10.0
SHOWN_US = 15.0


def read_run(path):
    """(time in us, edge error in ps, band, fine code, lock) from a model run's CSV file."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0].split(",") != COLUMNS:
        raise ValueError(f"{path}: expected the columns {','.join(COLUMNS)}")
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two cycles")
    data = np.genfromtxt(path, delimiter=",", skip_header=1, missing_values="nan", ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(COLUMNS):
        raise ValueError(f"{path}: no rows of {len(COLUMNS)} columns")
    cycle = data[:, 0]
    if np.any(np.diff(cycle) != 1) or np.any(~np.isfinite(data[:, [0, 5, 6, 7]])):
        raise ValueError(f"{path}: cycles must count up by one, with band, fine code and lock on every row")
    return cycle * REFERENCE_PERIOD_US, data[:, 1], data[:, 5], data[:, 6], data[:, 7]


def first_lock(time, lock):
    locked = np.nonzero(lock > 0)[0]
    return time[locked[0]] if locked.size else None


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    runs = []
    try:
        for pair in argv[2:]:
            corner, equals, path = pair.partition("=")
            if not equals:
                raise ValueError(f"{pair}: give CORNER=CSV")
            runs.append((corner, read_run(path)))
    except (OSError, ValueError) as error:
        print(f"lock_from_reset: {error}", file=sys.stderr)
        return 1

    figure, (band_axes, fine_axes, error_axes) = plt.subplots(3, 1, figsize=(7, 5.2), dpi=100, sharex=True)
    for index, (corner, (time, error, band, fine, lock)) in enumerate(runs):
        colour = f"C{index}"
        locked_at = first_lock(time, lock)
        label = corner if locked_at is None else f"{corner}, lock at {locked_at:.2f} us"
        band_axes.step(time, band, where="post", color=colour, linewidth=1, label=label)
        fine_axes.step(time, fine, where="post", color=colour, linewidth=0.8)
        error_axes.plot(time, error, color=colour, linewidth=0.6)
        for axes in (band_axes, fine_axes, error_axes):
            if locked_at is not None:
                axes.axvline(locked_at, color=colour, linestyle=":", linewidth=1)

    for axes in (band_axes, fine_axes, error_axes):
        axes.axvline(LOCK_LIMIT_US, color="0.3", linestyle="--", linewidth=1)
        axes.grid(True, color="0.9")
    band_axes.set_ylabel("band")
    band_axes.legend(loc="lower right", fontsize=8)
    fine_axes.set_ylabel("fine code")
    error_axes.set_ylabel("edge error (ps)")
    error_axes.set_ylim(-400, 400)
    error_axes.set_xlim(0, SHOWN_US)
    error_axes.set_xlabel("time from reset release (us); dashed: the 10 us limit")
    figure.tight_layout()
    figure.savefig(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Detector benches: bang-bang decisions, PFD arbiter and the DTC-plus-BBPD phase sweep."""

from pathlib import Path

import numpy as np

from bench.buffers import link_stdcells
from bench.session import child_cpu_seconds
from bench.measure import MeasureError, crossings, mean_power, read_wrdata

PERIOD = 10e-9
EDGE = 100e-12
LOGIC_DELAY = PERIOD / 2
BBPD_OFFSETS_PS = [4500, 2000, 1000, 500, 200, 100, 50, 30, 20, 15, 10, 7, 5, 3, 2, 1]
PFD_OFFSETS_PS = [4500, 2000, 1000, 500, 200, 100, 50, 20, 10]
FB_WIDTH = 300e-12


def decisions(time, clock, data, decision, level, sample=LOGIC_DELAY, span=LOGIC_DELAY, missing=None):
    """Offset of each data rise from its clock rise, and the decision read sample seconds after that clock rise.

    A data rise belongs to the clock rise within span of it. Clock rises without one fail, unless a list is given
    as missing: then their offset is NaN and their index is added to it. A decision that is not at a logic level
    when read fails.
    """
    rises = crossings(time, clock, level, "rise")
    data_rises = crossings(time, data, level, "rise")
    rises = rises[rises + sample <= time[-1]]
    if len(rises) == 0:
        raise MeasureError("no clock edge to judge")
    offsets, picks = [], []
    for edge in rises:
        near = data_rises[np.abs(data_rises - edge) < span]
        if len(near) != 1 and (missing is None or len(near) > 1):
            raise MeasureError(f"{len(near)} data edges within {span:g} s of the clock edge at {edge:g} s")
        value = np.interp(edge + sample, time, decision)
        if abs(value - level) < 0.3 * level:
            raise MeasureError(f"decision {value:.3g} V at {edge + sample:g} s is not a logic level")
        if len(near) == 0:
            missing.append(len(offsets))
        offsets.append(near[0] - edge if len(near) else np.nan)
        picks.append(int(value > level))
    return np.array(offsets), np.array(picks)


def wrong_decisions(offsets, picks):
    """Decisions whose sign disagrees with the offset: early (1) is right when data rose before the clock."""
    offsets, picks = np.asarray(offsets, float), np.asarray(picks)
    if offsets.size == 0 or offsets.size != picks.size:
        raise MeasureError("need one decision for each offset")
    if np.any(offsets == 0) or not np.all(np.isin(picks, (0, 1))):
        raise MeasureError("an offset of zero or a decision other than 0 or 1 can't be judged")
    return int(np.count_nonzero(picks != (offsets < 0)))


def window(offsets, picks):
    """Smallest offset above which every decision is right, taken as the worse of the lead and lag sides."""
    offsets, picks = np.asarray(offsets, float), np.asarray(picks)
    wrong_decisions(offsets, picks)
    sides = []
    for side in (offsets < 0, offsets > 0):
        sizes, right = np.abs(offsets[side]), picks[side] == (offsets[side] < 0)
        if sizes.size == 0:
            raise MeasureError("the sweep must cover leads and lags")
        order = np.argsort(sizes)[::-1]
        trusted = None
        for index in order:
            if not right[index]:
                break
            trusted = sizes[index]
        if trusted is None:
            raise MeasureError("the largest offset on one side was decided wrong")
        sides.append(trusted)
    return float(max(sides))


def threshold(offsets, picks):
    """Offset at which the decision flips: midway between the latest rise read as early and the earliest read as late."""
    offsets, picks = np.asarray(offsets, float), np.asarray(picks)
    wrong_decisions(offsets, picks)
    if np.all(picks == 1) or np.all(picks == 0):
        raise MeasureError("the decision never flips over the sweep")
    return float((offsets[picks == 1].max() + offsets[picks == 0].min()) / 2)


def sweep_source(offsets, level, width=None, period=PERIOD, edge=EDGE, first=PERIOD):
    """A PWL source that rises offset after each clock edge and falls after width, or else at the logic edge."""
    points = [(0.0, 0.0)]
    for index, offset in enumerate(offsets):
        clock = first + index * period
        rise = clock + offset
        fall = clock + LOGIC_DELAY if width is None else rise + width
        points += [(rise, 0.0), (rise + edge, level), (fall, level), (fall + edge, 0.0)]
    text = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    return f"vdsrc dsrc 0 pwl({text})\n"


def bbpd(session):
    name = "bbpd"
    offsets = [sign * size * 1e-12 for size in BBPD_OFFSETS_PS for sign in (-1, 1)]
    link_stdcells(session, name)
    folder = Path(session.folder) / name
    (folder / "d_source.spice").write_text(sweep_source(offsets, session.vdd))
    folder = session.simulate(name, "bbpd", params={"cycles": len(offsets)}, expect=["bbpd.txt"])
    time, clock, data, early, current = read_wrdata(folder / "bbpd.txt", 4)
    level = session.vdd / 2
    measured, picks = decisions(time, clock, data, early, level)
    start = crossings(time, clock, level, "rise")[0]
    return {
        "bbpd_wrong_decisions": wrong_decisions(measured, picks),
        "bbpd_window_ps": window(measured, picks) * 1e12,
        "bbpd_threshold_ps": threshold(measured, picks) * 1e12,
        "bbpd_power_mw": mean_power(time, -current, session.vdd, start, start + (len(offsets) - 1) * PERIOD) * 1e3,
    }


def pfd(session):
    name = "pfd"
    sizes = [size * 1e-12 for size in PFD_OFFSETS_PS]
    offsets = [offset for size in sizes for offset in (-size, size)]
    link_stdcells(session, name)
    folder = Path(session.folder) / name
    (folder / "d_source.spice").write_text(sweep_source(offsets, session.vdd, width=FB_WIDTH))
    folder = session.simulate(name, "pfd", params={"cycles": len(offsets)}, expect=["pfd.txt"])
    time, ref, fb, first, up, down, current = read_wrdata(folder / "pfd.txt", 6)
    level = session.vdd / 2
    measured, picks = decisions(time, ref, fb, first, level)
    start = crossings(time, ref, level, "rise")[0]
    return {
        "pfd_wrong_first": wrong_decisions(measured, picks),
        "pfd_window_ps": window(measured, picks) * 1e12,
        "pfd_power_mw": mean_power(time, -current, session.vdd, start, start + (len(offsets) - 1) * PERIOD) * 1e3,
    }


def measure(session):
    begin = child_cpu_seconds()
    figures = bbpd(session) | pfd(session)
    figures["detectors_cpu_s"] = child_cpu_seconds() - begin
    return figures

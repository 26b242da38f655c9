"""Figures from simulated waveforms: edges, periods, DTC curves, lock counts, power."""

import tomllib
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, columns=None):
    """The columns of an ngspice wrdata file, as (time, value, value, ...).

    wrdata writes a time column before every vector, so the shared time is kept once.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] < 2 or data.shape[1] % 2:
        raise MeasureError(f"{path}: expected time and value pairs, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds values that are not numbers")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    values = [data[:, index] for index in range(1, data.shape[1], 2)]
    if columns is not None and len(values) != columns:
        raise MeasureError(f"{path}: expected {columns} vectors, found {len(values)}")
    return (time, *values)


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, by linear interpolation; edge is 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    time, value = np.asarray(time, float), np.asarray(value, float) - level
    before, after = value[:-1], value[1:]
    if edge == "rise":
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, value, level, skip=0.0, least_edges=4):
    """Mean frequency from the rising crossings after time skip."""
    edges = crossings(time, value, level, "rise")
    edges = edges[edges >= skip]
    if len(edges) < least_edges:
        raise MeasureError(f"only {len(edges)} rising edges after {skip:g} s, {least_edges} needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def dtc_curve(codes, delays):
    """Range, largest step, end-point INL (in LSB) and slope sign of a DTC's code-to-delay curve.

    codes must be consecutive integers; delays in seconds.
    """
    codes, delays = np.asarray(codes), np.asarray(delays, float)
    if len(codes) < 3 or len(codes) != len(delays):
        raise MeasureError("a DTC curve needs at least three codes, each with a delay")
    if np.any(np.diff(codes) != 1):
        raise MeasureError("DTC codes must be consecutive")
    if not np.all(np.isfinite(delays)):
        raise MeasureError("a DTC delay is missing")
    span = delays[-1] - delays[0]
    lsb = abs(span) / (codes[-1] - codes[0])
    if lsb == 0:
        raise MeasureError("the DTC delay does not change with its code")
    line = delays[0] + span * (codes - codes[0]) / (codes[-1] - codes[0])
    steps = np.diff(delays)
    return {
        "range": float(np.max(delays) - np.min(delays)),
        "step_max": float(np.max(np.abs(steps))),
        "inl_lsb": float(np.max(np.abs(delays - line)) / lsb),
        "lsb": float(lsb),
        "slope_sign": float(np.sign(span)),
        "reversal": float(max(0.0, np.max(-np.sign(span) * steps))),
    }


def dtc_used_codes(codes, delays, span=1.25e-9):
    """Top code, LSB and INL (in LSB) of the codes a loop uses, 0 to span/LSB.

    The LSB is the slope of the least-squares line over the codes in use, which is the gain that calibration finds,
    and the INL is the largest distance from that line. The end-point INL of the same codes is given as well. The
    top code starts from the lower half of the curve and is refined until it holds.
    """
    codes, delays = np.asarray(codes), np.asarray(delays, float)
    if len(codes) < 3 or codes[0] != 0 or np.any(np.diff(codes) != 1):
        raise MeasureError("the codes in use are consecutive and counted from code 0")
    if not np.all(np.isfinite(delays)):
        raise MeasureError("a DTC delay is missing")
    top = int(codes[len(codes) // 2])
    for _ in range(8):
        slope, offset = np.polyfit(codes[:top + 1], delays[:top + 1], 1)
        lsb = abs(slope)
        if lsb == 0:
            raise MeasureError("the DTC delay does not change with its code")
        wanted = int(np.floor(span / lsb + 1e-9))
        if wanted > codes[-1]:
            raise MeasureError(f"the loop would use code {wanted}, beyond the last code {codes[-1]}")
        if wanted == top:
            break
        top = wanted
    else:
        raise MeasureError("the top code in use does not settle")
    error = delays[:top + 1] - (offset + slope * codes[:top + 1])
    return {"top": top, "lsb": float(lsb), "inl_lsb": float(np.max(np.abs(error)) / lsb),
            "inl_endpoint_lsb": dtc_curve(codes[:top + 1], delays[:top + 1])["inl_lsb"]}


def largest_time_step(time, windows):
    """Largest solver step between samples inside any of the (begin, end) windows."""
    time = np.asarray(time, float)
    largest = 0.0
    for begin, end in windows:
        first, last = np.searchsorted(time, begin, "right") - 1, np.searchsorted(time, end, "left")
        if first < 0 or last >= len(time):
            raise MeasureError(f"the samples do not cover {begin:.4g} to {end:.4g} s")
        largest = max(largest, float(np.max(np.diff(time[first:last + 1]))))
    return largest


def locked_cycles(errors, window):
    """Cycles counted back from the last whose edge error stays within +-window.

    An infinite error stands for a cycle with no divided edge near its reference edge, so it is outside.
    """
    errors = np.asarray(errors, float)
    if errors.size == 0 or np.any(np.isnan(errors)):
        raise MeasureError("no edge errors to judge")
    outside = np.nonzero(np.abs(errors) > window)[0]
    return int(errors.size if outside.size == 0 else errors.size - 1 - outside[-1])


def mean_power(time, current, volts, start, stop):
    """Mean power drawn from a supply of fixed volts over [start, stop]; current flows out of the supply's + node."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    inside = (time >= start) & (time <= stop)
    if start >= stop or np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    charge = np.trapezoid(current[inside], time[inside])
    return volts * charge / (time[inside][-1] - time[inside][0])


def worst(values, key=max):
    """The worst of several figures, refusing an empty or non-numeric list."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise MeasureError("no figures to pick the worst of")
    return key(values)


def locked_limit(path, figure, bound):
    """The specification's bound ("min" or "max") on figure, from the locked limits file at path."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    for row in rows:
        if row.get("figure") == figure and bound in row:
            return float(row[bound])
    side = "lower" if bound == "min" else "upper"
    raise MeasureError(f"{path} has no {side} limit on {figure}")

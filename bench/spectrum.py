"""Spurs and integrated jitter of an output clock."""

import numpy as np

from bench.measure import MeasureError

JITTER_BAND = (10e3, 50e6)


def flat_top(count):
    """Flat-top window, whose scalloping loss is below 0.02 dB, so a tone between bins keeps its level."""
    phase = 2 * np.pi * np.arange(count) / (count - 1)
    terms = (0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368)
    return sum((-1) ** index * weight * np.cos(index * phase) for index, weight in enumerate(terms))


def phase_error(edge_times):
    """Phase error (rad) of each edge against the straight line through them all, and the mean period (s)."""
    edges = np.asarray(edge_times, float)
    if edges.ndim != 1 or edges.size < 64:
        raise MeasureError(f"a spur needs at least 64 edge times, got {edges.size}")
    if not np.all(np.isfinite(edges)):
        raise MeasureError("an edge time is not a number")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must rise")
    index = np.arange(edges.size)
    slope, offset = np.polyfit(index, edges, 1)
    return 2 * np.pi * (edges - (offset + slope * index)) / slope, float(slope)


# Half the flat-top window's main lobe, in bins
LOBE = 5


def sidebands(edge_times):
    """Offsets (Hz) of the phase error's spectral lines and each line's sideband against the carrier (linear),
    with the lines inside the window's lobe about the carrier marked False in the third array."""
    phase, period = phase_error(edge_times)
    window = flat_top(phase.size)
    spectrum = np.abs(np.fft.rfft((phase - np.mean(phase)) * window))
    offsets = np.fft.rfftfreq(phase.size, period)

    # one sideband of a tone of phase amplitude A rad sits at A/2 against the carrier
    return offsets, spectrum / np.sum(window), np.arange(offsets.size) > LOBE


def spur_dbc(edge_times, lowest=0.0, highest=None):
    """Worst spur (dBc) of a clock given its rising edge times (s), between offsets lowest and highest (Hz)."""
    offsets, sideband, clear = sidebands(edge_times)
    highest = offsets[-1] if highest is None else highest
    inside = clear & (offsets >= lowest) & (offsets <= highest)
    if not np.any(inside):
        raise MeasureError(f"no spectral line between {lowest:g} and {highest:g} Hz in {offsets.size} lines")
    worst = float(np.max(sideband[inside]))
    if worst <= 0:
        raise MeasureError("the phase error has no spectral line at all")
    return 20 * np.log10(worst)


def spur_lines(edge_times, tone, lowest=0.0, highest=None):
    """(tone, other) in dBc: the largest line within the window's lobe about offset tone (Hz), and the largest
    line elsewhere between lowest and highest."""
    offsets, sideband, clear = sidebands(edge_times)
    highest = offsets[-1] if highest is None else highest
    step = offsets[1]
    near = np.abs(offsets - tone) <= LOBE * step
    if not (lowest <= tone <= highest) or not np.any(near & clear):
        raise MeasureError(f"the tone at {tone:g} Hz is not clear of the carrier between {lowest:g} and {highest:g} Hz")
    inside = clear & (offsets >= lowest) & (offsets <= highest) & ~near
    if not np.any(inside):
        raise MeasureError(f"no spectral line besides the tone between {lowest:g} and {highest:g} Hz")
    levels = [float(np.max(sideband[near & clear])), float(np.max(sideband[inside]))]
    if min(levels) <= 0:
        raise MeasureError("the phase error has no spectral line at all")
    return tuple(20 * np.log10(level) for level in levels)


def integrated_jitter(offsets, dbc_per_hz, carrier, band=JITTER_BAND):
    """Rms jitter (s) of a single-sideband phase-noise profile L(f) in dBc/Hz, integrated over band (Hz).

    The profile is taken as a power law between its points, and it must cover the whole band.
    """
    offsets, level = np.asarray(offsets, float), np.asarray(dbc_per_hz, float)
    if offsets.ndim != 1 or offsets.size < 2 or offsets.size != level.size:
        raise MeasureError("a phase-noise profile needs two or more offsets, each with a level")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(level))):
        raise MeasureError("a phase-noise point is not a number")
    if np.any(np.diff(offsets) <= 0) or offsets[0] <= 0:
        raise MeasureError("phase-noise offsets must be positive and rise")
    low, high = band
    if not (carrier > 0 and 0 < low < high):
        raise MeasureError(f"bad carrier {carrier!r} or band {band!r}")
    if offsets[0] > low * (1 + 1e-9) or offsets[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the profile spans {offsets[0]:g} to {offsets[-1]:g} Hz, not the band {low:g} to {high:g} Hz")

    # clip the profile to the band, interpolating in log-log at its ends
    grid = np.unique(np.concatenate([[low, high], offsets[(offsets > low) & (offsets < high)]]))
    power = 10 ** (np.interp(np.log10(grid), np.log10(offsets), level) / 10)

    # exact integral of each power-law segment
    total = 0.0
    for (f1, f2), (p1, p2) in zip(zip(grid, grid[1:]), zip(power, power[1:])):
        slope = np.log(p2 / p1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * np.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return float(np.sqrt(2 * total) / (2 * np.pi * carrier))


def edge_jitter(edge_times, band=JITTER_BAND):
    """Rms timing error (s) of a clock's rising edges (s) over band (Hz), from a Hann-windowed periodogram of
    each edge's error against the straight line through them all.

    The record must span four cycles of the band's lowest offset, and the clock must run at more than twice
    its highest.
    """
    phase, period = phase_error(edge_times)
    low, high = band
    if not 0 < low < high:
        raise MeasureError(f"bad band {band!r}")
    if phase.size * period < 4 / low:
        raise MeasureError(f"{phase.size} edges span {phase.size * period:.3g} s, too short for {low:g} Hz")
    if 1 / period < 2 * high:
        raise MeasureError(f"a clock of {1 / period:.4g} Hz can't show offsets up to {high:g} Hz")
    timing = phase / (2 * np.pi) * period
    window = np.hanning(timing.size)
    spectrum = np.abs(np.fft.rfft((timing - np.mean(timing)) * window)) ** 2
    offsets = np.fft.rfftfreq(timing.size, period)
    inside = (offsets >= low) & (offsets <= high)
    return float(np.sqrt(2 * np.sum(spectrum[inside]) / np.sum(window ** 2) / timing.size))

"""DCO bench: band table, range, band overlap, fine gain, power and the stopped state."""

import csv
import os
from pathlib import Path

import numpy as np

from bench.measure import MeasureError, crossings, mean_power, read_wrdata, worst

BANDS = 32
FINE_CODES = (0, 128, 255)
FINE_MAX = 255
START = 5e-9
DWELL = 5e-9
SETTLE = 1.2e-9
MAX_STEP = 14e-12
SERVED = (800e6, 1000e6)
KDCO_TARGET = 1e9


def sweep_points(bands=BANDS):
    """(band, start time) of every point of one sweep run, bands rising from 0."""
    return [(band, START + band * DWELL) for band in range(bands)]


def read_sweep(time, out, current, vdd, fine, bands=BANDS):
    """Frequency, power and duty cycle at each band of one run, over the whole periods after SETTLE.

    current is the supply's branch current as ngspice gives it (negative while it delivers power).
    """
    points = sweep_points(bands)
    if time[-1] < points[-1][1] + DWELL * 0.999:
        raise MeasureError(f"the fine {fine} sweep stopped at {time[-1]:.3g} s, before its last band ended")
    rises = crossings(time, out, vdd / 2, "rise")
    falls = crossings(time, out, vdd / 2, "fall")
    found = []
    for band, begin in points:
        edges = rises[(rises >= begin + SETTLE) & (rises < begin + DWELL)]
        if len(edges) < 2:
            raise MeasureError(f"band {band} fine {fine}: {len(edges)} rising edges in its window, 2 needed")
        period = (edges[-1] - edges[0]) / (len(edges) - 1)
        highs = []
        for edge in edges[:-1]:
            later = falls[falls > edge]
            if len(later) == 0 or later[0] >= edge + period:
                raise MeasureError(f"band {band} fine {fine}: no falling edge within a period of {edge:.4g} s")
            highs.append(later[0] - edge)
        found.append({
            "band": band, "fine": fine, "frequency": 1 / period,
            "power": mean_power(time, -np.asarray(current), vdd, edges[0], edges[-1]),
            "duty": float(np.mean(highs)) / period,
        })
    return found


def band_table(points):
    """{band: {fine: frequency in Hz}} from the sweep points."""
    table = {}
    for point in points:
        table.setdefault(point["band"], {})[point["fine"]] = point["frequency"]
    return table


def fine_range(codes):
    return codes[FINE_MAX] - codes[0]


def band_figures(table):
    """Coverage, least band overlap and least fine-range-to-band-step ratios of a band table.

    The overlap of two adjacent bands is taken as a share of the wider of their fine ranges, and a band's step is
    the larger of its steps at fine 0 and full scale to either neighbour.
    """
    bands = sorted(table)
    if len(bands) < 2 or bands != list(range(len(bands))):
        raise MeasureError(f"the band table needs consecutive bands from 0, got {bands}")
    for band in bands:
        if not {0, FINE_MAX} <= set(table[band]):
            raise MeasureError(f"band {band} lacks fine code 0 or {FINE_MAX}")
        if not fine_range(table[band]) > 0:
            raise MeasureError(f"band {band}: frequency does not rise with the fine code")

    steps = []
    overlaps = []
    for low, high in zip(bands, bands[1:]):
        step = max(table[high][0] - table[low][0], table[high][FINE_MAX] - table[low][FINE_MAX])
        if not step > 0:
            raise MeasureError(f"bands {low} and {high}: frequency does not rise with the band")
        steps.append(step)
        wider = max(fine_range(table[low]), fine_range(table[high]))
        overlaps.append((table[low][FINE_MAX] - table[high][0]) / wider)

    ratios = []
    served = []
    for index, band in enumerate(bands):
        near = steps[max(index - 1, 0):index + 1]
        ratios.append(fine_range(table[band]) / max(near))
        if table[band][0] <= SERVED[1] and table[band][FINE_MAX] >= SERVED[0]:
            served.append(ratios[-1])
    if not served:
        raise MeasureError("no band reaches into 0.8 to 1.0 GHz")

    return {
        "dco_fmin_mhz": worst([table[band][0] for band in bands], min) / 1e6,
        "dco_fmax_mhz": worst([table[band][FINE_MAX] for band in bands], max) / 1e6,
        "dco_band_overlap": worst(overlaps, min),
        "dco_fine_to_step_min": worst(ratios, min),
        "dco_fine_to_step_min_inband": worst(served, min),
    }


def fine_for(codes, f_target_hz):
    """The fine code nearest f_target_hz, interpolating between the measured codes of one band."""
    known = sorted(codes)
    frequencies = [codes[code] for code in known]
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("frequency does not rise with the fine code")
    return int(np.clip(round(float(np.interp(f_target_hz, frequencies, known))), 0, FINE_MAX))


def preset_for(table, f_target_hz):
    """(band, fine) for a target: the band whose fine range holds it nearest its middle, as a share of that range."""
    best = None
    for band, codes in table.items():
        low, high = codes[0], codes[FINE_MAX]
        if low <= f_target_hz <= high:
            distance = abs(f_target_hz - (low + high) / 2) / (high - low)
            if best is None or distance < best[0]:
                best = (distance, band)
    if best is None:
        raise MeasureError(f"no band's fine range holds {f_target_hz / 1e6:.1f} MHz")
    return best[1], fine_for(table[best[1]], f_target_hz)


def write_table(table, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band"] + [f"fine{code}_mhz" for code in FINE_CODES])
        for band in sorted(table):
            writer.writerow([band] + [f"{table[band][code] / 1e6:.3f}" for code in FINE_CODES])


def link_stdcells(session, name):
    """The kit's standard cells, for the clock buffer's first stage on the output, since the header loads only models."""
    folder = session.run_folder(name)
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    if not library.exists():
        raise MeasureError(f"no standard-cell netlist at {library}")
    link = folder / "stdcells.spice"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(library)


def run_sweep(session, name):
    link_stdcells(session, name)
    params = {"start": START, "dwell": DWELL, "tmax": MAX_STEP}
    files = [f"dco_sweep_{fine}.txt" for fine in FINE_CODES]
    folder = session.simulate(name, "dco_bands", params=params, expect=files)
    points = []
    for fine, file in zip(FINE_CODES, files):
        time, out, current = read_wrdata(folder / file, 2)
        points += read_sweep(time, out, current, session.vdd, fine)
    table = band_table(points)
    write_table(table, folder / "dco_table.csv")
    return table, points


def characterise(session, name):
    """Run the band sweep in folder name and return its table ({band: {fine: Hz}}), also written to dco_table.csv."""
    return run_sweep(session, name)[0]


def held_current(time, out, current, vdd):
    """Mean supply current over the second half of a stopped run, once the output is seen to stay low throughout."""
    if np.max(out) > 0.1 * vdd:
        raise MeasureError(f"with enable low the output reached {np.max(out):.3g} V")
    late = time >= time[-1] / 2
    if np.count_nonzero(late) < 2:
        raise MeasureError("the stopped run is too short to average")
    return -float(np.trapezoid(current[late], time[late]) / (time[late][-1] - time[late][0]))


def stopped_current(session, name):
    link_stdcells(session, name)
    folder = session.simulate(name, "dco_off", expect=["dco_off.txt"])
    return held_current(*read_wrdata(folder / "dco_off.txt", 2), session.vdd)


def measure(session):
    table, points = run_sweep(session, "dco")
    figures = band_figures(table)
    band, _ = preset_for(table, KDCO_TARGET)
    figures["dco_kdco_mhz_per_lsb"] = fine_range(table[band]) / FINE_MAX / 1e6
    nearest = min(points, key=lambda point: abs(point["frequency"] - KDCO_TARGET))
    figures["dco_power_mw"] = nearest["power"] * 1e3
    figures["dco_power_at_mhz"] = nearest["frequency"] / 1e6
    figures["dco_duty_pct"] = nearest["duty"] * 100
    figures["dco_stopped_current_ua"] = stopped_current(session, "dco_off") * 1e6
    return figures

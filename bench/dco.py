"""DCO bench: band table, range, band overlap, fine gain, power, start, fine step, drift and the stopped state."""

import csv
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bench.measure import MeasureError, crossings, mean_power, read_wrdata, worst
from bench.session import child_cpu_seconds, part

BANDS = 32
FINE_CODES = (0, 128, 255)
FINE_MAX = 255
EDGE_CODES = (0, FINE_MAX)
START = 8e-9
DWELL = 5e-9
SETTLE = 1.2e-9
MAX_STEP = 14e-12
# The fastest band at ff runs near 1.56 GHz, so a sweep of the top band at fine 255 needs 12.5 ps
SWEEP_STEP = 12.5e-12
STEPS_PER_CYCLE = 50
SERVED = (800e6, 1000e6)
KDCO_TARGET = 1e9

# bias cell settling before each DCO deck, and the instant its nodes are taken: just before a reference edge
BIAS_STOP = 1.5e-6
BIAS_INSTANT = BIAS_STOP - 0.5e-9
DECK_NODES = ["vbias", "vbp_dtc", "xbias.vbn", "xbias.sc_node", "xbias.sc_filtered", "xdco.xoutput.vbias_filtered",
              "xdco.vgate"]
RING_VTOP = 1.1

# start and fine step, in one run. The DCO creeps by 0.1 to 0.3% for some 250 ns after it starts, so the start runs to
# 300 ns and is judged against its frequency at the end; the creep is read from the window CREEP_AFTER after enable.
ENABLE = 10e-9
STEP_LSB = 38
STEP_AT = 300e-9
CREEP_AFTER = 70e-9
CREEP_LIMIT = 1e-4
DYNAMICS_STOP = STEP_AT + 80e-9
SETTLE_LIMIT = 50e-9
WINDOW = 10e-9
FINAL = 20e-9

# drift at one code
DRIFT_POINTS = ((-40, 1.71), (-40, 1.89), (27, 1.8), (125, 1.71), (125, 1.89))
DRIFT_STOP = 20e-9


def sweep_points(bands=BANDS):
    """(band, start time) of every point of one sweep run: a count of bands from 0, or the bands given in order."""
    bands = range(bands) if isinstance(bands, int) else list(bands)
    return [(band, START + index * DWELL) for index, band in enumerate(bands)]


def read_sweep(time, out, current, vdd, fine, bands=BANDS):
    """Frequency, power and duty cycle at each band of one run, over the whole periods after SETTLE.

    A band takes its periods from its rising edges, or from its falling edges where its window holds one rising
    edge, which happens below about 530 MHz (the bottom bands at ss and -40 C). current is the supply's branch
    current as ngspice gives it (negative while it delivers power).
    """
    points = sweep_points(bands)
    if time[-1] < points[-1][1] + DWELL * 0.999:
        raise MeasureError(f"the fine {fine} sweep stopped at {time[-1]:.3g} s, before its last band ended")
    rises = crossings(time, out, vdd / 2, "rise")
    falls = crossings(time, out, vdd / 2, "fall")
    found = []
    for band, begin in points:
        inside = [edges[(edges >= begin + SETTLE) & (edges < begin + DWELL)] for edges in (rises, falls)]
        if len(inside[0]) >= 2:
            edges, others, high_after_edge = inside[0], falls, True
        elif len(inside[1]) >= 2:
            edges, others, high_after_edge = inside[1], rises, False
        else:
            raise MeasureError(f"band {band} fine {fine}: {len(inside[0])} rising and {len(inside[1])} falling edges "
                               f"in its window, 2 of one kind needed")
        period = (edges[-1] - edges[0]) / (len(edges) - 1)
        spans = []
        for edge in edges[:-1]:
            later = others[others > edge]
            if len(later) == 0 or later[0] >= edge + period:
                raise MeasureError(f"band {band} fine {fine}: no opposite edge within a period of {edge:.4g} s")
            spans.append(later[0] - edge)
        share = float(np.mean(spans)) / period
        found.append({
            "band": band, "fine": fine, "frequency": 1 / period,
            "power": mean_power(time, -np.asarray(current), vdd, edges[0], edges[-1]),
            "duty": share if high_after_edge else 1 - share,
        })
    return found


def sweep_step(fastest, steps=STEPS_PER_CYCLE):
    """The largest time step, in whole 0.1 ps, that gives a cycle at fastest Hz steps time steps."""
    if not fastest > 0:
        raise MeasureError("the sweep step needs the fastest band's frequency")
    return np.floor(1e13 / (steps * fastest)) / 1e13


class StepTooLong(MeasureError):
    """A sweep whose fastest band ran faster than its time step allows; fastest is that band's frequency."""

    def __init__(self, message, fastest):
        super().__init__(message)
        self.fastest = fastest


def check_sweep_step(points, step, steps=STEPS_PER_CYCLE):
    """Refuse a sweep whose fastest band held fewer than steps time steps a cycle."""
    fastest = max(point["frequency"] for point in points)
    if 1 / fastest < steps * step * (1 - 1e-9):
        raise StepTooLong(f"the sweep's fastest band ({fastest / 1e6:.1f} MHz) holds fewer than {steps} steps of "
                          f"{step * 1e12:.1f} ps a cycle", fastest)


def band_sources(bands, level="vdd"):
    """PWL sources of the five band lines that step through the given bands, one a dwell from START, with 100 ps
    edges centred on each change."""
    bands = list(bands)
    lines = ["* band count, one band a dwell"]
    for bit in range(5):
        levels = [band >> bit & 1 for band in bands]
        points = [f"0 {{{level}*{levels[0]}}}"]
        for index in range(1, len(bands)):
            if levels[index] != levels[index - 1]:
                edge = START + index * DWELL
                points.append(f"{edge - 50e-12:.4e} {{{level}*{levels[index - 1]}}} {edge + 50e-12:.4e} {{{level}*{levels[index]}}}")
        lines.append(f"vband{bit} band{bit} 0 pwl(" + " ".join(points) + ")")
    return "\n".join(lines) + "\n"


def sweep_run(session, name, bias, fine, bands=range(BANDS), step=SWEEP_STEP):
    """One band sweep at one fine code over consecutive bands, at a maximum time step that is checked against its
    fastest band; returns its points.

    A sweep whose fastest band outruns the step runs once more, at the step that band needs with 2% to spare.
    """
    bands = list(bands)
    if bands != list(range(bands[0], bands[0] + len(bands))) or not 0 <= bands[0] <= bands[-1] < BANDS:
        raise MeasureError(f"a sweep runs consecutive bands from 0 to {BANDS - 1}, not {bands}")
    if not 0 <= fine <= FINE_MAX:
        raise MeasureError(f"no fine code {fine}")
    link_stdcells(session, name)
    write_inputs(session.run_folder(name), session.vdd, bias=bias, codes=band_sources(bands))
    for attempt in range(2):
        params = {"start": START, "dwell": DWELL, "tmax": f"{step:.4e}", "fine": fine, "count": len(bands)}
        folder = session.simulate(name, "dco_bands", params=params, expect=["dco_sweep.txt"])
        time, out, current = read_wrdata(folder / "dco_sweep.txt", 2)
        points = read_sweep(time, out, current, session.vdd, fine, bands)
        try:
            check_sweep_step(points, step)
            return points
        except StepTooLong as error:
            if attempt:
                raise
            step = sweep_step(error.fastest * 1.02)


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


def reachable(table, f_target_hz):
    """f_target_hz, or the nearest end of the table's range where the DCO can't reach it.

    A DCO that misses 1.0 GHz still gets its gain, start and drift measured at its nearest code, so that the range
    rows report the miss instead of the bench stopping.
    """
    lowest = min(codes[0] for codes in table.values())
    highest = max(codes[FINE_MAX] for codes in table.values())
    return min(max(f_target_hz, lowest), highest)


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
    codes = [code for code in FINE_CODES if all(code in table[band] for band in table)]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band"] + [f"fine{code}_mhz" for code in codes])
        for band in sorted(table):
            writer.writerow([band] + [f"{table[band][code] / 1e6:.3f}" for code in codes])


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


def code_lines(band, fine, level="vdd", step=None):
    """Sources of the band and fine lines; step = (time, fine code after it) moves the fine lines with 50 ps edges."""
    def source(name, bit, after=None):
        if after is None or after == bit:
            return f"v{name} {name} 0 {{{level}*{bit}}}"
        time, edge = step[0], 50e-12
        return f"v{name} {name} 0 pwl(0 {{{level}*{bit}}} {time:.4e} {{{level}*{bit}}} {time + edge:.4e} {{{level}*{after}}})"

    def lines(code):
        return [1 if index < code // 8 else 0 for index in range(31)], [(code % 8) >> index & 1 for index in range(3)]

    therm, binary = lines(fine)
    therm_after, binary_after = lines(step[1]) if step else (therm, binary)
    text = [source(f"band{index}", band >> index & 1) for index in range(5)]
    text += [source(f"ft{index}", therm[index], therm_after[index]) for index in range(31)]
    text += [source(f"fb{index}", binary[index], binary_after[index]) for index in range(3)]
    return "* band and fine code\n" + "\n".join(text) + "\n"


def write_inputs(folder, supply, temp=None, bias=None, codes=None):
    point = [f".param supply={supply}"] + ([f".temp {temp}"] if temp is not None else [])
    (folder / "point.spice").write_text("* supply and temperature of this run\n" + "\n".join(point) + "\n")
    if bias is not None:
        text = ".ic " + " ".join(f"v({node})={volts:.5f}" for node, volts in bias.items())
        (folder / "bias_ic.spice").write_text("* bias nodes settled in the bias run\n" + text + "\n")
    if codes is not None:
        (folder / "codes.spice").write_text(codes)


def window_mean(time, value, begin, end):
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {begin:.4g} and {end:.4g} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def settled_bias(session, name, supply=None, temp=None):
    """The bias cell's and the DCO input's node voltages just before a reference edge after BIAS_STOP.

    The switched-capacitor references take about 0.5 us to settle and the DCO's input filter 50 ns more, so every
    DCO deck starts from these.
    """
    supply = session.vdd if supply is None else supply
    link_stdcells(session, name)
    write_inputs(session.run_folder(name), supply, temp)
    folder = session.simulate(name, "dco_bias", params={"stop": BIAS_STOP, "vtop": RING_VTOP}, expect=["dco_bias.txt"])
    time, *nodes = read_wrdata(folder / "dco_bias.txt", len(DECK_NODES))
    for node, volts in zip(DECK_NODES, nodes):
        early, late = (window_mean(time, volts, BIAS_STOP - span, BIAS_STOP - span + 0.1e-6) for span in (0.2e-6, 0.1e-6))
        if abs(late - early) > 2e-3:
            raise MeasureError(f"bias node {node} still moves by {(late - early) * 1e3:.3g} mV in 0.1 us at the end")
    return {node: float(np.interp(BIAS_INSTANT, time, volts)) for node, volts in zip(DECK_NODES, nodes)}


def run_sweep(session, name, bias=None, fines=FINE_CODES):
    """Band sweeps at fine codes 0 and 255, and at 128 as well unless fines leaves it out, one run a code.

    Fine code 255 runs first, at the step that the fastest band of any corner needs, and the others at the step
    that its own fastest band needs, since no band runs faster at a lower code.
    """
    if tuple(fines) not in (FINE_CODES, EDGE_CODES):
        raise MeasureError(f"the band sweep runs fine codes {FINE_CODES} or {EDGE_CODES}, not {tuple(fines)}")
    bias = settled_bias(session, f"{name}_bias") if bias is None else bias
    points = sweep_run(session, f"{name}_fine{FINE_MAX}", bias, FINE_MAX)
    step = sweep_step(max(point["frequency"] for point in points))
    lower = sorted(set(fines) - {FINE_MAX})
    with ThreadPoolExecutor(len(lower)) as pool:
        runs = [pool.submit(part(sweep_run, session, f"{name}_fine{fine}", bias, fine, step=step)) for fine in lower]
        for run in runs:
            points += run.result()
    table = band_table(points)
    write_table(table, session.run_folder(name) / "dco_table.csv")
    return table, points


def characterise(session, name):
    """Run the band sweep in folder name and return its table ({band: {fine: Hz}}), also written to dco_table.csv."""
    return run_sweep(session, name)[0]


def window_frequency(edges, begin, end):
    """Mean frequency from the rising edges inside [begin, end)."""
    inside = edges[(edges >= begin) & (edges < end)]
    if len(inside) < 3:
        raise MeasureError(f"{len(inside)} rising edges between {begin:.4g} and {end:.4g} s, 3 needed")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def start_error(edges, start, settle, stop, window=WINDOW, final=FINAL):
    """Largest error, as a share of the final frequency, of the window frequencies from settle after start.

    The final frequency is the mean over the last final seconds before stop; windows are one reference period
    long so that the reference's ripple averages out.
    """
    target = window_frequency(edges, stop - final, stop)
    begins = np.arange(start + settle, stop - window * 0.999, window)
    if len(begins) == 0:
        raise MeasureError("no window between the settling limit and the end of the start")
    return max(abs(window_frequency(edges, begin, begin + window) / target - 1) for begin in begins)


def start_creep(edges, start, after, stop, window=WINDOW, final=FINAL):
    """The final frequency's share above the window frequency at after seconds past start."""
    target = window_frequency(edges, stop - final, stop)
    return target / window_frequency(edges, start + after, start + after + window) - 1


def settled_after(edges, start, stop, limit=CREEP_LIMIT, window=WINDOW, final=FINAL):
    """Time after start from which every window frequency stays within limit of the final frequency."""
    target = window_frequency(edges, stop - final, stop)
    begins = np.arange(start, stop - window * 0.999, window)
    outside = [begin for begin in begins if abs(window_frequency(edges, begin, begin + window) / target - 1) > limit]
    return (outside[-1] + window - start) if outside else 0.0


def step_error(edges, step, after, stop, window=WINDOW, final=FINAL):
    """Error of the window frequency at after seconds past a fine step, as a share of the whole step.

    The step runs from the mean over final seconds before it to the mean over the last final seconds.
    """
    before = window_frequency(edges, step - final, step)
    target = window_frequency(edges, stop - final, stop)
    if not target - before > 1e-4 * before:
        raise MeasureError(f"the fine step moved the frequency by {(target - before) / 1e6:.3g} MHz, upward needed")
    return abs(window_frequency(edges, step + after, step + after + window) - target) / (target - before)


def period_frequencies(edges, origin):
    """(time from origin of each period's end, frequency of that period)."""
    return edges[1:] - origin, 1 / np.diff(edges)


def check_step(edges, step, after, steps=STEPS_PER_CYCLE):
    """Refuse a run whose shortest period after the given time holds fewer than steps time steps."""
    periods = np.diff(edges[edges >= after])
    if len(periods) == 0:
        raise MeasureError(f"no whole period after {after:.4g} s to check the time step against")
    if np.min(periods) < steps * step:
        raise MeasureError(f"a {np.min(periods) * 1e12:.1f} ps period holds fewer than {steps} steps of "
                           f"{step * 1e12:.1f} ps")


def run_dynamics(session, name, bias, band, fine):
    """Start from enable at (band, fine), then a STEP_LSB fine step up; returns the rising edges of out."""
    link_stdcells(session, name)
    folder = session.run_folder(name)
    write_inputs(folder, session.vdd, bias=bias, codes=code_lines(band, fine, step=(STEP_AT, fine + STEP_LSB)))
    params = {"start": ENABLE, "tstop": DYNAMICS_STOP, "tmax": MAX_STEP}
    folder = session.simulate(name, "dco_dynamics", params=params, expect=["dco_dynamics.txt"])
    time, out = read_wrdata(folder / "dco_dynamics.txt", 1)
    edges = crossings(time, out, session.vdd / 2, "rise")
    check_step(edges, MAX_STEP, ENABLE + SETTLE_LIMIT)
    return folder, edges


def run_drift(session, name, band, fine, points=DRIFT_POINTS, settled=None):
    """Frequency at one code at each (temperature, supply), each with its own settled bias.

    settled maps (temperature, supply) to a bias already settled there, which is used in place of a new run.
    """
    settled = settled or {}

    def point(folder_name, temp, supply):
        bias = settled.get((temp, supply)) or settled_bias(session, f"{folder_name}_bias", supply, temp)
        link_stdcells(session, folder_name)
        write_inputs(session.run_folder(folder_name), supply, temp, bias, code_lines(band, fine, level="supply"))
        folder = session.simulate(folder_name, "dco_drift", params={"tstop": DRIFT_STOP, "tmax": MAX_STEP},
                                  expect=["dco_drift.txt"])
        time, out = read_wrdata(folder / "dco_drift.txt", 1)
        edges = crossings(time, out, supply / 2, "rise")
        return temp, supply, window_frequency(edges, DRIFT_STOP - WINDOW, DRIFT_STOP)

    with ThreadPoolExecutor(len(points)) as pool:
        runs = [pool.submit(part(point, f"{name}_{index}", temp, supply)) for index, (temp, supply) in enumerate(points)]
        return [run.result() for run in runs]


def write_rows(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def held_current(time, out, current, vdd):
    """Mean supply current over the second half of a stopped run, once the output is seen to stay low throughout."""
    if np.max(out) > 0.1 * vdd:
        raise MeasureError(f"with enable low the output reached {np.max(out):.3g} V")
    late = time >= time[-1] / 2
    if np.count_nonzero(late) < 2:
        raise MeasureError("the stopped run is too short to average")
    return -float(np.trapezoid(current[late], time[late]) / (time[late][-1] - time[late][0]))


def stopped_current(session, name, bias):
    link_stdcells(session, name)
    write_inputs(session.run_folder(name), session.vdd, bias=bias)
    folder = session.simulate(name, "dco_off", expect=["dco_off.txt"])
    return held_current(*read_wrdata(folder / "dco_off.txt", 2), session.vdd)


def measure(session):
    begin = child_cpu_seconds()
    bias = settled_bias(session, "dco_bias")
    table, points = run_sweep(session, "dco", bias)
    spent = {"sweep": child_cpu_seconds() - begin}
    folder = session.run_folder("dco")
    figures = band_figures(table)
    band, fine = preset_for(table, reachable(table, KDCO_TARGET))
    figures["dco_kdco_mhz_per_lsb"] = fine_range(table[band]) / FINE_MAX / 1e6
    nearest = min(points, key=lambda point: abs(point["frequency"] - KDCO_TARGET))
    figures["dco_power_mw"] = nearest["power"] * 1e3
    figures["dco_power_at_mhz"] = nearest["frequency"] / 1e6
    figures["dco_duty_pct"] = nearest["duty"] * 100

    # start from enable and fine step, drift and the stopped state side by side
    low = int(np.clip(fine - STEP_LSB // 2, 0, FINE_MAX - STEP_LSB))

    # each part's meter starts at zero
    def metered(function, *args, **kwargs):
        return function(*args, **kwargs), child_cpu_seconds()

    with ThreadPoolExecutor(3) as pool:
        dynamics = pool.submit(part(metered, run_dynamics, session, "dco_dynamics", bias, band, low))
        # the corner's own point needs no second bias run
        drifting = pool.submit(part(metered, run_drift, session, "dco_drift", band, fine,
                                    settled={(session.temp, session.vdd): bias}))
        stopped = pool.submit(part(stopped_current, session, "dco_off", bias))
        (_, edges), spent["dynamics"] = dynamics.result()
        drift, spent["drift"] = drifting.result()
        figures["dco_stopped_current_ua"] = stopped.result() * 1e6

    figures["dco_start_error_pct"] = start_error(edges, ENABLE, SETTLE_LIMIT, STEP_AT) * 100
    figures["dco_start_creep_pct"] = start_creep(edges, ENABLE, CREEP_AFTER, STEP_AT) * 100
    figures["dco_start_settled_ns"] = settled_after(edges, ENABLE, STEP_AT) * 1e9
    figures["dco_start_final_mhz"] = window_frequency(edges, STEP_AT - FINAL, STEP_AT) / 1e6
    figures["dco_fine_step_error_pct"] = step_error(edges, STEP_AT, SETTLE_LIMIT, DYNAMICS_STOP) * 100
    after = edges[edges >= STEP_AT - FINAL]
    times, frequencies = period_frequencies(after, STEP_AT)
    write_rows(folder / "dco_fine_step.csv", ["time_ns", "frequency_mhz"],
               [[f"{time * 1e9:.4f}", f"{value / 1e6:.3f}"] for time, value in zip(times, frequencies)])

    write_rows(folder / "dco_drift.csv", ["temp_c", "vdd_v", "frequency_mhz"],
               [[temp, supply, f"{value / 1e6:.3f}"] for temp, supply, value in drift])
    values = [value for _, _, value in drift]
    figures["dco_drift_span_pct"] = (max(values) - min(values)) / float(np.mean(values)) * 100
    figures["dco_drift_code"] = band * 256 + fine

    for name, seconds in spent.items():
        figures[f"dco_{name}_cpu_s"] = seconds
    figures["dco_cpu_s"] = child_cpu_seconds() - begin
    return figures

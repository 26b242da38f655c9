"""Noise budget (estimate): DCO phase noise from kicks and .noise, edge noise of the other blocks, loop jitter."""

import csv
import re

import numpy as np

from bench import dco
from bench.measure import MeasureError, crossings, mean_power, read_wrdata
from bench.session import child_cpu_seconds
from bench.spectrum import JITTER_BAND, integrated_jitter

CHANNEL = 9.95
REFERENCE = 100e6
CARRIER = CHANNEL * REFERENCE
ESTIMATE_CORNERS = ("tt", "ss", "ff")

# kicks of the impulse-sensitivity run
KICK_CHARGE = 2e-15
KICK_WIDTH = 10e-12
RING_KICKS = 14
SUPPLY_KICKS = 6
KICK_SPACING = 2.618
LEAD = 8e-9
SETTLE_CYCLES = 1.0
SUPPLY_STEP = 5e-6
STEP_CYCLES = 9
# 200 steps a cycle near 1 GHz
KICK_STEP = "5p"

# bias points of the cycle for .noise
BIAS_POINTS = 16
NOISE_FREQUENCIES = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8)
RING_NODES = ("a1", "b1", "a2", "b2", "a3", "b3")
HELD = RING_NODES + ("top",)

# loop, linearised around the bang-bang detector
# two fine LSB of the tracking gear (beta = 2) at about 4.5 ps a reference period each
PROPORTIONAL_STEP = 9e-12
INTEGRAL_SHARE = 1 / 64
REFERENCE_FLOOR_DBC = -150.0


# DCO channel

def read_table(path):
    """{band: {fine: Hz}} from a DCO bench's dco_table.csv."""
    table = {}
    try:
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                table[int(row["band"])] = {code: float(row[f"fine{code}_mhz"]) * 1e6 for code in dco.FINE_CODES}
    except (OSError, KeyError, ValueError) as error:
        raise MeasureError(f"can't read the DCO table {path}: {error}") from None
    if not table:
        raise MeasureError(f"the DCO table {path} is empty")
    return table


def channel_table(session):
    """This run's DCO table when the DCO bench ran first, else a sweep of our own."""
    path = session.folder / "dco" / "dco_table.csv"
    if path.exists():
        return read_table(path)
    return dco.characterise(session, "noise_dco_table")


# impulse sensitivity

def kick_schedule(period, ring=RING_KICKS, supply=SUPPLY_KICKS, spacing=KICK_SPACING, lead=LEAD):
    """(node, time) of every kick, after the supply step: the ring node first, then the supply node, spaced by a
    golden share of a period so that the phases spread over the cycle whatever the true period."""
    start = lead + (STEP_CYCLES + 1) * period
    nodes = ["a1"] * ring + ["top"] * supply
    return [(node, start + index * spacing * period) for index, node in enumerate(nodes)]


def kick_sources(kicks, step_at, charge=KICK_CHARGE, width=KICK_WIDTH, step=SUPPLY_STEP):
    """Triangular current kicks into xdco.a1 and xdco.vtop, on top of a current step into xdco.vtop, as SPICE."""
    peak = charge / width
    lines = ["* kicks into the ring node and the ring's supply node"]
    for node, net, base in (("a1", "xdco.a1", 0.0), ("top", "xdco.vtop", step)):
        points = ["0 0"]
        if node == "top":
            points += [f"{step_at:.6e} 0", f"{step_at + 2 * width:.6e} {step:.6e}"]
        for name, time in kicks:
            if name == node:
                points += [f"{time - width:.6e} {base:.6e}", f"{time:.6e} {base + peak:.6e}",
                           f"{time + width:.6e} {base:.6e}"]
        lines.append(f"ikick_{node} 0 {net} pwl(" + " ".join(points) + ")")
    return "\n".join(lines) + "\n"


def kick_shifts(edges, kick_times, period, step_at=None, settle=SETTLE_CYCLES, degree=6):
    """Edge delay (s) caused by each kick, and the period change (s) under a constant current step at step_at.

    The edges are fitted by least squares to a slow drift (Legendre polynomials), a ramp from the step on and one
    step at each kick, leaving out the edges within settle periods after a kick.
    """
    edges = np.asarray(edges, float)
    kick_times = np.asarray(kick_times, float)
    if kick_times.size == 0 or np.any(np.diff(kick_times) <= settle * period):
        raise MeasureError("kicks must be in order and further apart than the settling window")
    if edges.size < 2 * kick_times.size + degree + 3 or edges[0] > kick_times[0] or edges[-1] < kick_times[-1]:
        raise MeasureError(f"{edges.size} edges can't resolve {kick_times.size} kicks")
    since = edges[:, None] - kick_times[None, :]
    keep = ~np.any((since > 0) & (since < settle * period), axis=1)
    after = (since > settle * period)[keep]
    if np.any(np.diff(np.r_[after.sum(axis=0), 0])[:-1] == 0) or after[:, -1].sum() == 0:
        raise MeasureError("a kick has no settled edge after it before the next kick")
    scaled = np.linspace(-1, 1, edges.size)
    columns = [np.polynomial.legendre.Legendre.basis(power)(scaled) for power in range(degree + 1)]
    if step_at is not None:
        columns.append(np.clip((edges - step_at) / period, 0, None))
    columns += [(since[:, kick] > 0).astype(float) for kick in range(kick_times.size)]
    matrix = np.column_stack(columns)[keep]
    solution, *_ = np.linalg.lstsq(matrix, edges[keep] - edges[0], rcond=None)
    shifts = solution[-kick_times.size:]
    return (shifts, float(solution[degree + 1])) if step_at is not None else shifts


def kick_phases(kick_times, rises, period):
    """Phase (s, 0 to period) of each kick after the last rising crossing of the reference node before it."""
    rises = np.asarray(rises, float)
    phases = []
    for time in kick_times:
        before = rises[rises <= time]
        if before.size == 0:
            raise MeasureError(f"no rising edge before the kick at {time:.4g} s")
        phases.append((time - before[-1]) % period)
    return np.array(phases)


def periodic(phases, values, grid, period):
    """Linear interpolation of samples at phases onto grid, wrapping round the period."""
    order = np.argsort(phases)
    phases, values = np.asarray(phases)[order], np.asarray(values)[order]
    return np.interp(grid, np.r_[phases - period, phases, phases + period], np.r_[values, values, values])


# device noise at the bias points

def hold_script(points, frequencies=NOISE_FREQUENCIES):
    """The control block that holds the ring at each bias point and writes one noise spectrum a held node."""
    low, high = frequencies[0], frequencies[-1]
    decades = round(np.log10(high / low))
    lines = [".control", "set num_threads=1", "set filetype=ascii", "op", "let rfilter = v(r1_probe) * 1e6",
             "alter rr1_body = rfilter", "print rfilter", "destroy all"]
    for index, volts in enumerate(points):
        lines += [f"alter vhold_{node} = {volts[node]:.6f}" for node in HELD]
        for node in HELD:
            lines += [f"noise v(sense_{node}) vnoise_input dec 1 {low:g} {high:g} 1", "setplot noise1",
                      f"write noise_{node}_{index}.raw", "destroy all"]
    return "\n".join(lines + [".endc"]) + "\n"


def read_noise(path):
    """{generator: PSD array (A^2/Hz)} and the frequencies from an ascii raw file of one noise spectrum."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    head, found, body = text.partition("Values:\n")
    counts = re.search(r"No\. Variables:\s*(\d+)\s*\nNo\. Points:\s*(\d+)", head)
    names = re.findall(r"^\t\d+\t(\S+)\t", head, re.M)
    if not found or not counts or len(names) != int(counts.group(1)):
        raise MeasureError(f"{path} is not a noise spectrum")
    try:
        values = np.array(body.replace("\t", " ").split(), float)
    except ValueError:
        raise MeasureError(f"{path} holds values that are not numbers") from None
    variables, count = int(counts.group(1)), int(counts.group(2))
    if values.size != count * (variables + 1):
        raise MeasureError(f"{path}: expected {count} points of {variables} values")
    table = values.reshape(count, variables + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds values that are not numbers")
    spectra = dict(zip(names, table.T))
    frequency = spectra.pop("frequency")
    return frequency, {name: density ** 2 for name, density in spectra.items()
                       if name.startswith("onoise") and name != "onoise_spectrum" and np.any(density > 0)}


GENERATOR = re.compile(r"^onoise\.(?P<device>.+)\.(?P<kind>1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$"
                       r"|^onoise_(?P<resistor>.+)_(?P<rkind>thermal|1overf)$")


def device_spectra(folder, points):
    """Frequencies, and {device: {node: {"flicker": ..., "thermal": ...}}}, each points x frequencies in A^2/Hz."""
    devices = {}
    frequencies = None
    for index in range(points):
        for node in HELD:
            frequency, spectra = read_noise(folder / f"noise_{node}_{index}.raw")
            if frequencies is None:
                frequencies = frequency
            elif frequency.shape != frequencies.shape or np.any(frequency != frequencies):
                raise MeasureError("noise spectra at different frequencies")
            for name, psd in spectra.items():
                found = GENERATOR.match(name)
                if not found:
                    continue
                device = found.group("device") or found.group("resistor")
                kind = found.group("kind") or found.group("rkind")
                entry = devices.setdefault(device, {}).setdefault(node, {
                    "flicker": np.zeros((points, frequencies.size)), "thermal": np.zeros((points, frequencies.size))})
                entry["flicker" if kind == "1overf" else "thermal"][index] += psd
    if not devices:
        raise MeasureError(f"no device noise in {folder}")
    return frequencies, devices


# runs

def bias_start(bias, dco_node="vbias"):
    """An .ic line for a deck's bias cell xbias, with its DCO output on net dco_node."""
    names = {"vbp_dco": dco_node}
    return ".ic " + " ".join(f"v({names.get(node, node)})={volts:.5f}" for node, volts in bias.items()) + "\n"


def run_kicks(session, band, fine, period, bias):
    """The one kick transient: the kicks' delays and phases against xdco.a1, the supply node's mean sensitivity,
    and the ring's voltages over the cycle before the supply step."""
    name = "noise_dco_kicks"
    kicks = kick_schedule(period)
    stop = kicks[-1][1] + (KICK_SPACING + SETTLE_CYCLES) * period
    folder = session.run_folder(name)
    dco.link_stdcells(session, name)
    (folder / "kicks.spice").write_text(kick_sources(kicks, step_at=LEAD))
    (folder / "bias_start.spice").write_text(bias_start(bias))
    folder = session.simulate(name, "noise_dco_kicks", {"band": band, "fine": fine, "tstop": f"{stop:.6e}",
                                                         "tmax": KICK_STEP}, expect=["noise_kicks.txt"])
    return read_kicks(folder / "noise_kicks.txt", kicks, period, session.vdd)


def read_kicks(path, kicks, period, vdd):
    """Delays and phases of the kicks, the supply node's mean sensitivity, the bias points and the DCO's power
    (W, over whole cycles before the supply step) of one kick run."""
    time, _out, *ring, supply = read_wrdata(path, 9)
    voltages = dict(zip(HELD, ring))

    # edges of the ring node at the middle of its swing, once it has started
    quiet = (time > LEAD - 3.5 * period) & (time < LEAD)
    levels = {node: float(np.max(voltages[node][quiet]) + np.min(voltages[node][quiet])) / 2 for node in RING_NODES}
    rises = crossings(time, voltages["a1"], levels["a1"], "rise")
    before = rises[(rises > LEAD - 4.5 * period) & (rises < LEAD)]
    if before.size < 4:
        raise MeasureError(f"only {before.size} ring edges before the supply step")
    measured = float(np.mean(np.diff(before)))
    if abs(measured / period - 1) > 0.05:
        raise MeasureError(f"the ring runs at {1e-6 / measured:.1f} MHz, not the {1e-6 / period:.1f} MHz of its table")

    times = np.array([time for _node, time in kicks])
    shifts, change = kick_shifts(rises[rises > LEAD - 4 * period], times, measured, step_at=LEAD)
    phases = kick_phases(times, rises, measured)
    top_mean = change / (SUPPLY_STEP * measured)

    # bias points over the last whole cycle before the step, each ring node's rise placed within it
    start = before[-2]
    instants = start + np.arange(BIAS_POINTS) * measured / BIAS_POINTS
    points = [{node: float(np.interp(instant, time, voltages[node])) for node in HELD} for instant in instants]
    node_rises = {}
    for node in RING_NODES:
        found = crossings(time, voltages[node], levels[node], "rise")
        found = found[found >= start - 1e-15]
        if found.size == 0:
            raise MeasureError(f"ring node {node} never rises after the bias points begin")
        node_rises[node] = float((found[0] - start) % measured)
    power = mean_power(time, -supply, vdd, before[0], before[-1])
    return {"period": measured, "nodes": [node for node, _time in kicks], "shifts": shifts, "phases": phases,
            "top_mean": top_mean, "points": points, "node_rises": node_rises, "power": power}


FILTER_RESISTOR = re.compile(r"^xr1 \S+ \S+ \S+ sky130_fd_pr__res_xhigh_po_0p35 .*\bl=([0-9.e+-]+)", re.I | re.M)


def filter_resistor_length(netlist):
    """Length (um) of the gate-line driver's filter resistor xr1 in the dco_output cell of netlist."""
    try:
        text = netlist.read_text()
    except OSError as error:
        raise MeasureError(f"can't read {netlist}: {error}") from None
    cell = re.search(r"^\.subckt dco_output .*?^\.ends", text, re.I | re.M | re.S)
    found = FILTER_RESISTOR.search(cell.group(0)) if cell else None
    if not found:
        raise MeasureError(f"{netlist} has no xhigh_po_0p35 resistor xr1 in dco_output for the noise deck to copy")
    return float(found.group(1))


def run_points(session, band, fine, points, bias):
    name = "noise_dco_points"
    folder = session.run_folder(name)
    dco.link_stdcells(session, name)
    (folder / "points.spice").write_text(hold_script(points))
    folder = session.simulate(name, "noise_dco_points", {"band": band, "fine": fine, "vbn_level": bias["xbias.vbn"],
                                                          "filter_level": bias["xbias.sc_filtered"],
                                                          "r1_length": filter_resistor_length(session.netlist)},
                              expect=[f"noise_{node}_{len(points) - 1}.raw" for node in HELD])
    found = re.search(r"^rfilter\s*=\s*(\S+)", (folder / "deck.log").read_text(errors="replace"), re.M)
    try:
        resistance = float(found.group(1)) if found else 0.0
    except ValueError:
        resistance = 0.0
    if not resistance > 0:
        raise MeasureError("the noise deck printed no value for its copy of the filter resistor")
    return (*device_spectra(folder, len(points)), resistance)


# DCO phase noise

GROUPS = (("ring", re.compile(r"xstage\d\.xm[1-4]")), ("header", re.compile(r"xstage\d\.xm5")),
          ("fine DAC", re.compile(r"xfine_")), ("band bank", re.compile(r"xband\d")),
          ("gate-line driver", re.compile(r"xoutput\.|^rr1_body$")), ("bias cell", re.compile(r"xbias\.")))


def group_of(device):
    for name, pattern in GROUPS:
        if pattern.search(device):
            return name
    return "other"


def sensitivities(kicks, grid):
    """Timing sensitivity (s/C) over grid of every held node: the ring nodes from the kicked one, shifted by
    their own rising edges, and the supply node with its mean from the supply step."""
    period = kicks["period"]
    nodes = np.array(kicks["nodes"])
    shifts, phases = np.asarray(kicks["shifts"]), np.asarray(kicks["phases"])
    ring, top = nodes == "a1", nodes == "top"
    found = {}
    for node in RING_NODES:
        delay = kicks["node_rises"][node] - kicks["node_rises"]["a1"]
        found[node] = periodic(phases[ring] + delay, shifts[ring] / KICK_CHARGE, grid, period)
    supply = periodic(phases[top], shifts[top] / KICK_CHARGE, grid, period)
    found["top"] = supply - np.mean(supply) + kicks["top_mean"]
    return found


def dco_noise(kicks, frequencies, devices, grid_points=240, share=0.1):
    """Rate-of-timing PSDs (1/Hz, one-sided) of the free-running DCO by device, {device: (high, low, flicker)}.

    low holds the noise near each of frequencies that the mean sensitivity turns into rate noise there, and flicker
    the part of low that comes from the flicker generators. high is the thermal noise that reaches the rate from
    around the harmonics, taken from the highest frequency so that a filtered source gets none of it.
    """
    period = kicks["period"]
    grid = np.arange(grid_points) * period / grid_points
    instants = np.arange(BIAS_POINTS) * period / BIAS_POINTS
    sensitivity = sensitivities(kicks, grid)
    found = {}
    for device, nodes in devices.items():
        weight = {node: float(np.mean(entry["thermal"][:, -1]) + np.mean(entry["flicker"][:, -1]))
                  for node, entry in nodes.items()}
        largest = max(weight.values())
        if largest <= 0:
            continue
        connected = [node for node in HELD if weight.get(node, 0) > share * largest]
        ring = [node for node in connected if node != "top"]

        # a channel between a ring node and the supply node pushes its current out of one and into the other
        if len(ring) == 1:
            parts = [(nodes[ring[0]], sensitivity[ring[0]] - (sensitivity["top"] if "top" in connected else 0))]
        else:
            parts = [(nodes[node], sensitivity[node]) for node in connected]
        high = 0.0
        low = np.zeros(len(frequencies))
        flicker = np.zeros(len(frequencies))
        for entry, curve in parts:
            top = periodic(instants, entry["thermal"][:, -1], grid, period).clip(0)
            high += float(np.mean(curve ** 2 * top) - np.mean(curve * np.sqrt(top)) ** 2)
            for index in range(len(frequencies)):
                for kind in ("flicker", "thermal"):
                    amplitude = np.sqrt(periodic(instants, entry[kind][:, index], grid, period).clip(0))
                    rate = float(np.mean(curve * amplitude)) ** 2
                    low[index] += rate
                    if kind == "flicker":
                        flicker[index] += rate
        found[device] = (high, low, flicker)
    if not found:
        raise MeasureError("no device of the DCO has noise")
    return found


def power_law(frequencies, values, offsets):
    """values at frequencies, carried to offsets along straight lines in log-log, extended at both ends."""
    logs, levels = np.log10(frequencies), np.log10(np.maximum(values, 1e-300))
    inside = np.interp(np.log10(offsets), logs, levels)
    low_slope = (levels[1] - levels[0]) / (logs[1] - logs[0])
    high_slope = (levels[-1] - levels[-2]) / (logs[-1] - logs[-2])
    inside = np.where(np.log10(offsets) < logs[0], levels[0] + low_slope * (np.log10(offsets) - logs[0]), inside)
    inside = np.where(np.log10(offsets) > logs[-1], levels[-1] + high_slope * (np.log10(offsets) - logs[-1]), inside)
    return 10 ** inside


def timing_psd(high, low, frequencies, offsets):
    """One-sided timing PSD (s^2/Hz) of a free-running oscillator from its rate PSDs."""
    rate = high + power_law(frequencies, low, offsets)
    return rate / (2 * np.pi * np.asarray(offsets)) ** 2


def dbc(timing, carrier):
    """Single-sideband phase noise (dBc/Hz) of a timing PSD (s^2/Hz, one-sided) on a carrier."""
    return 10 * np.log10((2 * np.pi * carrier) ** 2 * np.asarray(timing) / 2)


# loop

LATE_SHARE = 0.35


def correction(offsets, step=PROPORTIONAL_STEP, integral=INTEGRAL_SHARE, reference=REFERENCE):
    """Edge movement (s) per detector decision at each offset: proportional and integral paths, the DCO's phase
    integration, and the logic's latency. A code set at +6.5 ns moves the next edge by 0.35 of a full cycle's
    worth and every later edge fully."""
    back = np.exp(-2j * np.pi * np.asarray(offsets, float) / reference)
    path = 1 + integral / (1 - back)
    return step * path * (LATE_SHARE * back + (1 - LATE_SHARE) * back ** 2) / (1 - back)


def stable(gain, step=PROPORTIONAL_STEP, integral=INTEGRAL_SHARE):
    """Whether the linearised loop with detector gain (1/s) has every closed-loop pole inside the unit circle."""
    # 1 + g*(1 + a/(1-b))*(c*b + (1-c)*b^2)/(1-b) = 0 with b = 1/z, times (1-b)^2 z^3
    g, a, c = gain * step, integral, LATE_SHARE
    one_minus_b_squared = np.array([1.0, -2.0, 1.0])
    numerator = np.polymul([1 + a, -1.0], [c, 1 - c])
    polynomial = np.polyadd(np.r_[one_minus_b_squared, 0.0], g * np.r_[0.0, numerator])
    return bool(np.all(np.abs(np.roots(polynomial)) < 1))


def stable_gain(gain, margin=0.9):
    """gain, or margin times the largest stable detector gain when gain itself would make the loop unstable."""
    if stable(gain):
        return gain
    low, high = 0.0, gain
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if stable(middle) else (low, middle)
    return margin * low


def loop_noise(offsets, dco_timing, input_jitter, gain, reference=REFERENCE):
    """Output timing PSDs (s^2/Hz, one-sided) by source of the loop linearised at detector gain (1/s).

    dco_timing is the free-running DCO's timing PSD at offsets, input_jitter {source: rms per reference edge (s)}.
    """
    if not stable(gain):
        raise MeasureError(f"the linearised loop is unstable at a detector gain of {gain * 1e-12:.3g} per ps")
    path = correction(np.asarray(offsets, float), reference=reference)
    closed = gain * path / (1 + gain * path)
    found = {"dco": np.abs(1 / (1 + gain * path)) ** 2 * dco_timing}
    for source, jitter in input_jitter.items():
        found[source] = np.abs(closed) ** 2 * 2 * jitter ** 2 / reference
    found["bang-bang quantization"] = np.abs(path / (1 + gain * path)) ** 2 * 2 * (1 - 2 / np.pi) / reference
    return found


def synthesised(offsets, timing, cycles, generator, reference=REFERENCE):
    """A timing sequence (s) at the reference edges with the one-sided PSD timing (s^2/Hz) at offsets."""
    frequency = np.fft.rfftfreq(cycles, 1 / reference)[1:]
    density = power_law(offsets, timing, frequency)
    spectrum = np.sqrt(cycles * reference * density / 4) * (generator.standard_normal(frequency.size)
                                                            + 1j * generator.standard_normal(frequency.size))
    return np.fft.irfft(np.r_[0, spectrum], cycles)


# The logic's tracking gains, beta in fine LSB and alpha in 1/64 LSB as its integrator holds them. The DCO's
# exact frequency is put midway between two fine codes, which gives the largest limit cycle.
TRACK_BETA = 2
FINE_FRACTION = 64
FINE_CENTRE = 0.5


def bang_bang(dco_timing_sequence, input_sequence, step=PROPORTIONAL_STEP, integral=INTEGRAL_SHARE, centre=FINE_CENTRE):
    """Output timing error and detector input of the loop, cycle by cycle: sign detector, the logic's PI filter
    with its integrator in 1/64 LSB and its fine code rounded, the DCO's phase integration with the logic's
    latency. step is the proportional step's edge movement a reference period, integral the share of it that
    the integrator takes."""
    lsb = step / TRACK_BETA
    alpha = int(round(integral * TRACK_BETA * FINE_FRACTION))
    beta = TRACK_BETA * FINE_FRACTION
    cycles = len(dco_timing_sequence)
    output, error = np.empty(cycles), np.empty(cycles)
    correction_sum = 0.0
    integrator = int(np.floor(centre * FINE_FRACTION))
    previous = 0.0
    for index in range(cycles):
        output[index] = dco_timing_sequence[index] + correction_sum
        error[index] = input_sequence[index] - output[index]
        decision = 1 if error[index] > 0 else -1
        integrator += alpha * decision
        fine = (integrator + beta * decision + FINE_FRACTION // 2) // FINE_FRACTION - centre
        correction_sum += lsb * (LATE_SHARE * fine + (1 - LATE_SHARE) * previous)
        previous = fine
    return output, error


def dtc_rounding(cycles, lsb, generator):
    """Delay errors (s) of the DTC code as the logic rounds it, with a dither of up to one code: a code whose
    exact value lies a share f above a whole code rounds up with probability f, a variance of LSB^2/6."""
    fraction = generator.random(cycles)
    return ((generator.random(cycles) < fraction) - fraction) * lsb


def band_jitter(sequence, reference=REFERENCE, band=JITTER_BAND):
    """Rms (s) of a timing sequence at the reference edges over band, from a Hann-windowed periodogram."""
    window = np.hanning(len(sequence))
    spectrum = np.abs(np.fft.rfft((sequence - np.mean(sequence)) * window)) ** 2
    frequency = np.fft.rfftfreq(len(sequence), 1 / reference)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    return float(np.sqrt(2 * np.sum(spectrum[inside]) / np.sum(window ** 2) / len(sequence)))


def bandwidth(gain, reference=REFERENCE):
    """Offset (Hz) at which the closed-loop response to the detector input falls 3 dB."""
    offsets = np.logspace(3, np.log10(reference / 2), 2000)
    path = correction(offsets)
    closed = np.abs(gain * path / (1 + gain * path)) ** 2
    below = np.nonzero(closed < 0.5)[0]
    return float(offsets[below[0]]) if below.size else reference / 2


# edge noise of the reference buffer, DTC and detector

BIAS_SETTLE = 0.5e-6
BIAS_STEP = "100p"
BIAS_NODES = ["vbp_dco", "vbp_dtc", "xbias.vbn", "xbias.sc_node", "xbias.sc_filtered"]
EDGE_SETTLE = 30e-9
EDGE_PERIODS = 6
EDGE_STEP = "50p"
EDGE_NAMES = ["ref_in", "ref", "clk_logic", "start", "dtc_out", "ramp", "sensed_b", "idle", "clkb", "clkd",
              "sc_filtered", "vbp_dtc"]
PERIOD = 1 / REFERENCE
STAGES = {
    "sense": ("dtc", "ramp", "rise"),
    "first": ("reference", "ref_in", "rise"),
    "second": ("reference", "clk_logic", "fall"),
    "clock": ("detector", "ref", "rise"),
    "delay": ("detector", "clkb", "fall"),
    "data": ("detector", "dtc_out", "rise"),
}


def slope_at(time, value, level, edge, after):
    """Slope (V/s) of value at its first crossing of level in the given direction after time after."""
    found = crossings(time, value, level, edge)
    found = found[found > after]
    if found.size == 0:
        raise MeasureError(f"no {edge} crossing of {level:.3g} V after {after:.4g} s")
    index = int(np.searchsorted(time, found[0]))
    return abs(float((value[index] - value[index - 1]) / (time[index] - time[index - 1]))), float(found[0])


def read_edges(path, vdd, settle=EDGE_SETTLE, periods=EDGE_PERIODS):
    """LSB, ramp time and current-holding levels of the DTC, and the input slopes of every edge stage, from the
    last two reference periods of the edge run (code 0, then code 128)."""
    time, *waves = read_wrdata(path, len(EDGE_NAMES))
    wave = dict(zip(EDGE_NAMES, waves))
    half = vdd / 2
    starts = crossings(time, wave["start"], half, "rise")
    outs = crossings(time, wave["dtc_out"], half, "rise")
    starts = starts[starts > settle]
    if starts.size < periods - 1:
        raise MeasureError(f"{starts.size} divider edges after settling, {periods - 1} expected")
    delays = []
    for edge in starts[-4:]:
        after = outs[(outs > edge) & (outs < edge + PERIOD)]
        if after.size != 1:
            raise MeasureError(f"the divider edge at {edge:.4g} s has {after.size} DTC edges")
        delays.append(after[0] - edge)
    # starts[-4] and starts[-2] see code 0, the others code 128
    code_zero = float(np.mean(delays[0::2]))
    lsb = (code_zero - float(np.mean(delays[1::2]))) / 128
    if not lsb > 0:
        raise MeasureError(f"the DTC delay does not fall as its code rises (LSB {lsb * 1e12:.3g} ps)")

    # the ramp of the last code-0 period: from its start to the sense inverter's trip
    start = starts[-2]
    trip = outs[(outs > start) & (outs < start + PERIOD)][0]
    ramp = (time > start) & (time < trip)
    low = float(np.min(wave["ramp"][ramp]))
    begin = time[ramp][np.argmax(wave["ramp"][ramp] > low + 0.02)]
    sensed = crossings(time, wave["sensed_b"], half, "fall")
    sensed = sensed[(sensed > begin) & (sensed < trip)]
    if sensed.size != 1:
        raise MeasureError(f"the sense inverter trips {sensed.size} times in the last code-0 ramp")
    middle = (begin + sensed[0]) / 2
    levels = {name: float(np.interp(middle, time, wave[name])) for name in ("ramp", "idle", "start", "clk_logic",
                                                                           "sc_filtered")}
    levels["sense"] = float(np.interp(sensed[0], time, wave["ramp"]))
    slopes = {}
    for stage, (_block, node, edge) in STAGES.items():
        level = levels["ramp"] if stage == "sense" else half
        slopes[stage] = slope_at(time, wave[node], level, edge, begin if stage == "sense" else start)[0]
    return {"lsb": lsb, "ramp_time": float(sensed[0] - begin), "levels": levels, "slopes": slopes}


def settled_bias(session):
    """The bias cell's node voltages over the last reference period of a settling run."""
    dco.link_stdcells(session, "noise_bias_settle")
    folder = session.simulate("noise_bias_settle", "noise_bias_settle", {"stop": BIAS_SETTLE, "tmax": BIAS_STEP},
                              expect=["noise_bias.txt"])
    time, *nodes = read_wrdata(folder / "noise_bias.txt", len(BIAS_NODES))
    last = time >= time[-1] - PERIOD
    return {name: float(np.mean(volts[last])) for name, volts in zip(BIAS_NODES, nodes)}


def run_edges(session, bias):
    folder = session.run_folder("noise_edges_run")
    dco.link_stdcells(session, "noise_edges_run")
    (folder / "bias_start.spice").write_text(bias_start(bias, "vbp_dco"))
    stop = EDGE_SETTLE + EDGE_PERIODS * PERIOD + 2e-9
    folder = session.simulate("noise_edges_run", "noise_edges_run",
                              {"settle": EDGE_SETTLE, "stop": f"{stop:.6e}", "tmax": EDGE_STEP},
                              expect=["noise_edges.txt"])
    return read_edges(folder / "noise_edges.txt", session.vdd)


def spectrum(path):
    """Frequencies, output and input-referred noise densities (V or A per root Hz) of one noise analysis."""
    frequency, spectra = read_noise(path)
    text = open(path).read()
    head, _found, body = text.partition("Values:\n")
    names = re.findall(r"^\t\d+\t(\S+)\t", head, re.M)
    values = np.array(body.replace("\t", " ").split(), float).reshape(frequency.size, len(names) + 1)[:, 1:]
    table = dict(zip(names, values.T))
    if "onoise_spectrum" not in table or "inoise_spectrum" not in table:
        raise MeasureError(f"{path} has no total noise spectrum")
    return frequency, table["onoise_spectrum"], table["inoise_spectrum"]


def crossing_jitter(frequency, output, referred, slope, low=JITTER_BAND[0]):
    """Rms edge jitter (s) of a stage held at its crossing: output noise over the band above low, referred to the
    input by the low-frequency gain, over the input slope (V/s)."""
    gain = output[0] / referred[0]
    band = frequency >= low
    if np.count_nonzero(band) < 2 or not gain > 0 or not slope > 0:
        raise MeasureError("a crossing needs a gain, a slope and a noise spectrum above the band's lower edge")
    return float(np.sqrt(np.trapezoid(output[band] ** 2, frequency[band])) / gain / slope)


def ramp_jitter(frequency, current_density, ramp_time, current, low=JITTER_BAND[0]):
    """Rms jitter (s) of a constant-current ramp of ramp_time: the noise charge of the current over the ramp,
    integrated above low, over the current (A). Above the last frequency the noise is taken as white."""
    turn = 1 / ramp_time
    offsets = np.unique(np.concatenate([np.logspace(np.log10(low), np.log10(0.1 * turn), 400),
                                        np.linspace(0.1 * turn, 20 * turn, 4000)]))
    density = power_law(frequency, current_density ** 2, np.minimum(offsets, frequency[-1]))
    window = (np.sin(np.pi * offsets * ramp_time) / (np.pi * offsets)) ** 2
    charge = np.trapezoid(density * window, offsets)

    # far above 1/ramp_time the window averages to 1/(2 pi^2 f^2)
    charge += current_density[-1] ** 2 / (2 * np.pi ** 2 * offsets[-1])
    return float(np.sqrt(charge) / abs(current))


def run_edge_noise(session, edges):
    """Per-edge jitter (s) of the DTC, the reference buffer and the detector, the DTC's ramp current, and each
    stage's own share."""
    levels = edges["levels"]
    params = {"start_level": levels["start"], "clear_level": levels["clk_logic"], "ramp_level": levels["ramp"],
              "idle_level": levels["idle"], "filter_level": levels["sc_filtered"], "sense_level": levels["sense"]}
    dco.link_stdcells(session, "noise_edges")
    folder = session.simulate("noise_edges", "noise_edges", {key: f"{value:.6f}" for key, value in params.items()},
                              expect=["noise_ramp.raw", "noise_sense.raw"])
    found = re.search(r"^\s*ramp_current\s*=\s*(\S+)", (folder / "deck.log").read_text(errors="replace"), re.M)
    if not found:
        raise MeasureError("the edge noise run printed no ramp current")
    current = abs(float(found.group(1)))
    frequency, density, _referred = spectrum(folder / "noise_ramp.raw")
    stages = {"ramp": ramp_jitter(frequency, density, edges["ramp_time"], current)}

    dco.link_stdcells(session, "noise_inverters")
    inverters = session.simulate("noise_inverters", "noise_inverters",
                                 expect=[f"noise_{stage}.raw" for stage in STAGES if stage != "sense"])
    for stage in STAGES:
        frequency, output, referred = spectrum((folder if stage == "sense" else inverters) / f"noise_{stage}.raw")
        stages[stage] = crossing_jitter(frequency, output, referred, edges["slopes"][stage])
    blocks = {}
    for stage, jitter in stages.items():
        block = "dtc" if stage == "ramp" else STAGES[stage][0]
        blocks[block] = float(np.hypot(blocks.get(block, 0.0), jitter))
    return blocks, current, stages


# budget

OFFSETS = np.logspace(np.log10(JITTER_BAND[0]), np.log10(JITTER_BAND[1]), 121)
CONTRIBUTORS = 8
# the DCO's noise raised by these steps shows the jitter row's margin
DCO_MARGINS_DB = (3, 6)
LOOP_CYCLES = 1 << 17
LOOP_SEED = 1


def reference_jitter(floor_dbc=REFERENCE_FLOOR_DBC, reference=REFERENCE, band=JITTER_BAND):
    """Rms jitter (s) of a reference with a flat phase-noise floor over the band."""
    return float(np.sqrt(2 * 10 ** (floor_dbc / 10) * (band[1] - band[0])) / (2 * np.pi * reference))


def dco_excess(noise, frequencies, offsets=OFFSETS):
    """White rate PSD (1/Hz) of the free-running DCO and its excess over white at offsets.

    The white part is the noise from around the harmonics plus the thermal part of the low-offset noise at the
    highest frequency. The excess is the flicker part, carried along its own power law, and whatever thermal noise
    a filter lifts above that level at lower offsets.
    """
    high = sum(value[0] for value in noise.values())
    low = sum(value[1] for value in noise.values())
    flicker = sum(value[2] for value in noise.values())
    thermal = np.maximum(low - flicker, 0.0)
    white = high + thermal[-1]
    lifted = np.clip(power_law(frequencies, thermal, offsets) - thermal[-1], 0.0, None)
    return white, power_law(frequencies, flicker, offsets) + lifted


def dco_sources(noise, frequencies, period, offsets=OFFSETS):
    """DCO rows of noise_sources.csv: white and flicker period jitter, flicker corner and slope."""
    white, excess = dco_excess(noise, frequencies, offsets)
    above = np.nonzero(excess < white)[0]
    corner = float(offsets[above[0]]) if above.size else float(offsets[-1])
    # slope over the decade either side of 100 kHz
    ends = np.interp([4.0, 6.0], np.log10(offsets), np.log10(np.maximum(excess, 1e-300)))
    slope = float((ends[1] - ends[0]) / 2)
    return [("dco", "white_period_jitter", np.sqrt(white * period / 2) * 1e12, "ps"),
            ("dco", "flicker_period_jitter", period * np.sqrt(np.trapezoid(excess, offsets)) * 1e12, "ps"),
            ("dco", "flicker_corner", corner, "Hz"),
            ("dco", "flicker_rate_slope", slope, "")]


def figure_of_merit(phase_noise, offset, carrier, power):
    """Oscillator figure of merit (dBc/Hz) of phase noise (dBc/Hz) at offset (Hz) on carrier (Hz) at power (W)."""
    if not (offset > 0 and carrier > 0 and power > 0):
        raise MeasureError(f"a figure of merit needs a positive offset, carrier and power, not {offset!r}, "
                           f"{carrier!r}, {power!r}")
    return float(phase_noise - 20 * np.log10(carrier / offset) + 10 * np.log10(power / 1e-3))


def contributors(noise, frequencies, rejection, carrier=CARRIER, offsets=OFFSETS, count=CONTRIBUTORS):
    """The DCO's largest noise sources, largest first: (device, group, free-running dBc/Hz at 1 MHz, flicker share
    there, in-loop jitter in ps)."""
    rows = []
    for device, (high, low, flicker) in noise.items():
        timing = timing_psd(high, low, frequencies, offsets)
        rate = high + power_law(frequencies, low, np.array([1e6]))[0]
        share = power_law(frequencies, flicker, np.array([1e6]))[0] / rate if rate > 0 else 0.0
        in_loop = integrated_jitter(offsets, dbc(np.maximum(rejection * timing, 1e-300), carrier), carrier)
        level = float(dbc(np.interp(1e6, offsets, timing), carrier))
        rows.append((device_name(device), group_of(device), level, float(share), in_loop * 1e12))
    return sorted(rows, key=lambda row: row[4], reverse=True)[:count]


def device_name(device):
    """A device's instance path, without the kit model's own level."""
    if device == "rr1_body":
        return "xdco.xoutput.xr1 (body)"
    return re.sub(r"^[mr]\.|\.msky130_fd_pr__\w+$", "", device)


def contributor_table(rows):
    """The contributor rows as comment lines of the bench's output."""
    lines = ["* DCO noise by device, largest first (estimate)",
             f"* {'device':<28} {'group':<17} {'dBc/Hz at 1 MHz':>15} {'flicker':>8} {'in loop (ps)':>12}"]
    lines += [f"* {device:<28} {group:<17} {level:15.1f} {share:8.0%} {jitter:12.3f}"
              for device, group, level, share, jitter in rows]
    return "\n".join(lines)


def write_rows(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])


def measure(session):
    if session.corner not in ESTIMATE_CORNERS:
        return {}
    spent = child_cpu_seconds()
    folder = session.run_folder("noise_budget")

    # DCO at the channel: kicks, then device noise at the bias points of the cycle
    table = channel_table(session)
    band, fine = dco.preset_for(table, CARRIER)
    codes = table[band]
    period = 1 / float(np.interp(fine, sorted(codes), [codes[code] for code in sorted(codes)]))
    bias = settled_bias(session)
    kicks = run_kicks(session, band, fine, period, bias)
    frequencies, devices, filter_resistance = run_points(session, band, fine, kicks["points"], bias)
    noise = dco_noise(kicks, frequencies, devices)
    groups = {}
    for device, (high, low, _flicker) in noise.items():
        high_sum, low_sum = groups.get(group_of(device), (0.0, 0.0))
        groups[group_of(device)] = (high_sum + high, low_sum + low)
    free = {group: timing_psd(high, low, frequencies, OFFSETS) for group, (high, low) in groups.items()}
    dco_timing = sum(free.values())

    # the other blocks' edges
    edges = run_edges(session, bias)
    blocks, _current, stages = run_edge_noise(session, edges)
    inputs = {"reference": float(np.hypot(reference_jitter(), blocks["reference"])), "dtc": blocks["dtc"],
              "detector": blocks["detector"]}

    # the loop, cycle by cycle with seeded noise, and without noise for its limit cycle
    generator = np.random.default_rng(LOOP_SEED)
    drift = synthesised(OFFSETS, dco_timing, LOOP_CYCLES, generator)
    edge_noise = sum(generator.standard_normal(LOOP_CYCLES) * jitter for jitter in inputs.values())
    edge_noise += dtc_rounding(LOOP_CYCLES, edges["lsb"], generator)
    output, error = bang_bang(drift, edge_noise)
    quiet, _error = bang_bang(np.zeros(LOOP_CYCLES), np.zeros(LOOP_CYCLES))

    # shares from the loop linearised at the detector gain of the in-band jitter at its input
    inputs["dtc quantization"] = edges["lsb"] / np.sqrt(12)
    # A limit cycle larger than the random jitter would ask for an unstable linear gain, so the gain is capped.
    error_in_band = band_jitter(error)
    gain = stable_gain(np.sqrt(2 / np.pi) / error_in_band)
    shaped = loop_noise(OFFSETS, dco_timing, inputs, gain)
    rejection = shaped["dco"] / dco_timing
    total = sum(shaped.values())

    def jitter(psd):
        return integrated_jitter(OFFSETS, dbc(psd, CARRIER), CARRIER) * 1e12

    figures = {"noise_loop_jitter_ps": band_jitter(output) * 1e12, "noise_linear_jitter_ps": jitter(total)}
    for source, psd in shaped.items():
        figures["noise_share_" + re.sub(r"\W+", "_", source) + "_ps"] = jitter(psd)
    for group, psd in free.items():
        figures["noise_share_dco_" + re.sub(r"\W+", "_", group) + "_ps"] = jitter(rejection * psd)
    figures["noise_limit_cycle_ps"] = band_jitter(quiet) * 1e12
    figures["noise_detector_input_ps"] = error_in_band * 1e12
    figures["noise_gain_capped"] = float(gain < np.sqrt(2 / np.pi) / error_in_band)
    figures["noise_loop_bandwidth_mhz"] = bandwidth(gain) / 1e6
    figures["noise_dco_free_1mhz_dbc"] = float(dbc(np.interp(1e6, OFFSETS, dco_timing), CARRIER))
    figures["noise_dco_power_mw"] = kicks["power"] * 1e3
    figures["noise_filter_resistor_kohm"] = filter_resistance / 1e3
    figures["noise_dco_fom_dbc"] = figure_of_merit(figures["noise_dco_free_1mhz_dbc"], 1e6, CARRIER, kicks["power"])
    figures["noise_dco_free_jitter_ps"] = jitter(dco_timing)

    # the same loops with more DCO noise
    for step in DCO_MARGINS_DB:
        louder, louder_error = bang_bang(drift * 10 ** (step / 20), edge_noise)
        louder_gain = stable_gain(np.sqrt(2 / np.pi) / band_jitter(louder_error))
        louder_shaped = loop_noise(OFFSETS, dco_timing * 10 ** (step / 10), inputs, louder_gain)
        figures[f"noise_jitter_dco_plus{step}db_ps"] = band_jitter(louder) * 1e12
        figures[f"noise_linear_jitter_dco_plus{step}db_ps"] = jitter(sum(louder_shaped.values()))

    # largest sources of the DCO's own noise
    largest = contributors(noise, frequencies, rejection)
    print(contributor_table(largest))
    write_rows(folder / "dco_contributors.csv", ["device", "group", "free_1mhz_dbc", "flicker_share", "in_loop_ps"],
               largest)

    # files for the model and the phase-noise plot
    rows = dco_sources(noise, frequencies, kicks["period"])
    rows += [(source, "white_jitter", inputs[source] * 1e12, "ps") for source in ("reference", "dtc", "detector")]
    write_rows(folder / "noise_sources.csv", ["source", "kind", "value", "unit"], rows)
    names = list(shaped)
    write_rows(folder / "phase_noise.csv", ["offset_hz", "dco_free_dbc", "total_dbc"]
               + [re.sub(r"\W+", "_", name) + "_dbc" for name in names],
               [[float(offset), float(dbc(dco_timing[index], CARRIER)), float(dbc(total[index], CARRIER))]
                + [float(dbc(shaped[name][index], CARRIER)) for name in names]
                for index, offset in enumerate(OFFSETS)])
    write_rows(folder / "edge_stages.csv", ["stage", "jitter_ps"],
               [(stage, value * 1e12) for stage, value in stages.items()])

    figures["noise_budget_cpu_s"] = child_cpu_seconds() - spent
    return figures

"""Closed loop at N.frac = 9.95 in the specification's two-run form.

The settling run has the DCO and divider as behavioural models fitted at the corner, with the
reference buffer, bias, DTC and detectors on transistors. The transistor run has every analog
block on transistors for ten reference cycles, started near lock.
"""

from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bench import dco, dtc, model
from bench.bias import SETTLED_NODES
from bench import measure as waves
from bench.measure import MeasureError
from bench.session import BenchError, child_cpu_seconds, ROOT

REFERENCE_PERIOD = 10e-9
CHANNEL = 9.95
START_ERROR = 100e-12
# The ten transistor cycles start in lock, just late enough that the first decisions read late
TRANSISTOR_AIM = 10e-12
STEP = 150e-12
STEP_CYCLE = 60
# The edge is back inside the window 13 to 23 cycles after the step, so 200 cycles leave over 100 in lock
CYCLES = 200
TRANSISTOR_CYCLES = 10
WINDOW = 100e-12
EDGE = 40e-12
RESET_CYCLES = 1

# The DCO's input filter and gate line, loaded as in the loop in the DTC fit run, and named as in the loop
DCO_INPUT_NODES = ["xdco.xoutput.vbias_filtered", "xdco.vgate"]

# The DTC fit's bias run at a 1 ns step, then its fine run from that state
BIAS_SETTLE = 0.6e-6
DTC_SETTLE = 40e-9

# The DCO bench's bias nodes by their names in the loop
DCO_BENCH_NODES = {"vbias": "vbp_dco"}
# Bands on either side of the channel's band that the loop's own sweep runs at fine 128
WINDOW_BANDS = 2

# The reference-gap check: the ten-cycle run's long reference cycle (tt, clean-clone run of 279fc98) and the tt
# preset band with its trimmed fine code from that run
GAP = 17.3e-9
GAP_CODE = (20, 146)

# The settling run's fastest analog clock is the reference, so 100 steps a cycle is 100 ps
SETTLING_STEP = "100p"

# The transistor runs keep a regular reference, and their ten cycles start at this reference edge
TEN_FIRST = 6
# Logic edges from the reset's release to the divider's release: two for the reset synchroniser, then the preset count
PRESET_EDGES = 18
RESET_RELEASE = RESET_CYCLES * REFERENCE_PERIOD + 2e-9 + EDGE / 2
# Logic edge to the first trip, and the logic's enable of the DCO from the start (tt, clean-clone run of 951e287).
# Only the first aim run and the trim lean on them.
TRIP_AFTER_LOGIC = 12.75e-9
LOGIC_ENABLE = 6.15e-9
LOGIC_DELAY = 0.49e-9
# The logic clock follows the reference inverted, this much later
CLOCK_LAG = 0.17e-9
# The bench's extra logic edges come while the reference is high after the reset's release
BURST_START = 12.3e-9
BURST_SPACING = 0.14e-9
BURST_WIDTH = 50e-12
# A bench edge keeps this far from the logic clock's own edges
CLOCK_CLEARANCE = 0.4e-9
# The divider must take the planned DCO edge, so its release keeps this far from the DCO's edges
RELEASE_MARGIN = 0.2e-9
# The DCO starts this long after the logic's enable in the first aim run, so the later runs can move it either way
AIM_DCO_DELAY = 0.5e-9
LEAST_DCO_DELAY = 10e-12
# A later DCO start moves its edges 40 ns on by less than the move at slow corners (about 0.6 at ss), so the check
# runs measure the gain, and a start is checked again until it misses by at most CHECK_MISS
START_GAIN = (0.3, 1.5)
GAIN_LEAST_MOVE = 50e-12
CHECK_MISS = 30e-12
CHECK_RUNS = 4
# Settling cycles whose mean edge error gives the detector's lock point
LOCK_POINT_CYCLES = 100

# The DCO in place creeps by about 0.3% for some 250 ns after it starts (988 MHz at 60 ns, 990.5 MHz at 280 ns at
# tt), because the running ring pulls the bias cell's vbp_dco about 2 mV below where it sits with the ring stopped.
# The trim run goes on to 300 ns, and the transistor runs start from its vbp_dco and DCO input, taken just after a
# reference edge as every loop run starts.
TRIM_STOP = 300e-9
STATE_LAG = 0.5e-9
CREEP_WINDOW = (60e-9, 160e-9)
TRIM_STATE_NODES = ["xdco.xoutput.vbias_filtered", "vbp_dco"]


def bits(name, value, width, vdd):
    if not 0 <= value < 1 << width:
        raise BenchError(f"preset {name} = {value} does not fit {width} bits")
    return [f"v{name}{bit} {name}{bit} 0 {vdd if value >> bit & 1 else 0}" for bit in range(width)]


def reference_edges(rising):
    """PWL points of a reference with the given rising edges and a falling edge half a period after each.

    The reference starts high and falls half a period before the first rising edge, as if a cycle were under way,
    because the bias cell starts from a state taken just after a rising edge.
    """
    fall = rising[0] - REFERENCE_PERIOD / 2
    if fall < EDGE:
        raise BenchError("the first reference edge comes too early")
    points = [(0.0, 1), (fall, 1), (fall + EDGE, 0)]
    for edge in rising:
        for time, level in ((edge, 0), (edge + EDGE, 1), (edge + REFERENCE_PERIOD / 2, 1), (edge + REFERENCE_PERIOD / 2 + EDGE, 0)):
            if time <= points[-1][0]:
                raise BenchError("reference edges overlap")
            points.append((time, level))
    return points


def reference_source(points, vdd):
    return "vref ref_source 0 pwl(" + " ".join(f"{time:.6e} {level * vdd:g}" for time, level in points) + ")"


def stimulus(points, presets, vdd, bias, prefix):
    lines = ["* reference, reset and presets of this run"]
    lines.append(reference_source(points, vdd))
    release = RESET_CYCLES * REFERENCE_PERIOD + 2e-9
    lines.append(f"vrst rst_n 0 pwl(0 0 {release:.6e} 0 {release + EDGE:.6e} {vdd})")
    band, fine, k = presets
    lines += bits("preset_band", band, 5, vdd) + bits("preset_fine", fine, 8, vdd) + bits("preset_k", k, 12, vdd)

    # The bias cell's filter takes about 0.5 us to settle, so its nodes start where the DTC fit left them
    lines.append(initial_conditions(bias, prefix))
    return "\n".join(lines) + "\n"


def initial_conditions(nodes, prefix=""):
    return ".ic " + " ".join(f"v({prefix}{node})={volts:.5f}" for node, volts in nodes.items())


def link(folder, name, target):
    path = folder / name
    if path.is_symlink() or path.exists():
        path.unlink()
    if not target.exists():
        raise BenchError(f"{target} is missing: run make first")
    path.symlink_to(target)


def fitted_oscillator(table):
    """A d_osc model whose control is band * 256 + fine, through the loop bench's codes of every band."""
    controls, frequencies = [], []
    for band, codes in sorted(table.items()):
        for fine in sorted(codes):
            controls.append(band * 256 + fine)
            frequencies.append(codes[fine])
    if any(np.diff(controls) <= 0):
        raise MeasureError("the DCO table's codes are not in order")
    return (".model dco_fitted d_osc(cntl_array=[" + " ".join(f"{control:d}" for control in controls) + "]\n"
            "+ freq_array=[" + " ".join(f"{frequency:.6e}" for frequency in frequencies) + "]\n"
            "+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)\n")


def burst_source(pulses, vdd):
    points = [(0.0, 0)]
    for start, end in pulses:
        points += [(start, 0), (start + 10e-12, 1), (end, 1), (end + 10e-12, 0)]
    if any(later <= earlier for (earlier, _), (later, _) in zip(points[1:-1], points[2:])):
        raise BenchError("the bench's logic edges overlap")
    return "vburst burst 0 pwl(" + " ".join(f"{time:.6e} {level * vdd:g}" for time, level in points) + ")"


def run_transistors(session, name, points, presets, stop, bias, pulses, dco_delay):
    folder = session.run_folder(name)
    link(folder, "laitro_cosim.so", ROOT / "build" / "cosim" / "laitro_cosim.so")
    dco.link_stdcells(session, name)
    text = stimulus(points, presets, session.vdd, bias, "xana.") + burst_source(pulses, session.vdd) + "\n"
    (folder / "stimulus.spice").write_text(text)
    params = {"tstop": f"{stop:.6e}", "tmax": "20p", "dco_delay": f"{dco_delay:.4e}"}
    folder = session.simulate(name, "loop", params, minutes=90, expect=["loop.txt"])
    names = ["ref_in", "ref", "dtc_out", "dco_out", "divider_reset", "lock", "supply", "clk_out", "div_out", "early",
             "modulus0", "modulus1", "modulus2", "fb0", "fb1", "fb2"] + [f"ft{line}" for line in range(31)]
    names += ["clk_logic", "hold"]
    return dict(zip(["time"] + names, waves.read_wrdata(folder / "loop.txt", len(names))))


def model_inputs(session, name, table, lsb, start):
    """A folder of block results for the model: this bench's band table and the DTC as a line through its
    two measured codes, which is all of the curve that the loop bench measures."""
    folder = session.run_folder(name)
    (folder / "dco").mkdir(exist_ok=True)
    (folder / "dtc").mkdir(exist_ok=True)
    dco.write_table(model_table(table), folder / "dco" / "dco_table.csv")
    codes = np.arange(256)
    np.savetxt(folder / "dtc" / "dtc_curve.csv", np.column_stack([codes, (start - codes * lsb) * 1e12]), delimiter=",",
               fmt=["%d", "%.3f"], header="code,delay_ps", comments="")
    return folder


def model_table(table):
    """The band table with fine 128 in every band, as the model's corner file needs.

    Bands outside the sweep's window carry fine 128 on the line between their end codes, which is how the model
    itself takes a band measured at its end codes alone.
    """
    full = {}
    for band, codes in table.items():
        if not {0, dco.FINE_MAX} <= set(codes):
            raise MeasureError(f"band {band} lacks an end code")
        full[band] = dict(codes)
        full[band].setdefault(128, codes[0] + (codes[dco.FINE_MAX] - codes[0]) * 128 / dco.FINE_MAX)
    return full


def model_ten_cycles(session, inputs, presets, latency, lock_point, start_error, cycles=TRANSISTOR_CYCLES):
    """Edge errors of the model over the ten transistor cycles, from their presets and first edge error.

    The model takes this bench's band table, DTC line, divider latency and detector lock point, without noise, so
    the comparison sees the transistor DCO against the band table. This bench measures no fine-step response, so the
    model's DCO steps at once. The model's cycle 0 is the start edge, at the given error.
    """
    out = session.run_folder("model_ten_cycles")
    notes = []
    text = model.corner_text(Path(inputs), session.vdd, session.temp, notes)
    quiet = tuple(model.NOISE_FALLBACK) + ("fine_step_instant", "fine_step_tau_ns", "divider_latency_ps", "bbpd_offset_ps")
    lines = [line for line in text.splitlines() if not line.startswith(quiet)]
    lines += [f"divider_latency_ps {latency * 1e12:.2f}", f"bbpd_offset_ps {lock_point * 1e12:.2f}"]
    (out / "corner.txt").write_text("".join(line + "\n" for line in lines))
    band, fine, k = presets
    keys = {"channel": CHANNEL, "preset_band": band, "preset_fine": fine, "preset_k": k,
            "phase_error_ps": f"{start_error * 1e12:.2f}", "step_ps": 0, "step_cycle": 1, "cycles": cycles,
            "seed": model.SEED, "lms": 0}
    model.run_model(out / "corner.txt", model.run_text(**keys), out, "ten_cycles")
    data = np.genfromtxt(out / "ten_cycles.csv", delimiter=",", names=True)
    if data.size != cycles:
        raise MeasureError(f"the model's ten-cycle run wrote {data.size} cycles, expected {cycles}")
    return np.atleast_1d(data["edge_error_ps"]) * 1e-12


def dco_in_place(session, name, band, fine, bias, rising, stop, enable=1e-12):
    """The DCO's output and gate line in place at one band and fine code, with the divider held, under the given
    reference, and enabled at enable; and the waves of the start-state nodes."""
    if rising[-1] < stop:
        raise BenchError("the reference must run to the end of the run")
    folder = session.run_folder(name)
    text = reference_source(reference_edges(rising), session.vdd) + "\n" + initial_conditions(bias) + "\n"
    (folder / "stimulus.spice").write_text(text)
    params = {"tstop": f"{stop:.6e}", "tmax": "20p", "band": band, "fine": fine, "enable": f"{enable:.4e}"}
    folder = session.simulate(name, "loop_trim", params, expect=["loop_trim.txt"])
    time, out, gate, *nodes = waves.read_wrdata(folder / "loop_trim.txt", 2 + len(TRIM_STATE_NODES))
    return time, out, gate, dict(zip(TRIM_STATE_NODES, nodes))


def run_trim(session, name, band, fine, bias, stop, enable):
    """The DCO in place at one band and fine code until stop, under a regular reference: its frequency over the last
    ten reference cycles, its frequency over the ten cycles in which the transistor runs used to start, and the DCO
    input's state STATE_LAG after the last reference edge but one."""
    rising = [cycle * REFERENCE_PERIOD for cycle in range(1, int(stop / REFERENCE_PERIOD) + 2)]
    time, out, gate, nodes = dco_in_place(session, name, band, fine, bias, rising, stop, enable)
    window = TRANSISTOR_CYCLES * REFERENCE_PERIOD
    if stop - window < CREEP_WINDOW[1]:
        raise BenchError("the trim run is too short to read the settled DCO")
    settled = waves.frequency(time[time > stop - window], out[time > stop - window], session.vdd / 2)
    early = (time > CREEP_WINDOW[0]) & (time < CREEP_WINDOW[1])
    creeping = waves.frequency(time[early], out[early], session.vdd / 2)
    instant = max(edge for edge in rising if edge < stop - REFERENCE_PERIOD / 2) + STATE_LAG
    state = {node: float(np.interp(instant, time, volts)) for node, volts in nodes.items()}
    state["xdco.vgate"] = float(np.interp(instant, time, gate))
    return settled, creeping, state


def clock_edges(rising, lag=CLOCK_LAG):
    """Rising and falling edges of the logic clock, which follows the reference inverted, for a reference with the
    given rising edges that starts high and falls half a period before the first."""
    rising = np.asarray(rising, float)
    return np.concatenate([[rising[0]], rising + REFERENCE_PERIOD]) - REFERENCE_PERIOD / 2 + lag, rising + lag


def logic_burst(release, clock_rises, clock_falls, reset=RESET_RELEASE):
    """Bench pulses on the logic clock, as (start, end): enough after the reset's release for the logic to count its
    preset cycles together with the clock's own rising edges, then one that releases the divider with a rising edge
    at release.

    A pulse while the clock is low gives a rising edge at its start and one while it is high at its end.
    """
    clock_rises, clock_falls = np.asarray(clock_rises, float), np.asarray(clock_falls, float)
    own = np.count_nonzero((clock_rises > reset) & (clock_rises < release))
    count = PRESET_EDGES - 1 - own
    if count < 0:
        raise BenchError(f"the logic clock alone releases the divider before {release * 1e9:.3f} ns")
    pulses = [(start, start + BURST_WIDTH) for start in BURST_START + BURST_SPACING * np.arange(count)]
    last_rise = clock_rises[clock_rises < release]
    last_fall = clock_falls[clock_falls < release]
    high = last_rise.size > 0 and (last_fall.size == 0 or last_rise[-1] > last_fall[-1])
    pulses.append((release - BURST_WIDTH, release) if high else (release, release + BURST_WIDTH))
    edges = np.concatenate([clock_rises, clock_falls])
    for start, end in pulses:
        if start <= reset or np.any((edges > start - CLOCK_CLEARANCE) & (edges < end + CLOCK_CLEARANCE)):
            raise BenchError(f"a bench logic edge at {start * 1e9:.3f} ns comes too near the logic clock's own")
    return pulses


def release_instant(counted, dco_period, logic_delay, clock_edges, margin=RELEASE_MARGIN, clearance=CLOCK_CLEARANCE):
    """The bench edge that releases the divider so that it takes the DCO edge counted: the release falls inside the
    DCO cycle before it, at least margin from both ends, as near its middle as the logic clock's own edges allow."""
    middle = counted - dco_period / 2 - logic_delay
    half = dco_period / 2 - margin
    if half <= 0:
        raise BenchError("the DCO cycle is too short for the release margin")
    candidates = middle + np.linspace(-half, half, 201)
    edges = np.asarray(clock_edges, float)
    for instant in candidates[np.argsort(np.abs(candidates - middle), kind="stable")]:
        if np.min(np.abs(edges - instant)) >= clearance + BURST_WIDTH:
            return float(instant)
    raise BenchError(f"no release instant before the DCO edge at {counted * 1e9:.3f} ns keeps clear of the logic clock")


def first_counted_edge(time, dco_out, hold, level, release):
    """The DCO edge on which the divider took its release: hold falls half a DCO cycle after it."""
    held_until = first_fall(time[time > release], hold[time > release], level, "the divider's hold")
    edges = waves.crossings(time, dco_out, level, "rise")
    edges = edges[edges < held_until]
    if edges.size < 2 or held_until - edges[-1] > 0.9 * (edges[-1] - edges[-2]):
        raise MeasureError("no DCO edge just before the fall of the divider's hold")
    return float(edges[-1])


def ten_cycle_plan(dco_edges, counted, trip, target, period, aim_delay, least=LEAST_DCO_DELAY):
    """Where the divider must take its first DCO edge for the first trip to meet target, as the aim run's counted edge
    and trip show, and the DCO start delay that moves the aim run's nearest DCO edge there."""
    wanted = target - (trip - counted)
    edges = np.asarray(dco_edges, float)
    usable = edges[aim_delay + wanted - edges >= least]
    if usable.size == 0 or np.min(np.abs(usable - wanted)) > 0.75 * period:
        raise MeasureError(f"the aim run has no DCO edge near {wanted * 1e9:.3f} ns")
    nearest = usable[np.argmin(np.abs(usable - wanted))]
    return float(wanted), float(aim_delay + wanted - nearest)


def next_delay(delay, miss, period, gain=1.0, least=LEAST_DCO_DELAY):
    """The DCO start delay that moves the edges by -miss at the given start gain (edge move over start move), and
    the whole DCO periods added to keep it at least least; returns (delay, periods).

    Edges moved by a whole period more land where edges were, so the divider takes the same instant.
    """
    if not period > 0 or not np.isfinite(delay - miss) or not START_GAIN[0] <= gain <= START_GAIN[1]:
        raise MeasureError(f"no start delay from {delay!r} less a miss of {miss!r} with a period of {period!r} "
                           f"and a start gain of {gain!r}")
    periods = 0
    while delay + (periods * period - miss) / gain < least:
        periods += 1
    return float(delay + (periods * period - miss) / gain), periods


def start_gain(before, after, periods, period):
    """Edge move over start move between two check runs, each (start delay, counted edge), the second started
    periods whole DCO periods further on."""
    moved = after[0] - before[0]
    if abs(moved) < GAIN_LEAST_MOVE:
        raise MeasureError(f"a start moved by {moved * 1e12:.1f} ps is too short a move to measure its gain")
    found = (after[1] - before[1] + periods * period) / moved
    if not START_GAIN[0] <= found <= START_GAIN[1]:
        raise MeasureError(f"a start moved by {moved * 1e12:.1f} ps moved the counted edge by "
                           f"{(after[1] - before[1]) * 1e12:.1f} ps, a gain of {found:.3g}")
    return float(found)


def detector_lock_point(errors, cycles=LOCK_POINT_CYCLES):
    """The edge error at which the in-loop detector turns: the mean over the last cycles of a locked run, around which
    its limit cycle runs."""
    errors = np.asarray(errors, float)
    if errors.size < cycles or not np.all(np.isfinite(errors[-cycles:])):
        raise MeasureError(f"the lock point needs {cycles} measured edge errors at the end of the run")
    return float(np.mean(errors[-cycles:]))


def run_settling(session, name, points, presets, stop, table, divider_latency, bias, pulses, shift=LEAST_DCO_DELAY):
    folder = session.run_folder(name)
    link(folder, "laitro_settling.so", ROOT / "build" / "cosim-settling" / "laitro_settling.so")
    dco.link_stdcells(session, name)
    # the settling run loads vbp_dco with the DCO's input alone, outside any dco instance
    nodes = {node.removeprefix("xdco."): volts for node, volts in bias.items()}
    text = stimulus(points, presets, session.vdd, nodes, "") + burst_source(pulses, session.vdd) + "\n"
    (folder / "stimulus.spice").write_text(text)
    (folder / "dco_fit.spice").write_text(fitted_oscillator(table))
    params = {"tstop": f"{stop:.6e}", "tmax": SETTLING_STEP, "latency": f"{divider_latency:.4e}", "dco_shift": f"{shift:.5e}"}
    folder = session.simulate(name, "loop_settling", params, minutes=90, expect=["settling.txt"])
    names = ["ref_in", "ref", "dtc_out", "div_out", "lock", "supply", "divider_reset"] + [f"fine{bit}" for bit in range(8)]
    names += ["dco_view"]
    return dict(zip(["time"] + names, waves.read_wrdata(folder / "settling.txt", len(names))))


def settling_plan(counted, trip, target, period, least=LEAST_DCO_DELAY):
    """The fitted DCO's edge that the divider must take for the first trip to meet target, as a first run's counted
    edge and trip show, and the delay on the DCO's output (least to least plus a period) that puts an edge there,
    for a first run whose DCO was delayed by least."""
    if not period > 0 or not trip > counted:
        raise MeasureError("the settling plan needs a counted DCO edge before the trip and the DCO's period")
    wanted = target - (trip - counted)
    return float(wanted), float(least + (wanted - counted) % period)


def first_fall(time, value, level, what):
    falls = waves.crossings(time, value, level, "fall")
    if len(falls) == 0:
        raise MeasureError(f"{what} never fell")
    return falls[0]


def first_rise_after(time, value, level, after, what):
    rises = waves.crossings(time, value, level, "rise")
    rises = rises[rises > after]
    if rises.size == 0:
        raise MeasureError(f"{what} never rose after {after:.4g} s")
    return rises[0]


def edge_errors(reference, divided, period=REFERENCE_PERIOD):
    """Divided edge minus reference edge, for each reference edge; inf where no divided edge lies within half a period."""
    divided = np.asarray(divided, float)
    errors = []
    for edge in reference:
        near = divided[np.abs(divided - edge) < period / 2]
        errors.append(near[np.argmin(np.abs(near - edge))] - edge if near.size else np.inf)
    return np.array(errors)


def step_left(errors, step_cycle, step, baseline_cycles):
    """Share of the step still to correct at each cycle from the first stepped reference edge.

    errors holds one edge error a cycle from cycle 1; the reference moves later by step from cycle step_cycle on,
    so the error first jumps by -step from its mean over the cycles before.
    """
    errors = np.asarray(errors, float)
    first = step_cycle - 1
    if step == 0 or first < baseline_cycles or first + 1 >= errors.size or not np.all(np.isfinite(errors)):
        raise MeasureError("the edge errors do not hold a measurable step")
    baseline = float(np.mean(errors[first - baseline_cycles:first]))
    left = (errors[first:] - baseline) / -step
    if left[0] < 0.5:
        raise MeasureError(f"the step is not seen: the error moved {left[0] * 100:.0f}% of the step at its first edge")
    return left


def step_correction(errors, step_cycle, step, share=0.9, baseline_cycles=8):
    """Cycles, interpolated, from the first stepped reference edge until share of the step is corrected."""
    left = step_left(errors, step_cycle, step, baseline_cycles)
    done = np.nonzero(left <= 1 - share)[0]
    if done.size == 0:
        raise MeasureError(f"{share:.0%} of the step was never corrected")
    index = int(done[0])
    before, after = left[index - 1], left[index]
    return index - 1 + (before - (1 - share)) / (before - after)


def slew_correction(errors, step_cycle, step, share=0.9, low=0.2, high=0.8, baseline_cycles=8):
    """Cycles to correct share of the step at the loop's slew, the share of the step corrected a cycle fitted by
    least squares to the edge errors from low to high of the step corrected.

    A bang-bang loop slews back from a step at a rate set by its proportional step and DCO gain. The time from the
    step to the share's crossing also holds the phase of the limit cycle at the step, which moves it by a cycle or
    two either way, so the slew is what two runs are compared on.
    """
    left = step_left(errors, step_cycle, step, baseline_cycles)
    begun = np.nonzero(left <= 1 - low)[0]
    done = np.nonzero(left <= 1 - high)[0]
    if done.size == 0:
        raise MeasureError(f"{high:.0%} of the step was never corrected")
    cycles = np.arange(begun[0], done[0] + 1)
    if cycles.size < 3:
        raise MeasureError(f"the loop went from {low:.0%} to {high:.0%} of the step in {cycles.size - 1} cycles, too few to fit")
    rate = -np.polyfit(cycles, left[cycles], 1)[0]
    if not rate > 0:
        raise MeasureError("the fitted slew does not correct the step")
    return share / rate


def cycle_difference(model_errors, transistor_errors):
    """Largest difference, either way, between the model's and the transistors' edge errors, cycle by cycle."""
    model_errors, transistor_errors = np.asarray(model_errors, float), np.asarray(transistor_errors, float)
    if model_errors.shape != transistor_errors.shape or model_errors.size == 0:
        raise MeasureError("the model and the transistors need an edge error for each cycle")
    if not np.all(np.isfinite(model_errors)) or not np.all(np.isfinite(transistor_errors)):
        raise MeasureError("a cycle without an edge can't be compared")
    return float(np.max(np.abs(model_errors - transistor_errors)))


def step_error_pct(model_cycles, transistor_cycles):
    """Relative difference of the model's step correction from the transistors', in percent."""
    if not transistor_cycles > 0 or not model_cycles > 0:
        raise MeasureError("step corrections must take a positive time")
    return 100 * abs(model_cycles - transistor_cycles) / transistor_cycles


def local_gain(codes, fine):
    """Hz per fine LSB of one band, from the two measured codes that bracket fine."""
    known = sorted(codes)
    if len(known) < 2:
        raise MeasureError("a band needs two measured fine codes for its gain")
    upper = min(max(int(np.searchsorted(known, fine, "right")), 1), len(known) - 1)
    low, high = known[upper - 1], known[upper]
    gain = (codes[high] - codes[low]) / (high - low)
    if not gain > 0:
        raise MeasureError("frequency does not rise with the fine code")
    return gain


def latency(dco_edges, divided_edges):
    """Mean delay from each divided edge's DCO edge (the last one before it) to the divided edge."""
    dco_edges = np.asarray(dco_edges, float)
    delays = []
    for edge in divided_edges:
        before = dco_edges[dco_edges < edge]
        if before.size == 0:
            raise MeasureError("a divided edge comes before any DCO edge")
        delays.append(edge - before[-1])
    if not delays:
        raise MeasureError("no divided edge to take the latency from")
    return float(np.mean(delays))


def count_errors(dco_edges, divided_edges, moduli):
    """Divided periods whose DCO-edge count differs from 8 + the modulus taken at the period's first edge."""
    dco_edges = np.asarray(dco_edges, float)
    if len(moduli) != len(divided_edges) - 1 or len(divided_edges) < 2:
        raise MeasureError("each divided period needs its modulus")
    counts = [np.count_nonzero((dco_edges > start) & (dco_edges <= stop)) for start, stop in zip(divided_edges[:-1], divided_edges[1:])]
    return sum(count != 8 + modulus for count, modulus in zip(counts, moduli))


def wrong_corrections(errors, early, fine_before, fine_after, lock_point=0.0):
    """Cycles whose decision or fine step goes against the edge error, judged from the detector's lock point.

    An edge later than the lock point must read early = 0 and must not lower the fine code; an earlier edge the
    reverse.
    """
    if not len(errors) == len(early) == len(fine_before) == len(fine_after) or len(errors) == 0:
        raise MeasureError("corrections need an error, a decision and a code before and after for each cycle")
    if not np.isfinite(lock_point):
        raise MeasureError("the detector's lock point is not measured")
    wrong = 0
    for error, decision, before, after in zip(errors, early, fine_before, fine_after):
        offset = error - lock_point
        if not np.isfinite(error) or bool(decision) != (offset < 0) or (after - before) * offset < 0:
            wrong += 1
    return wrong


def sampled_code(time, lines, instants, vdd, weights):
    """The code on a set of bridge nodes at each instant: the sum of the weights of the lines that are high."""
    instants = np.asarray(instants, float)
    if instants.size and (np.min(instants) < time[0] or np.max(instants) > time[-1]):
        raise MeasureError("a code is sampled outside the run")
    index = np.clip(np.searchsorted(time, instants), 0, len(time) - 1)
    return np.array([sum(weight for line, weight in zip(lines, weights) if line[at] > vdd / 2) for at in index])


def band_fit(session, settled, target, window=WINDOW_BANDS):
    """The loop's band table: fine 0 and 255 over every band, and fine 128 over the channel's band and window bands
    on either side, where the loop runs, with the preset band and fine code for target."""
    points = dco.sweep_run(session, "loop_dco_fine255", settled, dco.FINE_MAX)
    step = dco.sweep_step(max(point["frequency"] for point in points))
    points += dco.sweep_run(session, "loop_dco_fine0", settled, 0, step=step)
    band, _ = dco.preset_for(dco.band_table(points), target)
    bands = range(max(band - window, 0), min(band + window, dco.BANDS - 1) + 1)
    top = max(point["frequency"] for point in points if point["band"] in bands and point["fine"] == dco.FINE_MAX)
    points += dco.sweep_run(session, "loop_dco_fine128", settled, 128, bands, dco.sweep_step(top))
    table = dco.band_table(points)
    dco.write_table(model_table(table), session.run_folder("loop_dco") / "dco_table.csv")
    return table, *dco.preset_for(table, target)


def fit(session):
    """Presets and the fitted DCO and DTC at this corner. The DTC fit starts from the DCO bench's settled bias and
    runs beside the band sweep."""
    target = CHANNEL / REFERENCE_PERIOD
    settled = dco.settled_bias(session, "loop_dco_bias")
    with ThreadPoolExecutor(1) as pool:
        dtc_fit = pool.submit(dtc_lsb, session, {DCO_BENCH_NODES.get(node, node): volts for node, volts in settled.items()})
        table, band, fine = band_fit(session, settled, target)
        lsb, start, bias = dtc_fit.result()
    return table, band, fine, round(REFERENCE_PERIOD / lsb), bias, (lsb, start)


def dtc_run(session, name, settle, periods, max_step, state=None):
    """One run of the DTC fit deck: its waves and the bias nodes 0.5 ns after the last reference edge.

    The reference edge comes 8 ns before the last start edge, and every loop run starts at that phase.
    """
    folder = session.run_folder(name)
    # the DCO's input stands outside any dco instance here, as in the settling run
    state = {node.removeprefix("xdco."): volts for node, volts in (state or {}).items()}
    (folder / "stimulus.spice").write_text((initial_conditions(state) if state else "* bias from zero") + "\n")
    folder = session.simulate(name, "loop_dtc", {"settle": settle, "periods": periods, "max_step": max_step},
                              expect=["loop_dtc.txt"])
    names = SETTLED_NODES + DCO_INPUT_NODES
    time, start, out, *nodes = waves.read_wrdata(folder / "loop_dtc.txt", 2 + len(names))
    instant = waves.crossings(time, start, session.vdd / 2, "rise")[-1] - 8.0e-9
    return (time, start, out), {name: float(np.interp(instant, time, volts)) for name, volts in zip(names, nodes)}


def dtc_lsb(session, settled, settle=DTC_SETTLE, periods=8):
    """LSB of the DTC at this corner over the lower half of its codes, from codes 0 and 128 in turn after the
    bias has settled, and the bias cell's node voltages just after a reference edge once settled.

    At N.frac = 9.95 the code stays below about 130, where the curve is steeper than its end-point line (at tt
    9.5 ps against 7.8 ps), so k is preset from this half. LMS then trims it.
    """
    # The bias settles from the DCO bench's state at a 1 ns step, which costs a fraction of the 10 ps fit run
    _, bias = dtc_run(session, "loop_dtc_bias", BIAS_SETTLE, 2, "1n", settled)
    (time, start, out), _ = dtc_run(session, "loop_dtc", settle, periods, "10p", bias)
    after = time >= settle + 10e-9
    delays = dtc.edge_delays(time[after], start[after], out[after], session.vdd / 2, periods - 1)

    # the first start edge after settling sees code 128
    lsb = float(np.mean(delays[1::2]) - np.mean(delays[0::2])) / 128
    if not lsb > 0:
        raise MeasureError(f"the DTC delay does not fall as its code rises (LSB {lsb * 1e12:.3g} ps)")
    return lsb, float(np.mean(delays[1::2])), bias


def window_frequencies(time, out, level, begin, end, window=REFERENCE_PERIOD):
    """The frequency over each window from begin to end."""
    starts = np.arange(begin, end - window * 0.999, window)
    if starts.size == 0:
        raise MeasureError("no whole window between begin and end")
    return np.array([waves.frequency(time[(time >= start) & (time < start + window)],
                                     out[(time >= start) & (time < start + window)], level) for start in starts])


def reference_gap(session):
    """The DCO in place with the divider held, under a regular reference and under the ten-cycle run's reference,
    whose cycle before the ten is GAP long. Run alone with LAITRO_BLOCKS=reference_gap."""
    spent = child_cpu_seconds()
    settled = dco.settled_bias(session, "loop_dco_bias")
    _, bias = dtc_run(session, "loop_dtc_bias", BIAS_SETTLE, 2, "1n",
                      {DCO_BENCH_NODES.get(node, node): volts for node, volts in settled.items()})
    held = [cycle * REFERENCE_PERIOD for cycle in range(1, 19)]
    first = held[-1] + GAP
    window = TRANSISTOR_CYCLES * REFERENCE_PERIOD
    runs = {"regular": held + [held[-1] + cycle * REFERENCE_PERIOD for cycle in range(1, TRANSISTOR_CYCLES + 3)],
            "gap": held + [first + cycle * REFERENCE_PERIOD for cycle in range(TRANSISTOR_CYCLES + 1)]}
    figures = {}
    for name, rising in runs.items():
        time, out, gate, _ = dco_in_place(session, f"reference_{name}", *GAP_CODE, bias, rising, first + window)
        before = window_frequencies(time, out, session.vdd / 2, held[-1] - 2 * REFERENCE_PERIOD, held[-1])
        during = window_frequencies(time, out, session.vdd / 2, first, first + window)
        figures[f"loop_{name}_before_mhz"] = float(np.mean(before)) / 1e6
        figures[f"loop_{name}_ten_cycles_mhz"] = float(np.mean(during)) / 1e6
        figures[f"loop_{name}_slowest_mhz"] = float(np.min(during)) / 1e6
        # the gate line's largest move from its mean over the two cycles before, in 10 ns means
        starts = np.arange(held[-1] - 2 * REFERENCE_PERIOD, first + window - REFERENCE_PERIOD * 0.999, REFERENCE_PERIOD)
        line = np.array([np.mean(gate[(time >= start) & (time < start + REFERENCE_PERIOD)]) for start in starts])
        moves = line - np.mean(line[:2])
        figures[f"loop_{name}_gate_rise_mv"] = float(moves[np.argmax(np.abs(moves))]) * 1e3
    figures["loop_gap_slowing_pct"] = 100 * (1 - figures["loop_gap_slowest_mhz"] / figures["loop_regular_slowest_mhz"])
    figures["loop_cpu_s"] = child_cpu_seconds() - spent
    return figures


def measure(session):
    if "reference_gap" in session.only:
        return reference_gap(session)
    spent = child_cpu_seconds()
    table, band, fine, k, bias, dtc_line = fit(session)
    fit_cpu = child_cpu_seconds() - spent

    # The settling chain needs the divider's latency and the reference buffer's delay from the aim run, and runs
    # beside the rest of the transistor chain.
    aim = Future()
    with ThreadPoolExecutor(2) as pool:
        transistor = pool.submit(transistor_chain, session, table, (band, fine, k), bias, aim)
        settling = pool.submit(settling_chain, session, table, (band, fine, k), bias, dtc_line, aim)
        ten, settled = transistor.result(), settling.result()
    ten["model_errors"] = model_ten_cycles(session, settled["inputs"], (band, ten["trimmed"], k), ten["divider_latency"],
                                           settled["lock_point"], ten["errors"][0])
    np.savetxt(session.folder / "ten_cycle_errors.csv",
               np.column_stack([np.arange(1, ten["errors"].size + 1), ten["errors"] * 1e12, ten["model_errors"] * 1e12]),
               delimiter=",", fmt=["%d", "%.2f", "%.2f"], header="cycle,transistor_ps,model_ps", comments="")
    return figures(ten, settled, (band, fine, k), fit_cpu, child_cpu_seconds() - spent)


def transistor_chain(session, table, presets, bias, aim_result):
    """Trim, aim and check runs on transistors, then the ten cycles; the aim run's divider latency and buffer delay
    go to aim_result as soon as they are known."""
    try:
        return transistor_runs(session, table, presets, bias, aim_result)
    except BaseException as error:
        if not aim_result.done():
            aim_result.set_exception(error)
        raise


def transistor_runs(session, table, presets, bias, aim_result):
    vdd, level, target = session.vdd, session.vdd / 2, CHANNEL / REFERENCE_PERIOD
    band, fine, k = presets

    # The transistor runs keep the reference regular and start the ten cycles at its TEN_FIRST-th rising edge. The
    # logic gets its preset count from bench edges, and the divider's release is placed so that the first trip meets
    # that edge. The DCO in place, with the divider held, gives its frequency over the ten cycles for the fine trim.
    ten_first = TEN_FIRST * REFERENCE_PERIOD
    window = TRANSISTOR_CYCLES * REFERENCE_PERIOD
    period = 1 / target
    in_place, creeping, state = run_trim(session, "transistor_trim", band, fine, bias, TRIM_STOP,
                                         LOGIC_ENABLE + AIM_DCO_DELAY)
    trimmed = int(np.clip(round(fine + (target - in_place) / local_gain(table[band], fine)), 0, 255))
    presets = (band, trimmed, k)
    bias = {**bias, **state}

    # first aim: a release where the typical corner's first trip would meet the aim
    points = reference_edges([cycle * REFERENCE_PERIOD for cycle in range(1, TEN_FIRST + 2)])
    rises, falls = clock_edges([cycle * REFERENCE_PERIOD for cycle in range(1, TEN_FIRST + 2)])
    guess = ten_first + CLOCK_LAG + TRANSISTOR_AIM - TRIP_AFTER_LOGIC + LOGIC_DELAY + period / 2
    instant = release_instant(guess, period, LOGIC_DELAY, np.concatenate([rises, falls]))
    aim_stop = ten_first + 3e-9
    wave = run_transistors(session, "transistor_aim", points, presets, aim_stop, bias, logic_burst(instant, rises, falls),
                           AIM_DCO_DELAY)
    time = wave["time"]
    aim_release = first_fall(time, wave["divider_reset"], level, "divider_reset")
    logic_delay = aim_release - instant
    rises = waves.crossings(time, wave["clk_logic"], level, "rise")
    falls = waves.crossings(time, wave["clk_logic"], level, "fall")
    # the trimmed code holds from 10 ns before the release until the next logic edge
    held_code = (time > aim_release - 10e-9) & (time < rises[rises > aim_release][0] + logic_delay)
    trimmed_frequency = waves.frequency(time[held_code], wave["dco_out"][held_code], level)
    dco_edges = waves.crossings(time, wave["dco_out"], level, "rise")
    dco_period = float(np.mean(np.diff(dco_edges[(dco_edges > aim_release - 20e-9) & (dco_edges < aim_release)])))
    divided = waves.crossings(time, wave["div_out"], level, "rise")
    divider_latency = latency(dco_edges, divided[divided > aim_release])
    trip = first_rise_after(time, wave["dtc_out"], level, aim_release, "dtc_out")
    buffer_delay = waves.crossings(time, wave["ref"], level, "rise")[-1] - waves.crossings(time, wave["ref_in"], level, "rise")[-1]
    aim_result.set_result((divider_latency, buffer_delay))
    counted = first_counted_edge(time, wave["dco_out"], wave["hold"], level, aim_release)
    # the aim is taken from the buffered edge, which crosses half way after the source's
    aim = first_rise_after(time, wave["ref"], level, ten_first - REFERENCE_PERIOD / 2, "the first reference edge") + TRANSISTOR_AIM
    wanted, delay = ten_cycle_plan(dco_edges[dco_edges < trip], counted, trip, aim, dco_period, AIM_DCO_DELAY)
    instant = release_instant(wanted, dco_period, logic_delay, np.concatenate([rises, falls]))

    # Check runs to the first trip with the moved DCO and release, each taking its miss off the DCO's start delay
    gain, measured, periods, checks, check_names = 1.0, False, 0, [], []
    for run in range(CHECK_RUNS):
        name = "transistor_check" if run == 0 else f"transistor_check{run + 1}"
        check_names.append(name)
        wave = run_transistors(session, name, points, presets, aim + 1e-9, bias, logic_burst(instant, rises, falls),
                               delay)
        time = wave["time"]
        check_release = first_fall(time, wave["divider_reset"], level, "divider_reset")
        check_counted = first_counted_edge(time, wave["dco_out"], wave["hold"], level, check_release)
        # a wrap planned before any gain was measured may land up to half a period off; any other plan within a quarter
        if abs(check_counted - wanted) > dco_period / (2 if periods and not measured else 4):
            raise MeasureError(f"the {name} run's divider took the DCO edge at {check_counted * 1e9:.3f} ns, planned "
                               f"{wanted * 1e9:.3f} ns")
        check_miss = first_rise_after(time, wave["dtc_out"], level, check_release, "dtc_out") - aim
        if checks and abs(delay - checks[-1][0]) >= GAIN_LEAST_MOVE:
            gain, measured = start_gain(checks[-1][:2], (delay, check_counted), periods, dco_period), True
        checks.append((delay, check_counted, check_miss))
        wanted = check_counted - check_miss
        delay, periods = next_delay(delay, check_miss, dco_period, gain)
        instant = release_instant(wanted, dco_period, logic_delay, np.concatenate([rises, falls]))
        if abs(check_miss) <= CHECK_MISS and periods == 0:
            break
    else:
        misses = ", ".join(f"{miss * 1e12:.1f}" for _delay, _counted, miss in checks)
        raise MeasureError(f"{CHECK_RUNS} check runs missed the aim by {misses} ps")

    # transistors alone for ten cycles, started in lock, with the check run's history up to its first trip
    rising = [cycle * REFERENCE_PERIOD for cycle in range(1, TEN_FIRST + TRANSISTOR_CYCLES + 1)]
    # the run ends after the last logic edge, so that the tenth fine step is seen
    stop = ten_first + (TRANSISTOR_CYCLES - 0.5) * REFERENCE_PERIOD + 2.5e-9
    wave = run_transistors(session, "transistor", reference_edges(rising), presets, stop, bias,
                           logic_burst(instant, rises, falls), delay)
    time = wave["time"]
    ten_release = first_fall(time, wave["divider_reset"], level, "divider_reset")
    ten_counted = first_counted_edge(time, wave["dco_out"], wave["hold"], level, ten_release)
    reference = waves.crossings(time, wave["ref"], level, "rise")
    reference = reference[reference > ten_first - REFERENCE_PERIOD / 2]
    if reference.size != TRANSISTOR_CYCLES:
        raise MeasureError(f"found {reference.size} reference edges in the ten-cycle run, expected {TRANSISTOR_CYCLES}")
    divided = waves.crossings(time, wave["div_out"], level, "rise")
    divided = divided[divided > ten_release]
    transistor_errors = edge_errors(reference, waves.crossings(time, wave["dtc_out"], level, "rise"))
    moduli = sampled_code(time, [wave[f"modulus{bit}"] for bit in range(3)], divided[:-1] - 0.1e-9, vdd, [1, 2, 4])
    lines = [wave[f"ft{line}"] for line in range(31)] + [wave[f"fb{bit}"] for bit in range(3)]
    weights = [8] * 31 + [1, 2, 4]
    logic_edges = reference + REFERENCE_PERIOD / 2 + 1.5e-9
    fine_codes = sampled_code(time, lines, np.concatenate([[logic_edges[0] - REFERENCE_PERIOD], logic_edges]), vdd, weights)
    decisions = sampled_code(time, [wave["early"]], logic_edges - 1.5e-9, vdd, [1])
    power = waves.mean_power(time, -wave["supply"], vdd, reference[0], reference[-1])

    return {
        "count_errors": float(count_errors(waves.crossings(time, wave["dco_out"], level, "rise"), divided, moduli)),
        "errors": transistor_errors, "decisions": decisions, "fine_codes": fine_codes,
        "cycles": float(reference.size), "power": power, "in_place": in_place, "creeping": creeping, "trimmed": trimmed,
        "walk": float(np.polyfit(np.arange(reference.size), transistor_errors, 1)[0]) if np.all(np.isfinite(transistor_errors)) else np.inf,
        "trimmed_frequency": trimmed_frequency,
        "fout": waves.frequency(time[time > reference[0]], wave["clk_out"][time > reference[0]], level),
        "divider_latency": divider_latency, "check_miss": check_miss, "delay": delay,
        "check_runs": float(len(checks)), "start_gain": gain,
        "release_lead": ten_counted - ten_release,
        "cpu": session.cpu_of("transistor_trim", "transistor_aim", *check_names, "transistor"),
    }


def settling_chain(session, table, presets, bias, dtc_line, aim_result):
    """The settling run with the fitted DCO and divider, and the model on the same sequence.

    Like the transistor runs, the settling run keeps its reference regular from t = 0, so that the bias cell's
    references see no long cycle. The logic counts its preset cycles on bench edges and the divider is released on
    one more. A first run to the first trip shows where the DCO's edge must be, and a delay on the fitted DCO's output
    puts it there, so that the first trip comes START_ERROR after the TEN_FIRST-th reference edge.
    """
    level = session.vdd / 2
    ten_first = TEN_FIRST * REFERENCE_PERIOD
    divider_latency, _ = aim_result.result()

    # the fitted blocks to their first trip, released about where the trip would meet the aim
    rising = [cycle * REFERENCE_PERIOD for cycle in range(1, TEN_FIRST + 2)]
    rises, falls = clock_edges(rising)
    clock = np.concatenate([rises, falls])
    period = 1 / (CHANNEL / REFERENCE_PERIOD)
    guess = ten_first + CLOCK_LAG + START_ERROR - TRIP_AFTER_LOGIC + period / 2
    instant = release_instant(guess, period, 0.0, clock)
    wave = run_settling(session, "settling_first", reference_edges(rising), presets, ten_first + 3e-9, table,
                        divider_latency, bias, logic_burst(instant, rises, falls))
    time = wave["time"]
    view = waves.crossings(time, wave["dco_view"], level, "rise")
    # the logic holds the preset code from well before the release
    dco_period = float(np.mean(np.diff(view[(view > instant - 20e-9) & (view < instant)])))
    counted = first_after(view, instant + 0.1e-9, "the fitted DCO")
    trip = first_rise_after(time, wave["dtc_out"], level, instant, "dtc_out")
    target = first_rise_after(time, wave["ref"], level, ten_first - REFERENCE_PERIOD / 2, "the first reference edge") + START_ERROR
    wanted, shift = settling_plan(counted, trip, target, dco_period)
    instant = release_instant(wanted, dco_period, 0.0, clock)

    # settling run: +100 ps start, +150 ps reference step at cycle 60
    rising = [cycle * REFERENCE_PERIOD for cycle in range(1, TEN_FIRST)]
    rising += [ten_first + cycle * REFERENCE_PERIOD + STEP * (cycle + 1 >= STEP_CYCLE) for cycle in range(CYCLES)]
    wave = run_settling(session, "settling", reference_edges(rising), presets, rising[-1] + REFERENCE_PERIOD / 2, table,
                        divider_latency, bias, logic_burst(instant, rises, falls), shift)
    view = waves.crossings(wave["time"], wave["dco_view"], level, "rise")
    taken = first_after(view, instant + 0.1e-9, "the fitted DCO")
    if abs(taken - wanted) > dco_period / 4:
        raise MeasureError(f"the settling run's divider took the DCO edge at {taken * 1e9:.3f} ns, planned {wanted * 1e9:.3f} ns")
    reference = waves.crossings(wave["time"], wave["ref"], level, "rise")
    reference = reference[reference > ten_first - REFERENCE_PERIOD / 2]
    if reference.size != CYCLES:
        raise MeasureError(f"found {reference.size} reference edges in the settling run, expected {CYCLES}")
    errors = edge_errors(reference, waves.crossings(wave["time"], wave["dtc_out"], level, "rise"))
    np.savetxt(session.folder / "settling_errors.csv", np.column_stack([np.arange(1, CYCLES + 1), reference, errors]),
               delimiter=",", header="cycle,reference_s,error_s", comments="")
    lock = wave["lock"][np.clip(np.searchsorted(wave["time"], reference), 0, len(wave["time"]) - 1)] > level
    lock_point = detector_lock_point(errors)

    # the model on the same sequence, fitted to this bench's own block runs
    inputs = model_inputs(session, "loop_model_inputs", table, *dtc_line)
    model_errors, _presets = model.settling_edges(session, inputs, presets, divider_latency)
    return {"errors": errors, "lock": lock, "lock_point": lock_point, "model_errors": model_errors, "inputs": inputs,
            "cpu": session.cpu_of("settling_first", "settling"), "run_cpu": session.cpu_of("settling"),
            "dco_shift": shift, "dco_edge_miss": taken - wanted}


def first_after(edges, after, what):
    later = np.asarray(edges, float)
    later = later[later > after]
    if later.size == 0:
        raise MeasureError(f"{what} has no edge after {after * 1e9:.3f} ns")
    return float(later[0])


def figures(ten, settled, presets, fit_cpu, total_cpu):
    band, fine, k = presets
    errors, model_errors, lock_point = settled["errors"], settled["model_errors"], settled["lock_point"]
    transistor_errors, decisions, fine_codes = ten["errors"], ten["decisions"], ten["fine_codes"]
    settling_step = step_correction(errors, STEP_CYCLE, STEP)
    settling_slew = slew_correction(errors, STEP_CYCLE, STEP)
    # The model counts its cycles from 0, so its step comes on the 61st reference edge
    model_step = step_correction(model_errors, STEP_CYCLE + 1, STEP)
    model_slew = slew_correction(model_errors, STEP_CYCLE + 1, STEP)
    target = CHANNEL / REFERENCE_PERIOD
    return {
        "locked_cycles": waves.locked_cycles(errors, WINDOW),
        "loop_settling_start_error_ps": errors[0] * 1e12,
        "loop_settling_final_error_ps": errors[-1] * 1e12,
        "lock_flag_cycles": float(np.count_nonzero(settled["lock"])),
        "loop_settling_cpu_s": fit_cpu + settled["cpu"],
        "loop_settling_dco_shift_ps": settled["dco_shift"] * 1e12,
        "loop_settling_dco_edge_miss_ps": settled["dco_edge_miss"] * 1e12,
        "loop_transistor_cycles": ten["cycles"],
        "loop_transistor_count_errors": ten["count_errors"],
        "loop_transistor_wrong_corrections": float(wrong_corrections(transistor_errors, decisions, fine_codes[:-1],
                                                                     fine_codes[1:], lock_point)),
        "loop_transistor_wrong_signs": float(wrong_corrections(transistor_errors, decisions, fine_codes[:-1], fine_codes[1:])),
        "loop_detector_lock_point_ps": lock_point * 1e12,
        "loop_transistor_start_error_ps": transistor_errors[0] * 1e12,
        "loop_transistor_start_miss_ps": (transistor_errors[0] - TRANSISTOR_AIM) * 1e12,
        "loop_transistor_worst_error_ps": float(np.max(np.abs(transistor_errors))) * 1e12,
        "loop_transistor_early_decisions": float(np.count_nonzero(decisions)),
        "loop_transistor_late_decisions": float(decisions.size - np.count_nonzero(decisions)),
        "loop_dco_in_place_mhz": ten["in_place"] / 1e6,
        "loop_dco_in_place_creep_ppm": (ten["in_place"] / ten["creeping"] - 1) * 1e6,
        "loop_transistor_walk_ps_per_cycle": ten["walk"] * 1e12,
        "loop_transistor_trim_error_ppm": (ten["trimmed_frequency"] / target - 1) * 1e6,
        "loop_transistor_final_error_ps": transistor_errors[-1] * 1e12,
        "analog_power_mw": ten["power"] * 1e3,
        "model_step_error_pct": step_error_pct(model_slew, settling_slew),
        "loop_ten_cycle_model_worst_diff_ps": cycle_difference(ten["model_errors"], transistor_errors) * 1e12,
        "loop_ten_cycle_model_final_diff_ps": (ten["model_errors"][-1] - transistor_errors[-1]) * 1e12,
        "loop_settling_slew_cycles": settling_slew,
        "loop_model_slew_cycles": model_slew,
        "loop_settling_step_cycles": settling_step,
        "loop_model_step_cycles": model_step,
        "loop_fout_mhz": ten["fout"] / 1e6,
        "loop_divider_latency_ps": ten["divider_latency"] * 1e12,
        "loop_preset_band": band,
        "loop_preset_fine": fine,
        "loop_transistor_preset_fine": ten["trimmed"],
        "loop_preset_k": k,
        "loop_fit_cpu_s": fit_cpu,
        "loop_settling_run_cpu_s": settled["run_cpu"],
        "loop_transistor_runs_cpu_s": ten["cpu"],
        "loop_transistor_check_miss_ps": ten["check_miss"] * 1e12,
        "loop_transistor_check_runs": ten["check_runs"],
        "loop_transistor_start_gain": ten["start_gain"],
        "loop_transistor_dco_delay_ps": ten["delay"] * 1e12,
        "loop_transistor_release_lead_ps": ten["release_lead"] * 1e12,
        "loop_cpu_s": total_cpu,
    }

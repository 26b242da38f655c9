"""DTC bench: code-to-delay curve, memory and bias kick, with the bias cell's switched-capacitor reference."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bench.measure import (MeasureError, crossings, dtc_curve, dtc_used_codes, largest_time_step, mean_power,
                           read_wrdata)
from bench.session import child_cpu_seconds, part

CODES = 256
PERIOD = 10e-9
START = 8.5e-9
CODE_AT = 6e-9
CLEAR_AT = 5e-9
CLEAR_EDGE = 100e-12
SPAN = 1.25e-9

# bias settling with the DTC running at code 0 over the last SETTLE_RUNNING, then its nodes just before a
# reference edge
SETTLE_STOP = 1.5e-6
SETTLE_RUNNING = 0.5e-6
SETTLE_STEP = "200p"
BIAS_INSTANT = SETTLE_STOP - 0.5e-9
BIAS_NODES = ["vbp_dco", "vbp_dtc", "xbias.vbn", "xbias.sc_node", "xbias.sc_filtered"]
BIAS_DRIFT = 1e-3

# sweep: code 0 to settle at the fine step, 0 after 255 for memory, then every code rising
LEAD = 3
# The sweep starts from the bias nodes alone, and code 0 then moves by a few picoseconds over its first 30 periods.
# Every sequence therefore runs after WARM_UP periods of code 0 that are dropped, and the memory figure is refused
# while code 0 still moves by more than LEAD_DRIFT over the lead-in.
WARM_UP = 29
LEAD_DRIFT = 0.2e-12
SEQUENCE = [0] * LEAD + [255, 0] + list(range(1, CODES)) + [0]
QUIET_STEP = "200p"
MAX_STEP = 5e-12

# The guard is a three-phase sine on capacitors of their own, switched on shortly before start crosses mid-supply
# and off once out has risen. Their truncation error holds the solver's step between 4 and 4.8 ps there and leaves 200 ps
# for the rest of the period. With three phases one of the sines is always near its steepest, so the step stays
# even and few points are rejected, which a single sine did not manage. The bench checks every step around each
# ramp against MAX_STEP afterwards.
GUARD_PERIOD = 34e-12
GUARD_PHASES = 3
GUARD_OPEN = 50e-12
GUARD_OFF = 0.6
GUARD_MARGIN = 0.1e-9


def edge_delays(time, start, out, level, count, window=PERIOD):
    """Delay from each rising start edge to the first rising out edge after it, within window.

    Exactly count start edges are expected; every one must find its own out edge.
    """
    starts = crossings(time, start, level, "rise")
    outs = crossings(time, out, level, "rise")
    if len(starts) != count:
        raise MeasureError(f"expected {count} start edges, found {len(starts)}")
    delays = np.empty(count)
    for index, edge in enumerate(starts):
        after = outs[(outs > edge) & (outs < edge + window)]
        if index + 1 < count:
            after = after[after < starts[index + 1]]
        if len(after) != 1:
            raise MeasureError(f"start edge {index} at {edge:.4g} s has {len(after)} out edges")
        delays[index] = after[0] - edge
    return delays


def guard_windows(count):
    """(begin, end) of the window of each of count periods in which the guard may run, from shortly before start
    crosses mid-supply to the next clear edge. The guard itself stops as soon as out has risen.

    start crosses mid-supply 0.13 to 0.15 ns after the edge of its source at every corner, so the window opens
    GUARD_OPEN after that edge."""
    return [(index * PERIOD + START + GUARD_OPEN, (index + 1) * PERIOD + CLEAR_AT) for index in range(count)]


def code_sources(sequence, vdd):
    """PWL sources for code0 to code7 that take each code of sequence 6 ns into its period."""
    lines = []
    for bit in range(8):
        points = [(0.0, vdd if sequence[0] >> bit & 1 else 0.0)]
        for index, code in enumerate(sequence[1:], 1):
            level = vdd if code >> bit & 1 else 0.0
            if level != points[-1][1]:
                moment = index * PERIOD + CODE_AT
                points += [(moment, points[-1][1]), (moment + 100e-12, level)]
        values = " ".join(f"{moment:.6e} {level:g}" for moment, level in points)
        lines.append(f"vcode{bit} code{bit} 0 pwl({values})")
    return "\n".join(lines) + "\n"


def guard_source(windows, vdd):
    if not windows:
        return "* no step guard\n"
    # the window closes on the clear edge's own breakpoints, which saves a cluster of short steps each period
    points = [(0.0, 0)]
    for begin, end in windows:
        points += [(begin - 10e-12, 0), (begin, 1), (end, 1), (end + CLEAR_EDGE, 0)]
    values = " ".join(f"{moment:.6e} {level}" for moment, level in points)
    enable = f"v(guard_window)*0.5*(1-tanh((v(out)-{GUARD_OFF * vdd:.4g})/0.05))"
    lines = [f"vguard_window guard_window 0 pwl({values})"]
    for phase in range(GUARD_PHASES):
        shift = 2 * np.pi * phase / GUARD_PHASES
        lines += [f"bguard{phase} guard{phase} 0 v={enable}*sin(6.283185*time/{GUARD_PERIOD:g}+{shift:.6f})",
                  f"cguard{phase} guard{phase} 0 10f"]
    return "\n".join(lines) + "\n"


def run(session, name, sequence, stop, max_step, windows, bias, first_start=START):
    folder = session.run_folder(name)
    (folder / "codes.spice").write_text(code_sources(sequence, session.vdd))
    (folder / "guard.spice").write_text(guard_source(windows, session.vdd))
    start = " ".join(f"v({node})={volts:.6f}" for node, volts in bias.items())
    (folder / "bias_start.spice").write_text(f".ic {start}\n" if bias else "* bias cell from its operating point\n")
    return session.simulate(name, "dtc", params={"stop": stop, "max_step": max_step, "first_start": first_start},
                            expect=["dtc.txt", "dtc_bias.txt"])


def settled_bias(session, name):
    """The bias cell's nodes just before a reference edge after SETTLE_STOP with the DTC running. The last periods
    alternate codes 0 and 128, and the delay must fall between them."""
    count = int(SETTLE_STOP / PERIOD)
    sequence = [0] * (count - 6) + [0, 128] * 3
    # The ramps start only for the last SETTLE_RUNNING, which saves a quarter of the run. The reference settles
    # towards its own level meanwhile, and the DTC's small load on it settles well within that time.
    folder = run(session, name, sequence, SETTLE_STOP, SETTLE_STEP, [], {}, SETTLE_STOP - SETTLE_RUNNING + START)
    time, start, out, *_rest = read_wrdata(folder / "dtc.txt", 7)
    last = (time >= SETTLE_STOP - 5 * PERIOD) & (time < SETTLE_STOP - 0.5 * PERIOD)
    delays = edge_delays(time[last], start[last], out[last], session.vdd / 2, 4)
    codes = np.array(sequence[count - 5:count - 1])
    t0 = float(np.mean(delays[codes == 0]))
    lsb = (t0 - float(np.mean(delays[codes == 128]))) / 128
    if not lsb > 0:
        raise MeasureError(f"the DTC delay does not fall as its code rises (LSB {lsb * 1e12:.3g} ps while settling)")
    time, *nodes = read_wrdata(folder / "dtc_bias.txt", len(BIAS_NODES))
    for node, volts in zip(BIAS_NODES, nodes):
        early, late = (float(np.interp(BIAS_INSTANT - span, time, volts)) for span in (0.2e-6, 0.1e-6))
        now = float(np.interp(BIAS_INSTANT, time, volts))
        if abs(now - late) > BIAS_DRIFT or abs(late - early) > BIAS_DRIFT:
            raise MeasureError(f"bias node {node} still moves by {(now - late) * 1e3:.3g} mV in the last 0.1 us")
    return {node: float(np.interp(BIAS_INSTANT, time, volts)) for node, volts in zip(BIAS_NODES, nodes)}


def memory_figure(delays):
    """Code 0 right after code 255 less code 0 two periods earlier, and the drift of code 0 over the lead-in, from
    the delays (s) of a sequence that begins with the lead-in, 255 and 0."""
    delays = np.asarray(delays, float)
    if len(delays) < LEAD + 2 or not np.all(np.isfinite(delays[:LEAD + 2])):
        raise MeasureError("the memory figure needs a delay for each period of the lead-in and the two after it")
    drift = float(delays[LEAD - 1] - delays[0])
    if abs(drift) > LEAD_DRIFT:
        raise MeasureError(f"code 0 still moves by {drift * 1e12:.3g} ps over the lead-in, more than "
                           f"{LEAD_DRIFT * 1e12:g} ps, so the memory figure would read the bench's own drift")
    return float(delays[LEAD + 1] - delays[LEAD - 1]), drift


def run_sequence(session, name, sequence, bias=None):
    """Run one code sequence after the bias has settled and WARM_UP periods of code 0; return each period's delay
    and the figures of memory, ramp, kick, drift, power and the largest solver step, for a sequence that begins with
    LEAD periods of code 0, code 255 and code 0 again. The warm-up's delays are not returned."""
    if sequence[:LEAD + 2] != [0] * LEAD + [255, 0]:
        raise MeasureError("a DTC sequence begins with code 0, then 255 and 0 again")
    bias = settled_bias(session, f"{name}_settle") if bias is None else bias
    ran = [0] * WARM_UP + list(sequence)
    windows = guard_windows(len(ran))
    stop = len(ran) * PERIOD + 2e-9
    folder = run(session, name, ran, stop, QUIET_STEP, windows, bias)
    time, start, out, vbias, idle, sensed, dtc_current, _bias_current = read_wrdata(folder / "dtc.txt", 7)
    level = session.vdd / 2

    delays = edge_delays(time, start, out, level, len(ran))
    starts = crossings(time, start, level, "rise")
    for index, (edge, delay) in enumerate(zip(starts, delays)):
        if edge + delay + GUARD_MARGIN > windows[index][1]:
            raise MeasureError(f"code {ran[index]}: out rose {delay * 1e12:.0f} ps after start, "
                               "past the end of its fine-step window")
    step = largest_time_step(time, [(edge, edge + delay) for edge, delay in zip(starts, delays)])
    if step > MAX_STEP * 1.001:
        raise MeasureError(f"the solver took a step of {step * 1e12:.3g} ps inside a ramp, above {MAX_STEP * 1e12:g} ps")
    delays, starts = delays[WARM_UP:], starts[WARM_UP:]

    # ramp of code 0 after code 0: from the reset's release to the sense
    edge = starts[LEAD - 1]
    release = crossings(time, idle, level, "fall")
    sense = crossings(time, sensed, level, "fall")
    release = release[(release > edge) & (release < edge + delays[LEAD - 1])]
    sense = sense[(sense > edge) & (sense < edge + delays[LEAD - 1])]
    if len(release) != 1 or len(sense) != 1:
        raise MeasureError(f"code 0: found {len(release)} releases and {len(sense)} sense edges in its ramp")

    # kick: vbias against its value at each start edge, through the ramp
    kick = 0.0
    for edge, delay in zip(starts[LEAD:], delays[LEAD:]):
        inside = (time >= edge) & (time <= edge + delay)
        kick = max(kick, float(np.max(np.abs(vbias[inside] - np.interp(edge, time, vbias)))))

    memory, lead_drift = memory_figure(delays)
    begin = starts[LEAD] - START
    found = {
        "memory": memory,
        "lead_drift": lead_drift,
        "ramp": sense[0] - release[0],
        "kick": kick,
        "drift": float(np.interp(starts[-1], time, vbias) - np.interp(starts[LEAD - 1], time, vbias)),
        "power": mean_power(time, -dtc_current, session.vdd, begin, begin + (len(sequence) - LEAD) * PERIOD),
        "step": step,
    }
    return folder, delays, found


def piece_sequences(pieces):
    """The rising part split into pieces, each after the lead-in and with the code before its first, whose delay is
    dropped, so that every code follows the one below it as in the whole sweep; returns (first code, sequence)."""
    if not 1 <= pieces <= 16:
        raise MeasureError(f"the DTC sweep runs in 1 to 16 pieces, not {pieces}")
    bounds = np.linspace(1, CODES, pieces + 1).round().astype(int)
    found = []
    for first, end in zip(bounds[:-1], bounds[1:]):
        before = [first - 1] if first > 1 else []
        found.append((int(first), [0] * LEAD + [255, 0] + before + list(range(first, end)) + [0]))
    return found


def sweep(session, name, pieces=1):
    """Run the whole sweep; return codes 0 to 255, their delays (s) and the run's other figures.

    Code 0 is the last lead-in period, so it follows code 0; the rest come from the rising part. A sweep in pieces
    runs them side by side from one settled bias. Its memory, ramp and power are the first piece's, and its kick,
    bias drift and largest step the worst of the pieces.
    """
    codes = np.arange(CODES)
    curve = np.empty(CODES)
    if pieces == 1:
        folder, delays, found = run_sequence(session, name, SEQUENCE)
        curve[0] = delays[LEAD - 1]
        curve[1:] = delays[LEAD + 2:LEAD + 2 + CODES - 1]
    else:
        plan = piece_sequences(pieces)
        bias = settled_bias(session, f"{name}_settle")
        with ThreadPoolExecutor(pieces) as pool:
            runs = [pool.submit(part(run_sequence, session, f"{name}_piece{index}", sequence, bias))
                    for index, (_first, sequence) in enumerate(plan)]
            results = [run.result() for run in runs]
        for (first, sequence), (_folder, delays, _found) in zip(plan, results):
            rising = sequence[LEAD + 2:-1]
            skip = rising.index(first)
            curve[first:first + len(rising) - skip] = delays[LEAD + 2 + skip:LEAD + 2 + len(rising)]
        curve[0] = results[0][1][LEAD - 1]
        found = dict(results[0][2])
        for key in ("kick", "step"):
            found[key] = max(result[2][key] for result in results)
        found["drift"] = max((result[2]["drift"] for result in results), key=abs)
        folder = session.run_folder(name)
    np.savetxt(folder / "dtc_curve.csv", np.column_stack([codes, curve * 1e12]), delimiter=",",
               fmt=["%d", "%.3f"], header="code,delay_ps", comments="")
    return codes, curve, found


def characterise(session, name):
    """Codes and delays (s) of one DTC sweep, for the loop bench and the model."""
    codes, delays, _figures = sweep(session, name)
    return codes, delays


def curve_figures(codes, delays):
    """The specification's DTC figures and those of the codes in use, from one curve."""
    curve = dtc_curve(codes, delays)
    used = dtc_used_codes(codes, delays, SPAN)
    return {
        "dtc_range_ps": curve["range"] * 1e12,
        "dtc_step_max_ps": curve["step_max"] * 1e12,
        "dtc_inl_lsb": curve["inl_lsb"],
        "dtc_slope_sign": curve["slope_sign"],
        "dtc_reversal_ps": curve["reversal"] * 1e12,
        "dtc_t0_ps": float(delays[0]) * 1e12,
        "dtc_top_code": used["top"],
        "dtc_lsb_ps": used["lsb"] * 1e12,
        "dtc_inl_used_lsb": used["inl_lsb"],
        "dtc_inl_used_endpoint_lsb": used["inl_endpoint_lsb"],
    }


def measure(session):
    spent = child_cpu_seconds()
    codes, delays, found = sweep(session, "dtc", session.dtc_pieces)
    figures = curve_figures(codes, delays)
    top = figures["dtc_top_code"]
    figures.update({
        "dtc_memory_ps": found["memory"] * 1e12,
        "dtc_lead_drift_ps": found["lead_drift"] * 1e12,
        "dtc_ramp_ps": found["ramp"] * 1e12,
        "dtc_top_start": (delays[0] - delays[top]) / found["ramp"],
        "dtc_kick_mv": found["kick"] * 1e3,
        "dtc_bias_drift_mv": found["drift"] * 1e3,
        "dtc_power_mw": found["power"] * 1e3,
        "dtc_time_step_ps": found["step"] * 1e12,
        "dtc_cpu_s": child_cpu_seconds() - spent,
    })
    return figures

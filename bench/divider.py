"""Divider bench: division count, retiming margin, reset release and power."""

import os
from pathlib import Path

import numpy as np

from bench.session import child_cpu_seconds
from bench.measure import MeasureError, crossings, mean_power, read_wrdata, worst

STDCELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TEST_MHZ = {"tt": 1400, "ss": 1300, "ff": 1600}
POWER_MHZ = 1000

# (modulus, periods) after the first entry, which is held under reset and, at 1 GHz, gives the power window
SEQUENCE = [(0, 1), (7, 1), (1, 1), (6, 1), (3, 1), (5, 1), (4, 1)]
HELD_MODULUS = 2
RESET_CYCLES = 6
SETTLE_CYCLES = 4
LOGIC_DELAY = 5e-9
BIT_EDGE = 100e-12


def edges_between(edges, start, stop):
    """How many edges fall strictly between start and stop."""
    edges = np.asarray(edges, float)
    return int(np.count_nonzero((edges > start) & (edges < stop)))


def ordered(edges, what):
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{what} edges must be finite and strictly increasing")
    return edges


def period_counts(clock_edges, out_edges):
    """DCO edges in each divider period, from one out edge to the next.

    An out edge follows its own DCO edge by the retiming delay, so each period holds exactly the DCO edges
    after its first out edge up to and including the one that launched the next.
    """
    clock_edges, out_edges = ordered(clock_edges, "clock"), ordered(out_edges, "out")
    if len(clock_edges) < 2:
        raise MeasureError("no clock to count")
    if out_edges.size and (out_edges[0] < clock_edges[0] or out_edges[-1] > clock_edges[-1]):
        raise MeasureError("out edges lie outside the counted clock")
    return [edges_between(clock_edges, start, stop) for start, stop in zip(out_edges[:-1], out_edges[1:])]


def modulus_at(time, bits, level, instants, guard=0.1):
    """The modulus that bits (modulus0 first) show at each instant; a bit within guard*level of level is refused."""
    values = []
    for instant in instants:
        if not time[0] <= instant <= time[-1]:
            raise MeasureError(f"no modulus data at {instant:g} s")
        value = 0
        for weight, bit in enumerate(bits):
            volts = np.interp(instant, time, bit)
            if abs(volts - level) < guard * level:
                raise MeasureError(f"modulus bit {weight} is changing at {instant:g} s")
            value += (volts > level) << weight
        values.append(value)
    return values


def count_errors(counts, moduli, expected_periods):
    """Periods whose count is not 8 + modulus, and every expected period that never came."""
    if len(counts) != len(moduli):
        raise MeasureError(f"{len(counts)} periods but {len(moduli)} moduli")
    if expected_periods < 1:
        raise MeasureError("no periods were expected")
    wrong = sum(count != 8 + modulus for count, modulus in zip(counts, moduli))
    return wrong + max(expected_periods - len(counts), 0)


def retime_margin(data_edges, clock_edges, period):
    """Least distance from a data edge to the sampling edges on either side, as a share of the period."""
    data_edges, clock_edges = ordered(data_edges, "data"), ordered(clock_edges, "clock")
    if data_edges.size == 0:
        raise MeasureError("the retimed data never moves")
    if period <= 0:
        raise MeasureError("the period must be positive")
    margins = []
    for edge in data_edges:
        before, after = clock_edges[clock_edges <= edge], clock_edges[clock_edges > edge]
        if before.size == 0 or after.size == 0:
            raise MeasureError(f"data edge at {edge:g} s has no sampling edge on both sides")
        margins.append(min(edge - before[-1], after[0] - edge) / period)
    return worst(margins, min)


def reset_release(time, out, clock_edges, release, count, level, settle):
    """1 when out stays low under reset and exactly count DCO edges come between release and out's first edge."""
    held = (time >= settle) & (time <= release)
    if not np.any(held):
        raise MeasureError("no samples under reset")
    if np.max(out[held]) > 0.2 * level:
        return 0
    rises = crossings(time, out, level, "rise")
    if np.any((rises >= settle) & (rises <= release)):
        return 0
    first = rises[rises > release]
    if first.size == 0:
        return 0
    return int(edges_between(clock_edges, release, first[0]) == count)


def plan(period, test_delay, held_periods):
    """Modulus changes, reset release and stop time for one run, from the divider's expected edges.

    Changes rotate among the logic's +5 ns after a divider edge, 1.5 DCO cycles after it, and 2 cycles and 1 cycle
    before the next edge, skipping a time that leaves the period too short, so early and late changes are both tried.
    """
    moduli = [HELD_MODULUS] * held_periods + [modulus for modulus, periods in SEQUENCE for _ in range(periods)]
    release = (RESET_CYCLES + 1) * period
    first_clock = release + period / 2
    edges = [first_clock + (8 + moduli[0]) * period + test_delay]
    for modulus in moduli[1:]:
        edges.append(edges[-1] + (8 + modulus) * period)
    changes, turn = [], 0
    for index in range(1, len(moduli)):
        if moduli[index] == moduli[index - 1]:
            continue
        start = edges[index - 2] if index >= 2 else release
        stop = edges[index - 1]
        options = [start + LOGIC_DELAY, start + 1.5 * period, stop - 2 * period, stop - period]
        fitting = [time for time in options if start + period < time <= stop - period]
        changes.append((fitting[turn % len(fitting)], moduli[index]))
        turn += 1
    return moduli, release, changes, edges[-1] + 2 * period


def pwl(initial, changes, edge):
    points = [(0.0, initial)]
    for time, volts in changes:
        points += [(time - edge / 2, points[-1][1]), (time + edge / 2, volts)]
    return " ".join(f"{time:.6e} {volts:.4g}" for time, volts in points)


def stimulus(vdd, moduli, release, changes):
    lines = ["* modulus bits and reset"]
    for bit in range(3):
        level = [(time, vdd * ((modulus >> bit) & 1)) for time, modulus in changes]
        lines.append(f"vmodulus{bit} modulus{bit} 0 pwl({pwl(vdd * ((moduli[0] >> bit) & 1), level, BIT_EDGE)})")
    lines.append(f"vreset reset 0 pwl({pwl(vdd, [(release, 0.0)], BIT_EDGE)})")
    return "\n".join(lines) + "\n"


def prepare(session, name, text):
    folder = session.run_folder(name)
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS
    if not library.exists():
        raise MeasureError(f"no standard-cell netlist at {library}")
    link = folder / "stdcells.spice"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(library)
    (folder / "stimulus.spice").write_text(text)


def run(session, mhz):
    period = 1e-6 / mhz
    moduli, release, changes, stop = plan(period, 0.2 * period, 3 if mhz == POWER_MHZ else 2)
    name = f"divider_{mhz}"
    prepare(session, name, stimulus(session.vdd, moduli, release, changes))
    folder = session.simulate(name, "divider", params={"period": period, "stop": stop}, expect=["divider.txt"])
    time, clk, out, reset, *rest = read_wrdata(folder / "divider.txt", 10)
    bits, (early, clk_b, late_b, current) = rest[:3], rest[3:]
    level = session.vdd / 2

    clock_edges = crossings(time, clk, level, "rise")
    out_edges = crossings(time, out, level, "rise")
    falls = crossings(time, reset, level, "fall")
    if len(falls) != 1:
        raise MeasureError(f"{name}: reset fell {len(falls)} times")
    release_time = falls[0]
    held_modulus = modulus_at(time, bits, level, [release_time])[0]
    # the edge that takes reset low starts the first period, so out follows the edge 8 + modulus later
    reset_ok = reset_release(time, out, clock_edges, release_time, 9 + held_modulus, level, SETTLE_CYCLES * period)

    running = out_edges[out_edges > release_time]
    counts = period_counts(clock_edges, running)
    errors = count_errors(counts, modulus_at(time, bits, level, running[:-1]), len(moduli) - 1)

    # the falling-edge flop samples early, the rising-edge flop samples late_b
    after = time > release_time
    sampling = crossings(time[after], clk_b[after], level, "rise")
    early_edges = np.sort(np.concatenate([crossings(time[after], early[after], level, edge) for edge in ("rise", "fall")]))
    late_edges = np.sort(np.concatenate([crossings(time[after], late_b[after], level, edge) for edge in ("rise", "fall")]))
    margin = min(retime_margin(early_edges, sampling, period), retime_margin(late_edges, clock_edges, period))

    power = None
    if mhz == POWER_MHZ:
        if len(running) < 3 or moduli[1] != moduli[2] or moduli[1] not in (1, 2):
            raise MeasureError(f"{name}: no window at modulus 9 or 10 for the power")
        power = mean_power(time, -current, session.vdd, running[0], running[2])
    return {"errors": errors, "periods": len(counts), "margin": margin, "reset_ok": reset_ok, "power": power}


def measure(session):
    begin = child_cpu_seconds()
    results = [run(session, mhz) for mhz in (POWER_MHZ, TEST_MHZ[session.process])]
    return {
        "divider_count_errors": int(sum(result["errors"] for result in results)),
        "divider_periods_checked": int(sum(result["periods"] for result in results)),
        "divider_retime_margin_pct": 100 * worst([result["margin"] for result in results], min),
        "divider_power_mw": 1e3 * float(results[0]["power"]),
        "divider_reset_ok": int(min(result["reset_ok"] for result in results)),
        "divider_cpu_s": child_cpu_seconds() - begin,
    }

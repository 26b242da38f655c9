"""Reference and clock buffer benches: duty cycle, delay and power."""

import os
from pathlib import Path

import numpy as np

from bench.session import child_cpu_seconds
from bench.measure import MeasureError, crossings, mean_power, read_wrdata, worst

STDCELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CLOCK_MHZ = (800, 1000)
SETTLE_CYCLES = 4


def link_stdcells(session, name):
    """Link the kit's standard-cell netlist into a run folder, since signoff's header loads only the device models."""
    folder = Path(session.folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS
    if not library.exists():
        raise MeasureError(f"no standard-cell netlist at {library}")
    link = folder / "stdcells.spice"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(library)


def duty_cycles(time, value, level, skip=0.0, least=3):
    """High time over period, in percent, for every whole cycle that starts after skip."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[rises >= skip]
    duties = []
    for start, stop in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < stop)]
        if len(fall) != 1:
            raise MeasureError(f"{len(fall)} falling edges between rising edges at {start:g} and {stop:g} s")
        duties.append(100 * (fall[0] - start) / (stop - start))
    if len(duties) < least:
        raise MeasureError(f"only {len(duties)} whole cycles after {skip:g} s, {least} needed")
    return np.array(duties)


def delay(time, source, target, level, edge="rise", skip=0.0):
    """Mean delay from each source edge to the next target edge of the given direction."""
    starts = crossings(time, source, level, edge)
    starts = starts[starts >= skip]
    ends = crossings(time, target, level, edge)
    delays = []
    for start in starts:
        later = ends[ends > start]
        if len(later):
            delays.append(later[0] - start)
    if not delays:
        raise MeasureError(f"no {edge} edge of the output follows an input edge")
    return float(np.mean(delays))


def duty_range(runs, level):
    """Lowest and highest duty cycle over several runs, each given as (time, value, skip)."""
    duties = [duty for time, value, skip in runs for duty in duty_cycles(time, value, level, skip)]
    return worst(duties, min), worst(duties, max)


def whole_cycles(time, value, level, skip, cycles):
    """Start and stop of the first given number of whole cycles after skip."""
    rises = crossings(time, value, level, "rise")
    rises = rises[rises >= skip]
    if len(rises) < cycles + 1:
        raise MeasureError(f"only {len(rises)} rising edges after {skip:g} s, {cycles + 1} needed")
    return rises[0], rises[cycles]


def clock_buffer(session):
    runs, power = [], None
    for mhz in CLOCK_MHZ:
        name = f"buffer_clock_{mhz}"
        period = 1e-6 / mhz
        link_stdcells(session, name)
        folder = session.simulate(name, "buffer_clock", params={"period": period, "cycles": 12}, expect=["clock.txt"])
        time, _, clock_out, current = read_wrdata(folder / "clock.txt", 3)
        runs.append((time, clock_out, SETTLE_CYCLES * period))
        if mhz == 1000:
            start, stop = whole_cycles(time, clock_out, session.vdd / 2, SETTLE_CYCLES * period, 6)
            power = mean_power(time, -current, session.vdd, start, stop)
    lowest, highest = duty_range(runs, session.vdd / 2)
    return {
        "clkbuf_duty_pct_min": lowest,
        "clkbuf_duty_pct_max": highest,
        "clkbuf_power_mw": power * 1e3,
    }


def reference_buffer(session):
    name, period = "buffer_reference", 10e-9
    link_stdcells(session, name)
    folder = session.simulate(name, "buffer_reference", params={"period": period, "cycles": 6}, expect=["reference.txt"])
    time, ref_in, ref, clk_logic, current = read_wrdata(folder / "reference.txt", 4)
    level = session.vdd / 2
    duty_cycles(time, clk_logic, level, skip=period)
    start, stop = whole_cycles(time, ref_in, level, period / 2, 4)
    return {
        "refbuf_power_mw": mean_power(time, -current, session.vdd, start, stop) * 1e3,
        "refbuf_delay_ps": delay(time, ref_in, ref, level, "rise", skip=period / 2) * 1e12,
    }


def measure(session):
    begin = child_cpu_seconds()
    figures = clock_buffer(session) | reference_buffer(session)
    figures["buffers_cpu_s"] = child_cpu_seconds() - begin
    return figures

"""Bias bench: start-up from a supply ramp under the DCO's gate line, settling and currents."""

import math

import numpy as np

from bench.session import child_cpu_seconds
from bench.measure import MeasureError, mean_power, read_wrdata

RAMP = 1e-6
STOP = 2.5e-6
FINAL = 0.2e-6
DTC_UNITS = 57
TOLERANCE = 0.01

# Nodes of a bias instance xbias whose settled voltages let a later run start without 0.5 us of settling
SETTLED_NODES = ["vbp_dco", "vbp_dtc", "xbias.vbn", "xbias.sc_node", "xbias.sc_filtered"]


def settle_time(time, value, start, final_window, tolerance=TOLERANCE):
    """Time after start at which value last leaves a band of +-tolerance around its final mean.

    The final mean is taken over the last final_window seconds; a value that still moves by more
    than the band there has not settled, which is an error.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    tail = time >= time[-1] - final_window
    if np.count_nonzero(tail) < 2 or start >= time[-1] - final_window:
        raise MeasureError("too little waveform after start to judge settling")
    final = float(np.mean(value[tail]))
    band = tolerance * abs(final)
    if band == 0 or np.any(np.abs(value[tail] - final) > band):
        raise MeasureError(f"the value has not settled within {tolerance:.0%} of {final:.4g}")
    outside = np.nonzero((time >= start) & (np.abs(value - final) > band))[0]
    return 0.0 if outside.size == 0 else float(time[outside[-1] + 1] - start)


def period_mean(time, value, period=10e-9, step=0.1e-9):
    """value averaged over one reference period, on a uniform grid, so that the references' ripple drops out."""
    grid = np.arange(time[0], time[-1], step)
    samples = int(round(period / step))
    if len(grid) < 2 * samples:
        raise MeasureError("the waveform is shorter than two reference periods")
    smooth = np.convolve(np.interp(grid, time, value), np.ones(samples) / samples, mode="valid")
    return grid[samples - 1:], smooth


def latest_settling(time, waves, start=RAMP, final_window=FINAL):
    """The latest settling time after start over waves, each averaged over a reference period first."""
    return max(settle_time(*period_mean(time, wave), start, final_window) for wave in waves)


def start_count_needed(settle, period=10e-9):
    """The least settling count of the sequencer whose band search, at cycle count + 1 after reset release, starts
    no earlier than settle."""
    return max(math.ceil(round(settle / period, 6)) - 1, 0)


def measure(session):
    begin = child_cpu_seconds()
    folder = session.simulate("bias", "bias", params={"ramp": RAMP, "stop": STOP, "dtc_units": DTC_UNITS},
                              expect=["bias.txt"])
    time, _supply, vbp_dco, vbp_dtc, bias_current, dco_current, dtc_current, vgate, ring_current = read_wrdata(
        folder / "bias.txt", columns=8)
    tail = time >= STOP - FINAL
    idco = float(np.mean(dco_current[tail]))
    idtc = float(np.mean(dtc_current[tail]))
    power = mean_power(time, -bias_current, session.vdd, STOP - FINAL, STOP)

    # Settling is judged on the currents that the DCO and DTC draw, because 1% of vbp_dtc is about 5% of the
    # DTC's current. A cell stuck off ends with flat gates, so it must also show its currents.
    try:
        settle_dco = latest_settling(time, [ring_current, dco_current])
        settle_dtc = latest_settling(time, [dtc_current])
        settle_nodes = latest_settling(time, [vbp_dco, vbp_dtc, vgate])
        started = idco > 10e-6 and idtc > DTC_UNITS * 5e-6
    except MeasureError:
        settle_dco = settle_dtc = settle_nodes = STOP - RAMP
        started = False
    return {
        "bias_settle_us": max(settle_dco, settle_dtc) * 1e6,
        "bias_settle_dco_us": settle_dco * 1e6,
        "bias_settle_dtc_us": settle_dtc * 1e6,
        "bias_settle_nodes_us": settle_nodes * 1e6,
        "bias_start_count_needed": float(start_count_needed(max(settle_dco, settle_dtc))),
        "bias_start_ok": 1.0 if started else 0.0,
        "bias_idco_ua": idco * 1e6,
        "bias_idtc_ua": idtc * 1e6,
        "bias_power_mw": power * 1e3,
        "bias_cpu_s": child_cpu_seconds() - begin,
    }

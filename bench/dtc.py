"""DTC bench: code-to-delay curve with the bias cell's switched-capacitor reference."""

import numpy as np

from bench.measure import MeasureError, crossings, dtc_curve, mean_power, read_wrdata

CODES = 256
PERIOD = 10e-9
SETTLE = 0.5e-6
MAX_STEP = "50p"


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


def sweep(session, name):
    """Run the code sweep; return the codes, their delays and the power of the DTC and bias cell."""
    folder = session.simulate(name, "dtc", params={"settle": SETTLE, "codes": CODES, "max_step": MAX_STEP},
                              expect=["dtc.txt"])
    time, start, out, _trip, _clear, dtc_current, bias_current = read_wrdata(folder / "dtc.txt", columns=6)

    # start edges before the sweep come from the settling part and are dropped
    after = time >= SETTLE
    delays = edge_delays(time[after], start[after], out[after], session.vdd / 2, CODES)
    codes = np.arange(CODES)
    np.savetxt(folder / "dtc_curve.csv", np.column_stack([codes, delays * 1e12]), delimiter=",",
               fmt=["%d", "%.3f"], header="code,delay_ps", comments="")

    stop = SETTLE + CODES * PERIOD
    power = mean_power(time, -(dtc_current + bias_current), session.vdd, SETTLE, stop)
    return codes, delays, power


def characterise(session, name):
    """Codes and delays (s) of one DTC sweep, for the loop bench and the model."""
    codes, delays, _power = sweep(session, name)
    return codes, delays


def measure(session):
    codes, delays, power = sweep(session, "dtc")
    curve = dtc_curve(codes, delays)
    return {
        "dtc_range_ps": curve["range"] * 1e12,
        "dtc_step_max_ps": curve["step_max"] * 1e12,
        "dtc_inl_lsb": curve["inl_lsb"],
        "dtc_lsb_ps": curve["lsb"] * 1e12,
        "dtc_slope_sign": curve["slope_sign"],
        "dtc_t0_ps": float(delays[-1]) * 1e12,
        "dtc_power_mw": power * 1e3,
    }

"""Known answers for the DTC bench's edge pairing."""

import numpy as np
import pytest

from bench.dtc import edge_delays
from bench.measure import MeasureError


def pulses(time, edges, width, swing=1.8):
    """Trapezoids of 20 ps edges rising at each time in edges."""
    value = np.zeros_like(time)
    for edge in edges:
        value = np.maximum(value, np.clip((time - edge) / 20e-12 + 0.5, 0, 1) *
                           np.clip((edge + width - time) / 20e-12 + 0.5, 0, 1))
    return swing * value


TIME = np.arange(0, 40e-9, 1e-12)
STARTS = [1e-9, 11e-9, 21e-9, 31e-9]


def test_delays_known():
    delays = [2.0e-9, 1.5e-9, 0.3e-9, 1.0e-9]
    start = pulses(TIME, STARTS, 3e-9)
    out = pulses(TIME, [s + d for s, d in zip(STARTS, delays)], 4e-9)
    found = edge_delays(TIME, start, out, 0.9, 4)
    assert np.allclose(found, delays, atol=1e-12)


def test_out_falling_edge_is_not_taken():
    # out high from before the start: its fall must not count, only the next rise
    start = pulses(TIME, STARTS, 3e-9)
    out = pulses(TIME, [0.2e-9] + [s + 0.8e-9 for s in STARTS[1:]], 1.5e-9)
    with pytest.raises(MeasureError):
        edge_delays(TIME, start, out, 0.9, 4)


def test_missing_out_edge_fails():
    start = pulses(TIME, STARTS, 3e-9)
    out = pulses(TIME, [s + 1e-9 for s in STARTS[:3]], 4e-9)
    with pytest.raises(MeasureError, match="start edge 3"):
        edge_delays(TIME, start, out, 0.9, 4)


def test_double_out_edge_fails():
    start = pulses(TIME, STARTS, 3e-9)
    out = pulses(TIME, sorted([s + 1e-9 for s in STARTS] + [STARTS[1] + 3e-9]), 1e-9)
    with pytest.raises(MeasureError, match="start edge 1"):
        edge_delays(TIME, start, out, 0.9, 4)


def test_wrong_start_count_fails():
    start = pulses(TIME, STARTS[:3], 3e-9)
    out = pulses(TIME, [s + 1e-9 for s in STARTS], 4e-9)
    with pytest.raises(MeasureError, match="expected 4 start edges"):
        edge_delays(TIME, start, out, 0.9, 4)


def test_garbled_input_fails():
    start = pulses(TIME, STARTS, 3e-9)
    out = np.full_like(TIME, np.nan)
    with pytest.raises(MeasureError):
        edge_delays(TIME, start, out, 0.9, 4)

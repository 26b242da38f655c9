import numpy as np
import pytest

from bench.detectors import decisions, sweep_source, threshold, window, wrong_decisions
from bench.measure import MeasureError

PERIOD = 10e-9


def ramp_edges(time, rises, falls, edge=20e-12):
    """A 1.8 V signal with linear edges that cross mid-rail at the given times."""
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - fall) / edge + 0.5, 0, 1)
        value += up - down
    return 1.8 * value


def bench_waves(offsets, picks, time_step=1e-12):
    clocks = PERIOD * (1 + np.arange(len(offsets)))
    time = np.arange(0, clocks[-1] + PERIOD, time_step)
    clock = ramp_edges(time, clocks, clocks + PERIOD / 2)
    data = ramp_edges(time, clocks + np.array(offsets), clocks + PERIOD / 2 + 1e-9)
    chosen = clocks[np.asarray(picks) == 1]
    decision = ramp_edges(time, chosen + 0.3e-9, chosen + PERIOD - 0.1e-9)
    return time, clock, data, decision


def test_decisions_read_offsets_and_levels():
    offsets = [-3e-12, 5e-12, -1e-9, 2e-9]
    time, clock, data, decision = bench_waves(offsets, [1, 0, 1, 0], time_step=0.5e-12)
    measured, picks = decisions(time, clock, data, decision, 0.9)
    assert measured == pytest.approx(offsets, abs=0.1e-12)
    assert list(picks) == [1, 0, 1, 0]


def test_decision_between_levels_fails():
    time, clock, data, decision = bench_waves([-1e-9, 1e-9], [1, 0])
    with pytest.raises(MeasureError):
        decisions(time, clock, data, 0.9 * np.ones_like(time), 0.9)


def test_missing_data_edge_fails():
    time, clock, data, decision = bench_waves([-1e-9, 1e-9], [1, 0])
    with pytest.raises(MeasureError):
        decisions(time, clock, np.zeros_like(time), decision, 0.9)


def test_one_wrong_decision_counts_one():
    offsets = [-5e-9, -1e-12, 1e-12, 5e-9]
    assert wrong_decisions(offsets, [1, 1, 1, 0]) == 1
    assert wrong_decisions(offsets[::-1], [0, 1, 1, 1]) == 1
    assert wrong_decisions(offsets, [0, 0, 1, 1]) == 4


def test_wrong_decisions_refuse_bad_input():
    with pytest.raises(MeasureError):
        wrong_decisions([], [])
    with pytest.raises(MeasureError):
        wrong_decisions([-1e-12, 1e-12], [1])
    with pytest.raises(MeasureError):
        wrong_decisions([0.0, 1e-12], [1, 0])
    with pytest.raises(MeasureError):
        wrong_decisions([-1e-12, 1e-12], [2, 0])


def test_window_takes_the_worse_side_in_both_orders():
    offsets = np.array([-100, -20, -3, 5, 50, 100]) * 1e-12
    lead_wrong = np.array([1, 1, 0, 0, 0, 0])
    lag_wrong = np.array([1, 1, 1, 1, 0, 0])
    assert window(offsets, lead_wrong) == pytest.approx(20e-12)
    assert window(offsets[::-1], lead_wrong[::-1]) == pytest.approx(20e-12)
    assert window(offsets, lag_wrong) == pytest.approx(50e-12)
    assert window(offsets[::-1], lag_wrong[::-1]) == pytest.approx(50e-12)
    assert window(offsets, [1, 1, 1, 0, 0, 0]) == pytest.approx(5e-12)


def test_window_needs_both_sides_and_a_right_end():
    with pytest.raises(MeasureError):
        window([-10e-12, -5e-12], [1, 1])
    with pytest.raises(MeasureError):
        window([-10e-12, 10e-12], [0, 0])


def test_sweep_source_places_edges():
    text = sweep_source([-2e-9, 3e-12], 1.8, first=10e-9)
    values = [float(word) for word in text[text.index("(") + 1:text.rindex(")")].split()]
    times = values[0::2]
    assert times[1] == pytest.approx(8e-9)
    assert times[3] == pytest.approx(15e-9)
    assert times[5] == pytest.approx(20.003e-9)
    pulses = sweep_source([-2e-9], 1.8, width=300e-12, first=10e-9)
    values = [float(word) for word in pulses[pulses.index("(") + 1:pulses.rindex(")")].split()]
    assert values[6] == pytest.approx(8.3e-9)


def test_threshold_sits_between_the_flip_and_moves_with_it():
    offsets = np.array([-50, -4, -2, 1, 3, 50]) * 1e-12
    assert threshold(offsets, [1, 1, 1, 0, 0, 0]) == pytest.approx(-0.5e-12)
    assert threshold(offsets[::-1], [0, 0, 0, 1, 1, 1]) == pytest.approx(-0.5e-12)
    assert threshold(offsets, [1, 1, 1, 1, 0, 0]) == pytest.approx(2e-12)
    assert threshold(offsets, [1, 1, 0, 0, 0, 0]) == pytest.approx(-3e-12)
    with pytest.raises(MeasureError):
        threshold(offsets, [1] * 6)

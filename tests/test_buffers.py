import numpy as np
import pytest

from bench.buffers import delay, duty_cycles, duty_range, link_stdcells, whole_cycles
from bench.measure import MeasureError


def square(period, duty, cycles=8, edge=20e-12, delay_s=0.0, points=20000):
    time = np.linspace(0, cycles * period, points)
    phase = ((time - delay_s) % period) / period
    high = np.clip(np.minimum(phase, duty - phase) * period / edge + 0.5, 0, 1)
    return time, 1.8 * high


def test_duty_cycle_of_known_square():
    time, value = square(1e-9, 0.40)
    assert duty_cycles(time, value, 0.9, skip=1e-9) == pytest.approx(40.0, abs=0.1)


def test_duty_cycle_is_high_time_not_low_time():
    time, value = square(1.25e-9, 0.30)
    assert np.all(np.abs(duty_cycles(time, value, 0.9) - 30.0) < 0.2)


def test_duty_range_in_both_orders():
    slow = (*square(1.25e-9, 0.47), 0.0)
    fast = (*square(1e-9, 0.53), 0.0)
    for runs in ([slow, fast], [fast, slow]):
        lowest, highest = duty_range(runs, 0.9)
        assert lowest == pytest.approx(47.0, abs=0.2)
        assert highest == pytest.approx(53.0, abs=0.2)


def test_duty_cycle_needs_edges():
    time = np.linspace(0, 10e-9, 100)
    with pytest.raises(MeasureError):
        duty_cycles(time, np.zeros_like(time), 0.9)


def test_delay_of_shifted_copy():
    time, source = square(10e-9, 0.5, cycles=4)
    _, target = square(10e-9, 0.5, cycles=4, delay_s=150e-12)
    assert delay(time, source, target, 0.9, "rise") == pytest.approx(150e-12, abs=2e-12)


def test_delay_without_output_edge_fails():
    time, source = square(10e-9, 0.5, cycles=4)
    with pytest.raises(MeasureError):
        delay(time, source, np.zeros_like(source), 0.9)


def test_whole_cycles_spans_the_asked_count():
    time, value = square(1e-9, 0.5, cycles=10)
    start, stop = whole_cycles(time, value, 0.9, 2e-9, 6)
    assert stop - start == pytest.approx(6e-9, abs=1e-12)
    with pytest.raises(MeasureError):
        whole_cycles(time, value, 0.9, 2e-9, 20)


def test_missing_standard_cells_fail(tmp_path, monkeypatch):
    class Session:
        folder = tmp_path
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(MeasureError):
        link_stdcells(Session(), "run")

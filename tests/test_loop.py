import numpy as np
import pytest

from bench import loop
from bench.measure import MeasureError


def stepped(step=150e-12, rate=10e-12, step_cycle=60, cycles=120, limit=0.0):
    """Edge errors of a loop that slews back from a reference step at rate a cycle, around a limit cycle."""
    errors = np.array([limit * (-1) ** cycle for cycle in range(cycles)], float)
    first = step_cycle - 1
    for index in range(first, cycles):
        errors[index] -= max(step - rate * (index - first), 0.0)
    return errors


def test_step_correction_of_a_known_slew():
    # 90% of 150 ps at 10 ps a cycle: 135 ps, so 13.5 cycles after the first stepped edge
    assert loop.step_correction(stepped(), 60, 150e-12) == pytest.approx(13.5, abs=0.01)
    assert loop.step_correction(stepped(rate=5e-12), 60, 150e-12) == pytest.approx(27.0, abs=0.01)


def test_step_correction_around_a_limit_cycle():
    assert loop.step_correction(stepped(limit=8e-12), 60, 150e-12) == pytest.approx(13.5, abs=1.0)


def test_step_of_the_wrong_sign_is_refused():
    errors = -stepped()
    with pytest.raises(MeasureError):
        loop.step_correction(errors, 60, 150e-12)


def test_step_never_corrected_fails():
    with pytest.raises(MeasureError):
        loop.step_correction(stepped(rate=1e-12, cycles=80), 60, 150e-12)


def test_garbled_errors_fail():
    errors = stepped()
    errors[70] = np.inf
    with pytest.raises(MeasureError):
        loop.step_correction(errors, 60, 150e-12)
    with pytest.raises(MeasureError):
        loop.step_correction(stepped()[:60], 60, 150e-12)


def test_slew_correction_of_a_known_slew():
    # 10 ps a cycle is 1/15 of the step, so 90% takes 13.5 cycles
    assert loop.slew_correction(stepped(), 60, 150e-12) == pytest.approx(13.5, abs=0.01)
    assert loop.slew_correction(stepped(rate=5e-12), 60, 150e-12) == pytest.approx(27.0, abs=0.01)


def test_slew_correction_ignores_the_limit_cycle_phase():
    # The step lands at the top of the limit cycle in one run and at its bottom in the other
    top = loop.slew_correction(stepped(limit=8e-12, step_cycle=60), 60, 150e-12)
    bottom = loop.slew_correction(stepped(limit=8e-12, step_cycle=61), 61, 150e-12)
    assert top == pytest.approx(13.5, abs=0.3)
    assert bottom == pytest.approx(13.5, abs=0.3)


def test_slew_correction_refuses_a_bad_step():
    with pytest.raises(MeasureError):
        loop.slew_correction(-stepped(), 60, 150e-12)
    with pytest.raises(MeasureError):
        loop.slew_correction(stepped(rate=1e-12, cycles=80), 60, 150e-12)
    with pytest.raises(MeasureError):
        loop.slew_correction(stepped(rate=100e-12), 60, 150e-12)
    errors = stepped()
    errors[65] = np.nan
    with pytest.raises(MeasureError):
        loop.slew_correction(errors, 60, 150e-12)
    with pytest.raises(MeasureError):
        loop.slew_correction(stepped()[:60], 60, 150e-12)


def test_step_error_in_both_orders():
    assert loop.step_error_pct(12.0, 10.0) == pytest.approx(20.0)
    assert loop.step_error_pct(10.0, 12.0) == pytest.approx(100 * 2 / 12)
    with pytest.raises(MeasureError):
        loop.step_error_pct(10.0, 0.0)


def test_sampled_code_reads_the_weights_of_high_lines():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    low_bit = np.array([0.0, 1.8, 1.8, 0.0])
    high_bit = np.array([1.8, 1.8, 0.0, 0.0])
    codes = loop.sampled_code(time, [low_bit, high_bit], [0.0, 1.0, 2.0, 3.0], 1.8, [1, 2])
    assert list(codes) == [2, 3, 1, 0]


def test_sampled_code_past_the_run_fails():
    time = np.array([0.0, 1.0, 2.0])
    line = np.array([0.0, 1.8, 1.8])
    with pytest.raises(MeasureError):
        loop.sampled_code(time, [line], [1.0, 2.5], 1.8, [1])
    with pytest.raises(MeasureError):
        loop.sampled_code(time, [line], [-0.5, 1.0], 1.8, [1])


def test_window_frequencies_follow_a_slowing_clock():
    # 1.0 GHz for 10 ns, then 0.8 GHz for 10 ns, sampled finely
    time = np.arange(0, 20e-9, 1e-12)
    phase = np.where(time < 10e-9, time * 1.0e9, 10 + (time - 10e-9) * 0.8e9)
    out = 0.9 + 0.9 * np.sin(2 * np.pi * phase)
    found = loop.window_frequencies(time, out, 0.9, 0.0, 20e-9)
    assert found == pytest.approx([1.0e9, 0.8e9], rel=1e-3)
    with pytest.raises(MeasureError):
        loop.window_frequencies(time, out, 0.9, 15e-9, 20e-9)

import numpy as np
import pytest

from bench import loop
from bench.measure import MeasureError
from bench.session import BenchError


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


def square(time, edges, period, vdd=1.8):
    """A clock with rising edges at edges, high for half of period, sampled at time."""
    out = np.zeros_like(time)
    for edge in edges:
        out[(time >= edge) & (time < edge + period / 2)] = vdd
    return out


def test_clock_edges_follow_the_reference_inverted():
    rises, falls = loop.clock_edges([10e-9, 20e-9], lag=0.2e-9)
    assert rises == pytest.approx([5.2e-9, 15.2e-9, 25.2e-9], abs=1e-15)
    assert falls == pytest.approx([10.2e-9, 20.2e-9], abs=1e-15)


def test_logic_burst_counts_the_clock_own_edges():
    rises, falls = loop.clock_edges([cycle * 10e-9 for cycle in range(1, 8)])
    # own rising edges at 15.17, 25.17, 35.17 and 45.17 ns come between the reset's release and 47.4 ns
    pulses = loop.logic_burst(47.4e-9, rises, falls)
    assert len(pulses) == loop.PRESET_EDGES - 4
    assert pulses[0][0] == pytest.approx(loop.BURST_START)
    # the clock is high at 47.4 ns, so the release pulse ends there
    assert pulses[-1] == pytest.approx((47.4e-9 - loop.BURST_WIDTH, 47.4e-9))
    # one cycle later the clock has one more edge of its own, and at 52 ns it is low
    assert len(loop.logic_burst(57.4e-9, rises, falls)) == loop.PRESET_EDGES - 5
    assert loop.logic_burst(52.0e-9, rises, falls)[-1] == pytest.approx((52.0e-9, 52.0e-9 + loop.BURST_WIDTH))


def test_logic_burst_refuses_a_release_on_the_clock_edges():
    rises, falls = loop.clock_edges([cycle * 10e-9 for cycle in range(1, 8)])
    with pytest.raises(BenchError):
        loop.logic_burst(45.3e-9, rises, falls)
    with pytest.raises(BenchError):
        loop.logic_burst(49.9e-9, rises, falls)
    # the clock alone would release the divider before 200 ns
    rises, falls = loop.clock_edges([cycle * 10e-9 for cycle in range(1, 21)])
    with pytest.raises(BenchError):
        loop.logic_burst(197.4e-9, rises, falls)


def test_burst_source_refuses_overlapping_pulses():
    assert loop.burst_source([(1e-9, 1.05e-9), (2e-9, 2.05e-9)], 1.8).startswith("vburst burst 0 pwl(")
    with pytest.raises(BenchError):
        loop.burst_source([(1e-9, 1.05e-9), (1.05e-9, 1.1e-9)], 1.8)


def test_release_instant_sits_mid_cycle_unless_the_clock_is_near():
    # counted edge at 60 ns, a 1 ns DCO cycle and 0.5 ns from the logic edge to the release
    assert loop.release_instant(60e-9, 1e-9, 0.5e-9, [50e-9, 55e-9]) == pytest.approx(59e-9, abs=1e-15)
    # a clock edge at 59.1 ns pushes it 0.15 ns early, one at 58.9 ns as far late
    assert loop.release_instant(60e-9, 1e-9, 0.5e-9, [59.1e-9], clearance=0.1e-9) == pytest.approx(58.95e-9, abs=3e-12)
    assert loop.release_instant(60e-9, 1e-9, 0.5e-9, [58.9e-9], clearance=0.1e-9) == pytest.approx(59.05e-9, abs=3e-12)
    with pytest.raises(BenchError):
        loop.release_instant(60e-9, 1e-9, 0.5e-9, [58.8e-9, 59.1e-9, 59.4e-9], clearance=0.12e-9)
    with pytest.raises(BenchError):
        loop.release_instant(60e-9, 1e-9, 0.5e-9, [59.0e-9])


def test_first_counted_edge_is_the_one_before_hold_falls():
    time = np.arange(0, 20e-9, 1e-12)
    edges = 0.3e-9 + np.arange(20) * 1e-9
    dco_out = square(time, edges, 1e-9)
    hold = np.where(time < 10.8e-9, 1.8, 0.0)
    assert loop.first_counted_edge(time, dco_out, hold, 0.9, 10.05e-9) == pytest.approx(10.3e-9, abs=2e-12)
    hold = np.where(time < 11.8e-9, 1.8, 0.0)
    assert loop.first_counted_edge(time, dco_out, hold, 0.9, 10.05e-9) == pytest.approx(11.3e-9, abs=2e-12)
    with pytest.raises(MeasureError):
        loop.first_counted_edge(time, dco_out, np.full_like(time, 1.8), 0.9, 10.05e-9)
    # a DCO that stopped long before hold fell
    stopped = square(time, edges[:6], 1e-9)
    with pytest.raises(MeasureError):
        loop.first_counted_edge(time, stopped, hold, 0.9, 10.05e-9)


def test_ten_cycle_plan_moves_the_nearest_edge():
    edges = 0.3e-9 + np.arange(60) * 1e-9
    # counted at 47.3 ns and trip at 59.5 ns: a trip at 60.16 ns needs the counted edge at 47.96 ns, and the
    # nearest edge, 48.3 ns, comes 0.34 ns early with the DCO started 0.5 ns late
    wanted, delay = loop.ten_cycle_plan(edges, 47.3e-9, 59.5e-9, 60.16e-9, 1e-9, 0.5e-9)
    assert wanted == pytest.approx(47.96e-9, abs=1e-15)
    assert delay == pytest.approx(0.16e-9, abs=1e-15)
    # an aim 0.3 ns earlier moves the edge at 47.3 ns 0.36 ns later
    wanted, delay = loop.ten_cycle_plan(edges, 47.3e-9, 59.5e-9, 59.86e-9, 1e-9, 0.5e-9)
    assert wanted == pytest.approx(47.66e-9, abs=1e-15)
    assert delay == pytest.approx(0.86e-9, abs=1e-15)
    with pytest.raises(MeasureError):
        loop.ten_cycle_plan(edges[:10], 47.3e-9, 59.5e-9, 60.16e-9, 1e-9, 0.5e-9)


def test_check_miss_comes_off_the_start_delay():
    least = loop.LEAST_DCO_DELAY
    # 0.16 ns of delay with a trip 50 ps late leaves 0.11 ns; 50 ps early gives 0.21 ns
    assert loop.next_delay(0.16e-9, 50e-12, 1e-9) == (pytest.approx(0.11e-9, abs=1e-15), 0)
    assert loop.next_delay(0.16e-9, -50e-12, 1e-9) == (pytest.approx(0.21e-9, abs=1e-15), 0)
    # at a start gain of 0.5 the start moves twice as far
    assert loop.next_delay(0.16e-9, -50e-12, 1e-9, 0.5) == (pytest.approx(0.26e-9, abs=1e-15), 0)
    # a late trip of 157.6 ps on 0.1 ns of delay moves the edges one 0.85 ns period on instead
    assert loop.next_delay(0.1e-9, 157.6e-12, 0.85e-9) == (pytest.approx(0.7924e-9, abs=1e-15), 1)
    assert loop.next_delay(0.1e-9, 157.6e-12, 0.85e-9, 0.5) == (pytest.approx(1.4848e-9, abs=1e-15), 1)
    # a delay just over the least stays, one just under moves up a period, and a miss of two periods moves up by two
    assert loop.next_delay(0.07e-9, 0.05e-9, 1e-9) == (pytest.approx(0.02e-9, abs=1e-15), 0)
    assert loop.next_delay(0.055e-9, 0.05e-9, 1e-9) == (pytest.approx(1.005e-9, abs=1e-15), 1)
    assert loop.next_delay(0.07e-9, 0.05e-9, 1e-9)[0] > least
    assert loop.next_delay(0.2e-9, 2.1e-9, 1e-9) == (pytest.approx(0.1e-9, abs=1e-15), 2)
    for bad in ((0.2e-9, float("nan"), 1e-9), (0.2e-9, 0.1e-9, 0.0), (0.2e-9, 0.1e-9, 1e-9, 0.1)):
        with pytest.raises(MeasureError):
            loop.next_delay(*bad)


def test_start_gain_from_two_check_runs():
    period = 1.005e-9
    # ss: a start 847 ps later, one period on, moved the counted edge 470 ps earlier, a gain of 0.632
    before, after = (0.12e-9, 48.600e-9), (0.967e-9, 48.130e-9)
    assert loop.start_gain(before, after, 1, period) == pytest.approx(0.535 / 0.847, abs=1e-3)
    # without the period the same runs read a negative gain, which is refused
    with pytest.raises(MeasureError, match="gain of"):
        loop.start_gain(before, after, 0, period)
    # an earlier start moving the edge earlier by less
    assert loop.start_gain((0.5e-9, 48.0e-9), (0.3e-9, 47.88e-9), 0, period) == pytest.approx(0.6, abs=1e-9)
    assert loop.start_gain((0.3e-9, 47.88e-9), (0.5e-9, 48.0e-9), 0, period) == pytest.approx(0.6, abs=1e-9)
    # a move under the least measures nothing
    with pytest.raises(MeasureError, match="too short a move"):
        loop.start_gain((0.5e-9, 48.0e-9), (0.52e-9, 48.0e-9), 0, period)


def test_lock_point_is_the_median_of_the_locked_end():
    # a limit cycle between -24 and -8 ps after a late start
    errors = np.concatenate([np.linspace(100e-12, 0, 50), -16e-12 + 8e-12 * np.array([1, -1] * 60)])
    errors[-1] = -10e-12
    assert loop.detector_lock_point(errors) == pytest.approx(-16e-12, abs=2e-12)
    assert loop.detector_lock_point(-errors) == pytest.approx(16e-12, abs=2e-12)
    with pytest.raises(MeasureError):
        loop.detector_lock_point(errors[:99])
    errors[-3] = np.inf
    with pytest.raises(MeasureError):
        loop.detector_lock_point(errors)


def test_wrong_corrections_judged_from_the_lock_point():
    errors = np.array([-12e-12, -20e-12, 30e-12])
    # -12 ps reads late and raises the fine code, -20 ps reads early and lowers it, +30 ps reads late
    early, before, after = [0, 1, 0], [100, 101, 99], [101, 99, 100]
    assert loop.wrong_corrections(errors, early, before, after, -16e-12) == 0
    assert loop.wrong_corrections(errors, early, before, after) == 1
    # swapped decisions are all wrong, from either point
    assert loop.wrong_corrections(errors, [1, 0, 1], before, after, -16e-12) == 3
    # a fine step against the error counts even with the right decision
    assert loop.wrong_corrections(errors, early, [100, 101, 99], [99, 99, 100], -16e-12) == 1
    with pytest.raises(MeasureError):
        loop.wrong_corrections(errors, early, before, after, np.nan)
    with pytest.raises(MeasureError):
        loop.wrong_corrections(errors[:2], early, before, after, -16e-12)


def test_model_table_fills_fine_128_on_the_end_point_line_only_where_missing():
    table = {0: {0: 700e6, 255: 955e6}, 1: {0: 720e6, 128: 800e6, 255: 975e6}}
    full = loop.model_table(table)
    assert full[0][128] == pytest.approx(700e6 + 255e6 * 128 / 255)
    assert full[1][128] == 800e6
    assert 128 not in table[0]
    with pytest.raises(MeasureError):
        loop.model_table({0: {0: 700e6, 128: 800e6}})


def test_cycle_difference_takes_the_largest_either_way():
    transistor = np.array([10e-12, 5e-12, -3e-12])
    assert loop.cycle_difference(transistor + [0, 8e-12, 0], transistor) == pytest.approx(8e-12)
    assert loop.cycle_difference(transistor - [0, 8e-12, 0], transistor) == pytest.approx(8e-12)
    assert loop.cycle_difference(transistor, transistor + [0, 0, 9e-12]) == pytest.approx(9e-12)


@pytest.mark.parametrize("model", [np.array([1e-12, 2e-12]), np.array([1e-12, np.nan, 2e-12])])
def test_cycle_difference_refuses_missing_cycles(model):
    with pytest.raises(MeasureError):
        loop.cycle_difference(model, np.array([1e-12, 2e-12, 3e-12]))


def test_settling_plan_delays_the_dco_by_less_than_a_period():
    period = 1.0e-9
    least = loop.LEAST_DCO_DELAY
    # the first run counted the edge at 47 ns and tripped 12.3 ns later; a trip at 59.45 ns needs the DCO 150 ps later
    wanted, shift = loop.settling_plan(47e-9, 59.3e-9, 59.45e-9, period)
    assert wanted == pytest.approx(47.15e-9)
    assert shift == pytest.approx(least + 0.15e-9)
    # a trip 150 ps earlier needs the next edge, a period less 150 ps later
    wanted, shift = loop.settling_plan(47e-9, 59.3e-9, 59.15e-9, period)
    assert wanted == pytest.approx(46.85e-9)
    assert shift == pytest.approx(least + period - 0.15e-9)
    with pytest.raises(MeasureError):
        loop.settling_plan(47e-9, 46e-9, 59.15e-9, period)

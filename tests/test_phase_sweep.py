"""Known answers for the DTC-plus-BBPD phase sweep."""

import numpy as np
import pytest

from bench.detectors import decisions
from bench.measure import MeasureError
from bench.phase_sweep import GUARD, judge, placement_errors, start_source, with_missed_trips

PERIOD = 10e-9
OFFSETS = np.array([-4400, -1000, -50, -10, 2, 50, 1000, 4500]) * 1e-12
RIGHT = (OFFSETS < 0).astype(int)


def ramp_edges(time, rises, falls, edge=20e-12):
    """A 1.8 V signal with linear edges that cross mid-rail at the given times."""
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        value += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - fall) / edge + 0.5, 0, 1)
    return 1.8 * value


def sweep_waves(offsets, picks, time_step=1e-12):
    """ref, a dtc_out latched from its rise to the next logic edge, and early, one reference period each."""
    edges = PERIOD * (1 + np.arange(len(offsets)))
    time = np.arange(0, edges[-1] + PERIOD, time_step)
    ref = ramp_edges(time, edges, edges + PERIOD / 2)
    out = ramp_edges(time, edges + np.asarray(offsets), edges + PERIOD / 2 + 50e-12)
    chosen = edges[np.asarray(picks) == 1]
    early = ramp_edges(time, chosen + 0.5e-9, chosen + PERIOD + 0.5e-9)
    return time, ref, out, early


def test_right_sweep_has_no_wrong_decision():
    result = judge(OFFSETS, RIGHT)
    assert result == {"wrong": 0, "points": 8, "near_zero": 2, "span": pytest.approx(8900e-12)}


def test_one_wrong_decision_counts_one_in_both_orders():
    picks = RIGHT.copy()
    picks[1] = 0
    assert judge(OFFSETS, picks)["wrong"] == 1
    assert judge(OFFSETS[::-1], picks[::-1])["wrong"] == 1


def test_swapped_sign_is_wrong_outside_the_guard():
    assert judge(OFFSETS, 1 - RIGHT)["wrong"] == 6
    assert judge(-OFFSETS, RIGHT)["wrong"] == 6


def test_guard_keeps_near_zero_apart():
    offsets = np.array([-3e-9, -GUARD, -GUARD - 1e-12, GUARD, GUARD + 1e-12, 3e-9])
    picks = np.array([1, 0, 0, 1, 1, 0])
    result = judge(offsets, picks)
    assert result["near_zero"] == 2
    assert result["wrong"] == 2


def test_judge_refuses_bad_input():
    with pytest.raises(MeasureError):
        judge([], [])
    with pytest.raises(MeasureError):
        judge(OFFSETS, RIGHT[:-1])
    with pytest.raises(MeasureError):
        judge(np.where(OFFSETS == 2e-12, np.nan, OFFSETS), RIGHT)
    with pytest.raises(MeasureError):
        judge(OFFSETS, np.where(RIGHT == 1, 2, 0))
    with pytest.raises(MeasureError):
        judge(OFFSETS[OFFSETS < 0], RIGHT[OFFSETS < 0])


def test_latched_lead_read_as_lag_counts_from_waves():
    picks = RIGHT.copy()
    picks[0] = 0
    time, ref, out, early = sweep_waves(OFFSETS, picks)
    offsets, read = decisions(time, ref, out, early, 0.9)
    assert offsets == pytest.approx(OFFSETS, abs=0.5e-12)
    assert judge(offsets, read)["wrong"] == 1


def test_missing_dtc_out_fails():
    time, ref, out, early = sweep_waves(OFFSETS, RIGHT)
    with pytest.raises(MeasureError):
        decisions(time, ref, np.zeros_like(time), early, 0.9)


def test_missed_trip_is_judged_at_its_target():
    # the 4.4 ns lead never sets dtc_out, so the detector reads a lag there: one wrong decision
    time, ref, out, early = sweep_waves(OFFSETS, RIGHT)
    edges = PERIOD * (1 + np.arange(len(OFFSETS)))
    out = ramp_edges(time, edges[1:] + OFFSETS[1:], edges[1:] + PERIOD / 2 + 50e-12)
    picks = RIGHT.copy()
    picks[0] = 0
    early = ramp_edges(time, edges[picks == 1] + 0.5e-9, edges[picks == 1] + PERIOD + 0.5e-9)
    missed = []
    offsets, read = decisions(time, ref, out, early, 0.9, missing=missed)
    assert missed == [0] and np.isnan(offsets[0])
    filled = with_missed_trips(offsets, OFFSETS)
    assert filled[0] == OFFSETS[0] and filled[1:] == pytest.approx(OFFSETS[1:], abs=0.5e-12)
    assert judge(filled, read)["wrong"] == 1


def test_missed_trip_with_the_right_decision_is_not_wrong():
    # a lag point whose dtc_out never rose still reads a lag, which is right for its target
    offsets = np.array([-1000e-12, np.nan, 50e-12])
    targets = np.array([-1000e-12, 4500e-12, 50e-12])
    assert judge(with_missed_trips(offsets, targets), np.array([1, 0, 0]))["wrong"] == 0
    with pytest.raises(MeasureError):
        with_missed_trips(offsets, targets[:2])


def test_placement_errors_known_and_filled():
    shifts = np.array([-7, -9, -12, -15, -20, -24, -30, -35]) * 1e-12
    time, ref, out, _early = sweep_waves(OFFSETS + shifts, RIGHT)
    assert placement_errors(time, ref, out, 0.9, OFFSETS, 0) == pytest.approx(shifts, abs=0.5e-12)

    # the first lead lost: it takes its neighbour's error
    lost = (time > PERIOD - 5e-9) & (time < PERIOD + 5.2e-9)
    out = np.where(lost, 0.0, out)
    errors = placement_errors(time, ref, out, 0.9, OFFSETS, 0)
    assert errors[0] == pytest.approx(shifts[1], abs=0.5e-12)
    assert errors[1:] == pytest.approx(shifts[1:], abs=0.5e-12)


def test_placement_errors_refuse_bad_input():
    time, ref, out, _early = sweep_waves(OFFSETS, RIGHT)
    with pytest.raises(MeasureError):
        placement_errors(time, ref, np.zeros_like(time), 0.9, OFFSETS, 0)
    with pytest.raises(MeasureError):
        placement_errors(time, ref, out, 0.9, OFFSETS, 1)


def test_start_source_falls_at_each_start():
    text = start_source([-2e-9, -6e-9], 1.8)
    values = [float(word) for word in text[text.index("(") + 1:text.index(")")].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    falls = times[:-1][(levels[:-1] > 0.9) & (levels[1:] < 0.9)]
    assert falls == pytest.approx([8e-9, 14e-9])
    with pytest.raises(MeasureError):
        start_source([-2e-9, -9e-9], 1.8)


def test_settling_run_takes_the_coarse_step(monkeypatch):
    from bench import phase_sweep
    runs = []

    def run(session, name, starts, bias=None, max_step=phase_sweep.MAX_STEP):
        runs.append((name, max_step))
        raise MeasureError("stop after the first run")

    monkeypatch.setattr(phase_sweep, "run", run)
    with pytest.raises(MeasureError, match="first run"):
        phase_sweep.measure(type("Session", (), {"vdd": 1.8})())
    assert runs == [("phase_sweep_settle", "200p")]
    assert phase_sweep.MAX_STEP == "50p"


def test_fine_threshold_is_midway_between_the_last_early_and_first_late():
    from bench.phase_sweep import fine_threshold
    offsets = np.array([-19, -16, -22, -13, -25, -10]) * 1e-12
    picks = (offsets < -17.5e-12).astype(int)
    assert fine_threshold(offsets, picks) == pytest.approx(-17.5e-12)
    assert fine_threshold(offsets[::-1], picks[::-1]) == pytest.approx(-17.5e-12)
    # a detector that turns at +17.5 ps reads the other way round
    assert fine_threshold(-offsets, (-offsets < 17.5e-12).astype(int)) == pytest.approx(17.5e-12)


def test_fine_threshold_takes_a_small_overlap_in_both_orders():
    from bench.phase_sweep import fine_threshold
    offsets = np.array([-28, -31.2, -30.6, -34]) * 1e-12
    picks = np.array([0, 0, 1, 1])
    assert fine_threshold(offsets, picks) == pytest.approx(-30.9e-12)
    assert fine_threshold(offsets[::-1], picks[::-1]) == pytest.approx(-30.9e-12)


@pytest.mark.parametrize("picks", [[1, 1, 1], [0, 0, 0], [0, 1, 1]])
def test_fine_threshold_refuses_no_turn_or_an_overlap(picks):
    from bench.phase_sweep import fine_threshold
    with pytest.raises(MeasureError):
        fine_threshold(np.array([-25, -18, -10]) * 1e-12, np.array(picks))


def test_fine_threshold_refuses_a_missing_offset():
    from bench.phase_sweep import fine_threshold
    with pytest.raises(MeasureError):
        fine_threshold(np.array([-25, np.nan, -10]) * 1e-12, np.array([1, 1, 0]))


def test_guard_grows_with_the_threshold_on_either_side():
    from bench.phase_sweep import guard_for
    assert guard_for(-18.8e-12) == pytest.approx(21.8e-12)
    assert guard_for(4.1e-12) == pytest.approx(7.1e-12)

import numpy as np
import pytest

from bench import measure
from bench.measure import MeasureError


def square(frequency, stop, duty=0.5, step=1e-12, high=1.8):
    time = np.arange(0.0, stop, step)
    phase = (time * frequency) % 1.0
    return time, np.where(phase < duty, high, 0.0)


def test_frequency_of_a_known_square_wave():
    time, value = square(1.0e9, 20e-9)
    assert measure.frequency(time, value, 0.9) == pytest.approx(1.0e9, rel=1e-3)


def test_frequency_needs_edges():
    time, value = square(1.0e9, 2.2e-9)
    with pytest.raises(MeasureError):
        measure.frequency(time, value, 0.9)


def test_crossings_tell_rise_from_fall():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert measure.crossings(time, value, 1.0, "rise") == pytest.approx([0.5])
    assert measure.crossings(time, value, 1.0, "fall") == pytest.approx([2.5])
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 1.0, "both")


def test_dtc_curve_of_a_falling_line_with_one_long_step():
    codes = np.arange(256)
    delays = 2.0e-9 - 7e-12 * codes
    delays[128:] -= 3e-12
    figures = measure.dtc_curve(codes, delays)
    assert figures["range"] == pytest.approx(255 * 7e-12 + 3e-12)
    assert figures["step_max"] == pytest.approx(10e-12)
    assert figures["slope_sign"] == -1
    assert figures["lsb"] == pytest.approx((255 * 7e-12 + 3e-12) / 255)
    assert 0.1 < figures["inl_lsb"] < 0.3


def test_dtc_curve_rising_slope_is_reported():
    codes = np.arange(10)
    assert measure.dtc_curve(codes, 1e-9 + 5e-12 * codes)["slope_sign"] == 1


def test_dtc_curve_refuses_gaps_and_missing_delays():
    with pytest.raises(MeasureError):
        measure.dtc_curve([0, 1, 3], [3e-9, 2e-9, 1e-9])
    with pytest.raises(MeasureError):
        measure.dtc_curve([0, 1, 2], [3e-9, np.nan, 1e-9])
    with pytest.raises(MeasureError):
        measure.dtc_curve([0, 1, 2], [1e-9, 1e-9, 1e-9])


def test_locked_cycles_count_back_from_the_end():
    errors = [300e-12, 150e-12, 50e-12, -99e-12, 20e-12, 101e-12, 10e-12, -30e-12]
    assert measure.locked_cycles(errors, 100e-12) == 2
    assert measure.locked_cycles(errors[:5], 100e-12) == 3
    assert measure.locked_cycles([0.0] * 7, 100e-12) == 7
    assert measure.locked_cycles([0.0, np.inf, 0.0, 0.0], 100e-12) == 2
    assert measure.locked_cycles([0.0, -np.inf, 0.0], 100e-12) == 1
    with pytest.raises(MeasureError):
        measure.locked_cycles([], 100e-12)
    with pytest.raises(MeasureError):
        measure.locked_cycles([0.0, np.nan], 100e-12)


def test_mean_power_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, 2e-3, 4e-3)
    assert measure.mean_power(time, current, 1.8, 0, 10e-9) == pytest.approx(1.8 * 3e-3, rel=1e-2)
    assert measure.mean_power(time, current, 1.8, 6e-9, 10e-9) == pytest.approx(1.8 * 4e-3)
    with pytest.raises(MeasureError):
        measure.mean_power(time, current, 1.8, 20e-9, 30e-9)


def test_worst_in_both_orders():
    assert measure.worst([3.0, 5.0]) == 5.0
    assert measure.worst([5.0, 3.0]) == 5.0
    assert measure.worst([5.0, 3.0], min) == 3.0
    assert measure.worst([3.0, 5.0], min) == 3.0
    with pytest.raises(MeasureError):
        measure.worst([])


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 5\n1e-9 2 1e-9 6\n2e-9 3 2e-9 7\n")
    time, first, second = measure.read_wrdata(path, 2)
    assert list(time) == [0, 1e-9, 2e-9]
    assert list(second) == [5, 6, 7]
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, 3)
    (tmp_path / "bad.txt").write_text("0 1\nnot numbers\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "bad.txt")
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "missing.txt")


def test_local_gain_takes_the_bracketing_codes():
    from bench.loop import local_gain
    codes = {0: 900e6, 128: 960e6, 255: 1000e6}
    assert local_gain(codes, 10) == pytest.approx(60e6 / 128)
    assert local_gain(codes, 200) == pytest.approx(40e6 / 127)
    assert local_gain(codes, 255) == pytest.approx(40e6 / 127)
    with pytest.raises(MeasureError):
        local_gain({0: 1e9, 255: 0.9e9}, 100)
    with pytest.raises(MeasureError):
        local_gain({0: 1e9}, 0)


def test_edge_errors_pair_each_reference_edge_with_the_nearest_divided_edge():
    from bench.loop import edge_errors
    reference = [10e-9, 20e-9, 30e-9]
    divided = [10.1e-9, 19.95e-9, 44e-9]
    errors = edge_errors(reference, divided)
    assert errors[0] == pytest.approx(100e-12)
    assert errors[1] == pytest.approx(-50e-12)
    assert errors[2] == np.inf


def test_dtc_step_of_a_five_code_ripple():
    # 2 ps ripple with a period of five codes on a 7 ps line: steps of 5, 9, 9, 5 and 7 ps
    codes = np.arange(256)
    ripple = np.array([0.0, 2.0, 0.0, -2.0, 0.0])[codes % 5] * 1e-12
    figures = measure.dtc_curve(codes, 2.0e-9 - 7e-12 * codes + ripple)
    assert figures["step_max"] == pytest.approx(9e-12)
    assert figures["reversal"] == 0
    deep = np.array([0.0, 8.0, 0.0, -8.0, 0.0])[codes % 5] * 1e-12
    assert measure.dtc_curve(codes, 2.0e-9 - 7e-12 * codes + deep)["reversal"] == pytest.approx(1e-12)


def test_dtc_used_codes_of_a_line_and_of_a_bent_top():
    codes = np.arange(256)
    line = 2.0e-9 - 7e-12 * codes
    used = measure.dtc_used_codes(codes, line)
    assert used["top"] == 178
    assert used["lsb"] == pytest.approx(7e-12)
    assert used["inl_lsb"] == pytest.approx(0, abs=1e-9)
    bent = line + np.where(codes > 150, 0.04 * (codes - 150) ** 2 * 1e-12, 0)
    assert measure.dtc_used_codes(codes, bent)["inl_lsb"] > 1


def test_dtc_used_codes_inl_of_a_bow_from_both_lines():
    # a parabola of height h over the codes in use sits h/6 from the least-squares line and h/4 from the end points
    codes = np.arange(256)
    bow = 2.0e-9 - 7e-12 * codes + 42e-12 * (codes / 178.0) ** 2
    used = measure.dtc_used_codes(codes, bow)
    top = used["top"]
    height = 42e-12 * (top / 178.0) ** 2
    assert used["inl_lsb"] == pytest.approx(height / 6 / used["lsb"], rel=0.05)
    assert used["inl_endpoint_lsb"] == pytest.approx(height / 4 / ((bow[0] - bow[top]) / top), rel=0.05)


def test_locked_limit_reads_each_bound(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nfigure = "a.low"\nmin = 3\n\n[[spec]]\nfigure = "a.high"\nmax = -7\n')
    assert measure.locked_limit(path, "a.low", "min") == 3
    assert measure.locked_limit(path, "a.high", "max") == -7
    with pytest.raises(measure.MeasureError, match="no upper limit"):
        measure.locked_limit(path, "a.low", "max")
    path.write_text("[[spec]\n")
    with pytest.raises(measure.MeasureError, match="can't read"):
        measure.locked_limit(path, "a.low", "min")

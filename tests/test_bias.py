"""Known answers for the bias bench's settling time."""

import numpy as np
import pytest

from bench.bias import latest_settling, period_mean, settle_time, start_count_needed
from bench.measure import MeasureError

TIME = np.linspace(0, 3e-6, 30001)


def test_exponential_settles_at_known_time():
    # 1 V final from 0.5 V with a 100 ns time constant from 1 us, so 1% is reached after tau ln(50)
    value = np.where(TIME < 1e-6, 0.5, 1 - 0.5 * np.exp(-(TIME - 1e-6) / 100e-9))
    assert settle_time(TIME, value, 1e-6, 0.2e-6) == pytest.approx(100e-9 * np.log(50), abs=2e-9)


def test_falling_value_settles_too():
    value = np.where(TIME < 1e-6, 1.8, 0.6 + 1.2 * np.exp(-(TIME - 1e-6) / 50e-9))
    assert settle_time(TIME, value, 1e-6, 0.2e-6) == pytest.approx(50e-9 * np.log(200), abs=2e-9)


def test_slower_of_two_is_larger():
    fast = 1 - 0.5 * np.exp(-np.clip(TIME - 1e-6, 0, None) / 50e-9)
    slow = 1 - 0.5 * np.exp(-np.clip(TIME - 1e-6, 0, None) / 150e-9)
    assert settle_time(TIME, slow, 1e-6, 0.2e-6) > 2.5 * settle_time(TIME, fast, 1e-6, 0.2e-6)


def test_still_moving_fails():
    value = 1 - 0.5 * np.exp(-np.clip(TIME - 1e-6, 0, None) / 2e-6)
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(TIME, value, 1e-6, 0.2e-6)


def test_ripple_beyond_band_fails():
    value = 1 + 0.02 * np.sin(2 * np.pi * 1e8 * TIME)
    with pytest.raises(MeasureError):
        settle_time(TIME, value, 1e-6, 0.2e-6)


def test_start_past_the_end_fails():
    with pytest.raises(MeasureError):
        settle_time(TIME, np.ones_like(TIME), 2.9e-6, 0.2e-6)


def test_ripple_of_the_reference_averages_out():
    # 3% of 100 MHz ripple on a 100 ns settling from 0.5 to 1 V: the period mean settles as the plain exponential
    plain = np.where(TIME < 1e-6, 0.5, 1 - 0.5 * np.exp(-(TIME - 1e-6) / 100e-9))
    rippled = plain + 0.03 * np.sin(2 * np.pi * 1e8 * TIME)
    with pytest.raises(MeasureError):
        settle_time(TIME, rippled, 1e-6, 0.2e-6)
    expected = 100e-9 * np.log(50)
    assert settle_time(*period_mean(TIME, rippled), 1e-6, 0.2e-6) == pytest.approx(expected, abs=8e-9)


def test_period_mean_of_a_short_wave_fails():
    with pytest.raises(MeasureError, match="shorter"):
        period_mean(TIME[:100], TIME[:100])


def rippled_current(tau, final=1e-3):
    # a current rising to its final value from a tenth of it, with 5% of reference ripple
    settling = np.where(TIME < 1e-6, 0.1 * final, final * (1 - 0.9 * np.exp(-(TIME - 1e-6) / tau)))
    return settling * (1 + 0.05 * np.sin(2 * np.pi * 1e8 * TIME))


@pytest.mark.parametrize("order", [1, -1])
def test_latest_settling_is_the_slower_current(order):
    waves = [rippled_current(40e-9), rippled_current(120e-9)][::order]
    assert latest_settling(TIME, waves, 1e-6, 0.2e-6) == pytest.approx(120e-9 * np.log(90), abs=8e-9)


def test_current_settles_later_than_its_gate():
    # A square-law source with 0.25 V of overdrive: its gate within 1% of 0.55 V (5.5 mV) leaves the current
    # 4.4% off, and the current is within 1% only once the gate is within 0.625 mV
    gate = np.where(TIME < 1e-6, 1.8, 0.55 + 0.3 * np.exp(-(TIME - 1e-6) / 100e-9))
    current = 1e-3 * ((1.8 - 1.0 - gate) / 0.25) ** 2
    gate_time = latest_settling(TIME, [gate], 1e-6, 0.2e-6)
    current_time = latest_settling(TIME, [current], 1e-6, 0.2e-6)
    assert gate_time == pytest.approx(100e-9 * np.log(0.3 / 0.0055), abs=8e-9)
    assert current_time == pytest.approx(100e-9 * np.log(0.3 / (0.25 * (1 - np.sqrt(0.99)))), abs=8e-9)


def test_latest_settling_of_a_wave_still_moving_fails():
    with pytest.raises(MeasureError, match="not settled"):
        latest_settling(TIME, [rippled_current(40e-9), rippled_current(2e-6)], 1e-6, 0.2e-6)


@pytest.mark.parametrize("settle, count", [(0.6551e-6, 65), (0.5974e-6, 59), (0.33e-6, 32), (0.331e-6, 33), (0.0, 0)])
def test_start_count_covers_the_settling(settle, count):
    # The search starts at cycle count + 1, so 0.33 us is covered by today's 32 and 0.331 us is not
    assert start_count_needed(settle) == count

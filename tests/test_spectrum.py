import numpy as np
import pytest

from bench.measure import MeasureError
from bench.spectrum import integrated_jitter, spur_dbc

PERIOD = 1e-9


def edges_with(phase_seconds):
    return np.arange(len(phase_seconds)) * PERIOD + 3e-9 + np.asarray(phase_seconds)


def tone(count, offset_hz, amplitude_s):
    times = np.arange(count) * PERIOD
    return amplitude_s * np.sin(2 * np.pi * offset_hz * times)


def test_sawtooth_gives_its_fundamental():
    # a 2% gain error at 1 GHz leaves 20 ps peak to peak, 20*log10(f0*20 ps) = -33.98 dBc
    count = 8192
    cycle = 97.3
    ramp = ((np.arange(count) / cycle) % 1.0 - 0.5) * 20e-12
    assert spur_dbc(edges_with(ramp)) == pytest.approx(20 * np.log10(1e9 * 20e-12), abs=0.5)


def test_sine_tone_level():
    # 1 ps of sine phase at 1 GHz is 6.28 mrad, a sideband of -50.07 dBc
    level = spur_dbc(edges_with(tone(4096, 3.1e6, 1e-12)))
    assert level == pytest.approx(20 * np.log10(np.pi * 1e-3), abs=0.2)


def test_a_factor_of_two_shows():
    small = spur_dbc(edges_with(tone(4096, 3.1e6, 1e-12)))
    large = spur_dbc(edges_with(tone(4096, 3.1e6, 2e-12)))
    assert large - small == pytest.approx(6.02, abs=0.1)


@pytest.mark.parametrize("first,second", [(4e-12, 1e-12), (1e-12, 4e-12)])
def test_worst_tone_is_picked_in_both_orders(first, second):
    phase = tone(8192, 2.3e6, first) + tone(8192, 11.7e6, second)
    expected = 20 * np.log10(np.pi * 1e9 * max(first, second))
    assert spur_dbc(edges_with(phase)) == pytest.approx(expected, abs=0.2)


def test_offsets_outside_the_range_are_left_out():
    phase = tone(8192, 2.3e6, 4e-12) + tone(8192, 11.7e6, 1e-12)
    assert spur_dbc(edges_with(phase), lowest=5e6) == pytest.approx(20 * np.log10(np.pi * 1e-3), abs=0.2)


def test_a_clean_clock_has_no_spur_left():
    assert spur_dbc(edges_with(tone(4096, 3.1e6, 1e-12) * 1e-6)) < -150


@pytest.mark.parametrize("edges", [
    [],
    np.arange(10) * PERIOD,
    np.r_[np.arange(100) * PERIOD, np.nan],
    np.arange(100)[::-1] * PERIOD,
    np.r_[np.arange(50), np.arange(50)] * PERIOD,
])
def test_garbled_edges_fail(edges):
    with pytest.raises(MeasureError):
        spur_dbc(edges)


def test_flat_profile():
    # -100 dBc/Hz over 10 kHz to 50 MHz at 1 GHz: sqrt(2e-10 * 49.99e6) / 2pi / 1 GHz = 15.91 ps
    jitter = integrated_jitter([1e3, 1e9], [-100, -100], 1e9)
    assert jitter == pytest.approx(np.sqrt(2e-10 * (50e6 - 10e3)) / (2 * np.pi * 1e9), rel=1e-6)


def test_falling_profile():
    # -80 dBc/Hz at 100 kHz falling 20 dB a decade: 2 * 1e-8 * 1e10 * (1/10e3 - 1/50e6) rad^2
    offsets = [1e3, 1e5, 1e8]
    levels = [-40, -80, -140]
    expected = np.sqrt(2 * 1e-8 * 1e10 * (1 / 10e3 - 1 / 50e6)) / (2 * np.pi * 1e9)
    assert integrated_jitter(offsets, levels, 1e9) == pytest.approx(expected, rel=1e-6)


def test_band_edges_are_interpolated():
    # a 1/f segment from 1 kHz to 1 MHz, then flat: the 1/f part alone gives ln(100) decades' worth
    offsets = [1e3, 1e6, 1e9]
    levels = [-70, -100, -100]
    one_over_f = 1e-10 * 1e6 * np.log(1e6 / 10e3)
    flat = 1e-10 * (50e6 - 1e6)
    expected = np.sqrt(2 * (one_over_f + flat)) / (2 * np.pi * 1e9)
    assert integrated_jitter(offsets, levels, 1e9) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("offsets,levels", [
    ([1e5, 1e9], [-100, -100]),
    ([1e3, 1e7], [-100, -100]),
    ([1e3, 1e9], [-100]),
    ([1e9, 1e3], [-100, -100]),
    ([1e3, 1e9], [-100, np.nan]),
    ([1e3], [-100]),
])
def test_garbled_profiles_fail(offsets, levels):
    with pytest.raises(MeasureError):
        integrated_jitter(offsets, levels, 1e9)

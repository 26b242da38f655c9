import numpy as np
import pytest

from bench.measure import MeasureError
from bench.spectrum import edge_jitter, integrated_jitter, spur_dbc, spur_lines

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


# Integrated jitter of edges

def test_edge_jitter_of_a_tone_in_the_band():
    # 10 ps of sine at 1 MHz is 7.07 ps rms; tones at 2 kHz and 120 MHz lie outside 10 kHz to 50 MHz
    count = 1 << 19
    phase = tone(count, 1.0e6, 10e-12) + tone(count, 2e3, 10e-12) + tone(count, 120e6, 10e-12)
    assert edge_jitter(edges_with(phase)) == pytest.approx(10e-12 / np.sqrt(2), rel=0.02)


@pytest.mark.parametrize("first, second", [(8e-12, 2e-12), (2e-12, 8e-12)])
def test_edge_jitter_adds_tones_in_power(first, second):
    count = 1 << 19
    phase = tone(count, 0.3e6, first) + tone(count, 17e6, second)
    assert edge_jitter(edges_with(phase)) == pytest.approx(np.hypot(first, second) / np.sqrt(2), rel=0.02)


def test_edge_jitter_of_a_known_profile():
    # Timing noise of -100 dBc/Hz up to 1 MHz, falling 20 dB a decade above, on a 1 GHz clock: every line
    # has its exact power and a random phase
    count = 1 << 20
    offsets = np.fft.rfftfreq(count, PERIOD)[1:]
    level = -100 - 20 * np.log10(np.maximum(offsets / 1e6, 1.0))
    timing_psd = 2 * 10 ** (level / 10) / (2 * np.pi * 1e9) ** 2
    angle = 2 * np.pi * np.random.default_rng(5).random(offsets.size)
    spectrum = np.sqrt(count / PERIOD * timing_psd / 2) * np.exp(1j * angle)
    timing = np.fft.irfft(np.r_[0, spectrum], count)
    expected = integrated_jitter([1e3, 1e6, 5e8], [-100, -100, -100 - 20 * np.log10(500)], 1e9)
    assert edge_jitter(edges_with(timing)) == pytest.approx(expected, rel=0.01)


def test_edge_jitter_of_twice_the_noise_shows():
    count = 1 << 19
    small = edge_jitter(edges_with(tone(count, 1.0e6, 5e-12)))
    assert edge_jitter(edges_with(tone(count, 1.0e6, 10e-12))) == pytest.approx(2 * small, rel=0.01)


@pytest.mark.parametrize("edges", [
    np.arange(1 << 16) * PERIOD,
    np.arange(1 << 19) * 20e-9,
    np.r_[np.arange(1 << 19) * PERIOD, np.nan],
    np.arange(1 << 19)[::-1] * PERIOD,
])
def test_edge_jitter_of_garbled_or_short_edges_fails(edges):
    with pytest.raises(MeasureError):
        edge_jitter(edges)


# Fractional tone and the other lines apart

@pytest.mark.parametrize("tone_s, other_s", [(4e-12, 1e-12), (1e-12, 4e-12)])
def test_tone_and_other_line_apart(tone_s, other_s):
    phase = tone(16384, 97.65625e3 * 10, tone_s) + tone(16384, 14.3e6, other_s)
    fractional, other = spur_lines(edges_with(phase), 976.5625e3, lowest=400e3, highest=45e6)
    assert fractional == pytest.approx(20 * np.log10(np.pi * 1e9 * tone_s), abs=0.2)
    assert other == pytest.approx(20 * np.log10(np.pi * 1e9 * other_s), abs=0.2)
    assert max(fractional, other) == pytest.approx(spur_dbc(edges_with(phase), lowest=400e3, highest=45e6), abs=1e-9)


def test_a_missing_tone_reads_low():
    fractional, other = spur_lines(edges_with(tone(16384, 14.3e6, 1e-12)), 976.5625e3, lowest=400e3, highest=45e6)
    assert fractional < other - 60


@pytest.mark.parametrize("offset, lowest", [(976.5625e3, 2e6), (50e6, 400e3), (0.0, 0.0)])
def test_a_tone_outside_the_range_fails(offset, lowest):
    with pytest.raises(MeasureError):
        spur_lines(edges_with(tone(16384, 14.3e6, 1e-12)), offset, lowest=lowest, highest=45e6)


def test_tone_of_garbled_edges_fails():
    with pytest.raises(MeasureError):
        spur_lines(np.r_[np.arange(4096) * PERIOD, np.nan], 976.5625e3)

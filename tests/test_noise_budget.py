import numpy as np
import pytest

from bench import noise_budget as budget
from bench.measure import MeasureError

PERIOD = 1e-9


def edges_with(kicks, steps, count=120, drift=2e-15):
    index = np.arange(count)
    edges = 5e-9 + index * PERIOD + drift * (index / count) ** 3 * count
    for time, step in zip(kicks, steps):
        edges = edges + np.where(edges > time, step, 0.0)
    return edges


def test_kick_steps_come_back_with_their_signs():
    kicks = 5e-9 + np.arange(1, 30) * 2.618 * PERIOD + 0.3e-9
    steps = np.linspace(-1.5e-12, 0.7e-12, kicks.size)
    found = budget.kick_shifts(edges_with(kicks, steps), kicks, PERIOD)
    assert found == pytest.approx(steps, abs=1e-16)


def test_kicks_too_close_or_too_few_edges_fail():
    kicks = 5e-9 + np.array([3.2, 3.7]) * PERIOD
    with pytest.raises(MeasureError):
        budget.kick_shifts(edges_with(kicks, [1e-12, 1e-12]), kicks, PERIOD)
    with pytest.raises(MeasureError):
        budget.kick_shifts(edges_with([], [], count=6), 5e-9 + np.array([2.5, 5.5]) * PERIOD, PERIOD)


def test_kick_phase_is_taken_from_the_last_rise():
    rises = np.arange(10) * PERIOD
    assert budget.kick_phases([3.25e-9, 7.9e-9], rises, PERIOD) == pytest.approx([0.25e-9, 0.9e-9])
    with pytest.raises(MeasureError):
        budget.kick_phases([-1e-9], rises, PERIOD)


def test_periodic_interpolation_wraps():
    grid = np.array([0.0, 0.05, 0.95]) * PERIOD
    values = budget.periodic(np.array([0.1, 0.9]) * PERIOD, [1.0, 3.0], grid, PERIOD)
    assert values == pytest.approx([2.0, 1.5, 2.5])


def test_supply_step_is_fitted_with_the_kicks():
    # 3 ps more period under the step from 8 ns, on a drifting edge train with kicks after it
    kicks = 5e-9 + np.arange(5, 30) * 2.618 * PERIOD + 0.3e-9
    steps = np.linspace(0.9e-12, -0.4e-12, kicks.size)
    edges = edges_with(kicks, steps, drift=40e-15)
    edges = edges + np.clip((edges - 8e-9) / PERIOD, 0, None) * 3e-12
    found, change = budget.kick_shifts(edges, kicks, PERIOD, step_at=8e-9)
    assert change == pytest.approx(3e-12, rel=1e-3)
    assert found == pytest.approx(steps, abs=2e-15)


def raw_file(path, names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for number, row in enumerate(rows):
        lines.append(f" {number}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_noise_spectra_are_read_as_power(tmp_path):
    path = tmp_path / "noise.raw"
    raw_file(path, ["frequency", "onoise_spectrum", "onoise.m.x1.mn.1overf", "onoise.m.x1.mn.id"],
             [[1e3, 3e-9, 2e-9, 1e-12], [1e6, 1e-10, 6e-11, 1e-12]])
    frequency, spectra = budget.read_noise(path)
    assert frequency == pytest.approx([1e3, 1e6])
    assert spectra["onoise.m.x1.mn.1overf"] == pytest.approx([4e-18, 3.6e-21])
    assert "onoise_spectrum" not in spectra


@pytest.mark.parametrize("text", ["", "Values:\n 0\t1\n", "No. Variables: 2\nNo. Points: 1\nVariables:\n"
                                  "\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tv\nValues:\n 0\t1e3\n\tnan\n"])
def test_garbled_noise_files_fail(tmp_path, text):
    path = tmp_path / "noise.raw"
    path.write_text(text)
    with pytest.raises(MeasureError):
        budget.read_noise(path)
    with pytest.raises(MeasureError):
        budget.read_noise(tmp_path / "missing.raw")


def flat_kicks(ring=-500.0, top=-600.0):
    nodes = ["a1"] * 4 + ["top"] * 4
    phases = np.tile(np.array([0.1, 0.35, 0.6, 0.85]) * PERIOD, 2)
    shifts = np.r_[np.full(4, ring), np.full(4, top)] * budget.KICK_CHARGE
    rises = {node: index * PERIOD / 6 for index, node in enumerate(budget.RING_NODES)}
    return {"period": PERIOD, "nodes": nodes, "shifts": shifts, "phases": phases, "top_mean": top,
            "node_rises": rises}


def device(node_values, frequencies=2, points=budget.BIAS_POINTS):
    return {node: {"flicker": np.full((points, frequencies), flicker), "thermal": np.full((points, frequencies), thermal)}
            for node, (flicker, thermal) in node_values.items()}


def test_a_steady_source_on_one_node_gives_its_mean_squared():
    frequencies = np.array([1e4, 1e8])
    noise = budget.dco_noise(flat_kicks(), frequencies, {"m.x1": device({"a1": (4e-22, 1e-22)})})
    high, low = noise["m.x1"]
    assert high == pytest.approx(0, abs=1e-30)
    assert low == pytest.approx([500 ** 2 * 5e-22, 500 ** 2 * 5e-22], rel=1e-9)


def test_a_channel_from_the_supply_node_feels_the_difference():
    frequencies = np.array([1e4, 1e8])
    both = device({"a1": (0.0, 1e-22), "top": (0.0, 1e-22)})
    noise = budget.dco_noise(flat_kicks(ring=-500, top=-600), frequencies, {"m.xstage1.xm1p": both})
    assert noise["m.xstage1.xm1p"][1] == pytest.approx([100 ** 2 * 1e-22] * 2, rel=1e-9)


def test_white_rate_gives_the_textbook_phase_noise():
    # rate PSD W gives L(f) = f0^2 W / (2 f^2): 1e-17 at 1 GHz is -113 dBc/Hz at 1 MHz
    timing = budget.timing_psd(1e-17, np.array([0.0, 0.0]), np.array([1e3, 1e8]), np.array([1e6]))
    assert budget.dbc(timing, 1e9)[0] == pytest.approx(10 * np.log10(1e18 * 1e-17 / 2 / 1e12), abs=1e-9)


def test_reference_floor_jitter():
    assert budget.reference_jitter(-150) == pytest.approx(0.5033e-12, rel=1e-3)
    assert budget.reference_jitter(-144) == pytest.approx(2 * 0.5033e-12, rel=1e-2)


def test_white_ramp_noise_charge():
    # white current noise S over a ramp t leaves S t / 2 of charge variance
    frequency = np.logspace(3, 9, 7)
    density = np.full(7, 2e-11)
    jitter = budget.ramp_jitter(frequency, density, 2e-9, 1e-3)
    assert jitter == pytest.approx(np.sqrt(4e-22 * 2e-9 / 2) / 1e-3, rel=0.02)
    assert budget.ramp_jitter(frequency, density, 8e-9, 1e-3) == pytest.approx(2 * jitter, rel=0.03)


def test_crossing_jitter_refers_output_noise_to_the_input():
    frequency = np.linspace(0, 1e9, 1001)
    output = np.full(frequency.size, 1e-8)
    referred = output / 10
    expected = np.sqrt(1e-16 * (1e9 - 10e3)) / 10 / 1e9
    assert budget.crossing_jitter(frequency, output, referred, 1e9) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(MeasureError):
        budget.crossing_jitter(frequency, output, referred, 0.0)


def test_loop_follows_slow_noise_and_rejects_its_own_dco():
    low, high = 1e3, 40e6
    offsets = np.array([low, high])
    gain = np.sqrt(2 / np.pi) / 5e-12
    shaped = budget.loop_noise(offsets, np.array([1e-20, 1e-20]), {"reference": 1e-12}, gain)
    reference = 2 * 1e-24 / budget.REFERENCE
    assert shaped["reference"][0] == pytest.approx(reference, rel=1e-3)
    assert shaped["dco"][0] < 1e-4 * 1e-20
    assert shaped["dco"][1] > 0.5 * 1e-20


def test_stability_bounds_the_detector_gain():
    assert budget.stable(np.sqrt(2 / np.pi) / 5e-12)
    assert not budget.stable(np.sqrt(2 / np.pi) / 0.5e-12)
    with pytest.raises(MeasureError):
        budget.loop_noise(np.array([1e4, 1e6]), np.ones(2) * 1e-20, {}, np.sqrt(2 / np.pi) / 0.5e-12)


def test_gain_is_capped_only_when_unstable():
    low = np.sqrt(2 / np.pi) / 5e-12
    assert budget.stable_gain(low) == low
    capped = budget.stable_gain(np.sqrt(2 / np.pi) / 0.5e-12)
    assert budget.stable(capped)
    assert not budget.stable(capped / 0.9 * 1.01)


def test_bang_bang_tracks_a_frequency_offset_in_either_direction():
    cycles = 4000
    for slope in (2e-12, -2e-12):
        drift = slope * np.arange(cycles)
        output, error = budget.bang_bang(drift, np.zeros(cycles))
        assert np.max(np.abs(error[-1000:])) < 20e-12
        assert np.max(np.abs(output[-1000:])) < 20e-12


def test_noiseless_limit_cycle_is_a_few_steps():
    output, error = budget.bang_bang(np.zeros(4000), np.zeros(4000))
    assert 1e-12 < np.ptp(error[-1000:]) < 4 * 4 * budget.PROPORTIONAL_STEP


def test_band_jitter_of_a_tone():
    time = np.arange(1 << 16) / budget.REFERENCE
    tone = 3e-12 * np.sin(2 * np.pi * 1.0e6 * time)
    assert budget.band_jitter(tone) == pytest.approx(3e-12 / np.sqrt(2), rel=0.01)
    slow = 3e-12 * np.sin(2 * np.pi * 1.5e3 * time)
    assert budget.band_jitter(slow) < 0.05 * 3e-12


def test_synthesised_noise_has_its_psd():
    generator = np.random.default_rng(1)
    offsets = np.array([1e3, 5e7])
    sequence = budget.synthesised(offsets, np.array([1e-26, 1e-26]), 1 << 16, generator)
    assert np.std(sequence) == pytest.approx(np.sqrt(1e-26 * 5e7), rel=0.02)


def test_channel_table_is_read_and_refused_when_garbled(tmp_path):
    good = tmp_path / "dco_table.csv"
    good.write_text("band,fine0_mhz,fine128_mhz,fine255_mhz\n0,900.0,950.5,1001.0\n")
    assert budget.read_table(good) == {0: {0: 900e6, 128: 950.5e6, 255: 1001e6}}
    bad = tmp_path / "bad.csv"
    bad.write_text("band,fine0_mhz\n0,x\n")
    with pytest.raises(MeasureError):
        budget.read_table(bad)
    with pytest.raises(MeasureError):
        budget.read_table(tmp_path / "missing.csv")


def test_noiseless_loop_idles_in_whole_fine_codes():
    # Midway between two codes the rounded fine code idles in a six-cycle pattern of about +-14 ps, as the logic does
    output, error = budget.bang_bang(np.zeros(4000), np.zeros(4000), centre=0.5)
    pattern = error[-600:].reshape(-1, 6)
    assert np.allclose(pattern, pattern[0], atol=1e-15)
    assert 20e-12 < np.ptp(error[-600:]) < 32e-12


def test_rounding_sets_the_limit_cycle():
    # On a code the loop idles in four cycles, between codes in six
    on_code = budget.bang_bang(np.zeros(4000), np.zeros(4000), centre=0.0)[1][-600:]
    assert np.allclose(on_code.reshape(-1, 4), on_code[:4], atol=1e-15)
    assert np.ptp(on_code) < 0.6 * np.ptp(budget.bang_bang(np.zeros(4000), np.zeros(4000), centre=0.5)[1][-600:])


def test_dithered_dtc_rounding_has_a_sixth_of_an_lsb_squared():
    errors = budget.dtc_rounding(1 << 18, 7e-12, np.random.default_rng(3))
    assert np.var(errors) == pytest.approx(7e-12 ** 2 / 6, rel=0.02)
    assert abs(np.mean(errors)) < 0.01 * 7e-12
    assert np.all(np.abs(errors) < 7e-12)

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
    high, low, flicker = noise["m.x1"]
    assert high == pytest.approx(0, abs=1e-30)
    assert flicker == pytest.approx([500 ** 2 * 4e-22] * 2, rel=1e-9)
    assert low == pytest.approx([500 ** 2 * 5e-22, 500 ** 2 * 5e-22], rel=1e-9)


def test_a_channel_from_the_supply_node_feels_the_difference():
    frequencies = np.array([1e4, 1e8])
    both = device({"a1": (0.0, 1e-22), "top": (0.0, 1e-22)})
    noise = budget.dco_noise(flat_kicks(ring=-500, top=-600), frequencies, {"m.xstage1.xm1p": both})
    assert noise["m.xstage1.xm1p"][1] == pytest.approx([100 ** 2 * 1e-22] * 2, rel=1e-9)


# white plus 1/f current noise on ring node a1, at a flat sensitivity of 500 s/C
WHITE_CURRENT = 2e-23
FLICKER_CURRENT_1MHZ = 8e-22
SENSITIVITY = 500.0


def white_plus_flicker(frequencies):
    """A device whose noise into a1 is WHITE_CURRENT plus FLICKER_CURRENT_1MHZ * 1 MHz / f (A^2/Hz)."""
    points = budget.BIAS_POINTS
    flicker = np.tile(FLICKER_CURRENT_1MHZ * 1e6 / frequencies, (points, 1))
    return {"a1": {"flicker": flicker, "thermal": np.full((points, frequencies.size), WHITE_CURRENT)}}


def test_dco_sources_of_white_plus_flicker():
    frequencies = np.array(budget.NOISE_FREQUENCIES)
    noise = budget.dco_noise(flat_kicks(ring=-SENSITIVITY), frequencies,
                             {"m.xstage1.xm1n": white_plus_flicker(frequencies)})
    rows = {kind: value for _source, kind, value, _unit in budget.dco_sources(noise, frequencies, PERIOD)}

    white = SENSITIVITY ** 2 * WHITE_CURRENT
    flicker_1mhz = SENSITIVITY ** 2 * FLICKER_CURRENT_1MHZ
    low, high = budget.JITTER_BAND
    assert rows["white_period_jitter"] == pytest.approx(np.sqrt(white * PERIOD / 2) * 1e12, rel=1e-3)
    # the whole band, 10 to 50 MHz included
    assert rows["flicker_period_jitter"] == pytest.approx(
        PERIOD * np.sqrt(flicker_1mhz * 1e6 * np.log(high / low)) * 1e12, rel=2e-3)
    assert rows["flicker_corner"] == pytest.approx(1e6 * flicker_1mhz / white, rel=0.04)
    assert rows["flicker_rate_slope"] == pytest.approx(-1.0, abs=1e-6)


def test_dco_sources_see_twice_the_noise():
    frequencies = np.array(budget.NOISE_FREQUENCIES)
    one = budget.dco_noise(flat_kicks(ring=-SENSITIVITY), frequencies, {"m.a": white_plus_flicker(frequencies)})
    two = budget.dco_noise(flat_kicks(ring=-SENSITIVITY), frequencies,
                           {"m.a": white_plus_flicker(frequencies), "m.b": white_plus_flicker(frequencies)})
    single = {kind: value for _source, kind, value, _unit in budget.dco_sources(one, frequencies, PERIOD)}
    double = {kind: value for _source, kind, value, _unit in budget.dco_sources(two, frequencies, PERIOD)}
    for kind in ("white_period_jitter", "flicker_period_jitter"):
        assert double[kind] == pytest.approx(np.sqrt(2) * single[kind], rel=1e-6)
    assert double["flicker_corner"] == pytest.approx(single["flicker_corner"], rel=0.04)


def test_a_filtered_thermal_source_counts_above_white():
    # thermal noise that a pole at 1 MHz takes away by 100 MHz is excess, and the white part is what is left there
    frequencies = np.array(budget.NOISE_FREQUENCIES)
    thermal = 1e-18 / (1 + (frequencies / 1e6) ** 2) + 1e-21
    noise = {"m.x": (0.0, thermal, np.zeros(frequencies.size))}
    white, excess = budget.dco_excess(noise, frequencies, np.array([1e4, 1e8]))
    assert white == pytest.approx(thermal[-1], rel=1e-9)
    assert excess[0] == pytest.approx(1e-18, rel=1e-3)
    assert excess[1] == pytest.approx(0.0, abs=1e-30)


def test_phase_noise_and_figure_of_merit_of_white_plus_flicker():
    # rate PSD W + F at 1 MHz on 1 GHz gives L = 10 log(1e18 (W + F) / 2e12); the FoM takes 60 dB and adds 10 log P
    frequencies = np.array(budget.NOISE_FREQUENCIES)
    white, flicker = 4e-18, 1.2e-17
    low = white + flicker * 1e6 / frequencies
    timing = budget.timing_psd(0.0, low, frequencies, np.array([1e6]))
    level = budget.dbc(timing, 1e9)[0]
    assert level == pytest.approx(10 * np.log10(1e18 * (white + flicker) / 2e12), abs=1e-6)
    assert budget.figure_of_merit(level, 1e6, 1e9, 4e-3) == pytest.approx(level - 60 + 10 * np.log10(4), abs=1e-9)
    with pytest.raises(MeasureError):
        budget.figure_of_merit(level, 1e6, 1e9, 0.0)


def test_contributors_come_largest_first_in_either_order():
    frequencies = np.array(budget.NOISE_FREQUENCIES)
    quiet = (0.0, np.full(frequencies.size, 1e-18), np.zeros(frequencies.size))
    loud = (0.0, np.full(frequencies.size, 4e-18), np.full(frequencies.size, 3e-18))
    rejection = np.ones(budget.OFFSETS.size)
    names = {"m.xbias.xm18.msky130_fd_pr__nfet_01v8_lvt": "xbias.xm18",
             "m.xdco.xoutput.xm22.msky130_fd_pr__nfet_01v8": "xdco.xoutput.xm22"}
    for order in (list(names), list(names)[::-1]):
        noise = {order[0]: quiet, order[1]: loud}
        rows = budget.contributors(noise, frequencies, rejection)
        assert [row[0] for row in rows] == [names[order[1]], names[order[0]]]
        assert rows[0][3] == pytest.approx(0.75, rel=1e-9)
        assert rows[0][4] == pytest.approx(2 * rows[1][4], rel=1e-6)
        assert rows[0][2] - rows[1][2] == pytest.approx(10 * np.log10(4), abs=1e-6)
    assert [row[1] for row in rows] == ["bias cell", "gate-line driver"]


def test_the_filter_resistor_is_found_in_the_dco_output_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias clk vbp_dco vbp_dtc vdd vss\nXR1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=3 m=1\n"
                       ".ends bias\n.subckt dco_output enable vbias inp inn vgate vdump foot out vdd vss\n"
                       "XR1 vbias_filtered vbias vss sky130_fd_pr__res_xhigh_po_0p35 l=1.8 m=1\n.ends dco_output\n")
    assert budget.filter_resistor_length(netlist) == pytest.approx(1.8)
    netlist.write_text(".subckt dco_output a b\nXR1 a b vss sky130_fd_pr__res_high_po_0p35 l=1.8\n.ends dco_output\n")
    with pytest.raises(MeasureError):
        budget.filter_resistor_length(netlist)
    with pytest.raises(MeasureError):
        budget.filter_resistor_length(tmp_path / "missing.spice")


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

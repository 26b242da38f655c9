"""Known answers for the DCO bench's sweep reading, band figures and preset."""

import numpy as np
import pytest

from bench import dco
from bench.measure import MeasureError

VDD = 1.8


def square_sweep(frequency, bands=4, duty=0.5, current=1e-3, step=2e-12):
    """A full-swing square wave whose frequency follows frequency(band) through one run of the sweep."""
    points = dco.sweep_points(bands)
    stop = points[-1][1] + dco.DWELL
    time = np.arange(0, stop + step, step)
    rate = np.full_like(time, frequency(0))
    for band, begin in points:
        rate[time >= begin] = frequency(band)
    phase = np.concatenate(([0.0], np.cumsum(rate[:-1] * np.diff(time))))
    out = np.where(np.mod(phase, 1.0) < duty, VDD, 0.0)
    return time, out, np.full_like(time, -current)


def linear_table(bands=32, low=700e6, band_step=20e6, fine_span=60e6):
    return {band: {0: low + band * band_step, 128: low + band * band_step + fine_span * 128 / 255,
                   255: low + band * band_step + fine_span} for band in range(bands)}


def test_sweep_reads_known_frequencies_power_and_duty():
    def frequency(band):
        return 600e6 + 100e6 * band

    points = dco.read_sweep(*square_sweep(frequency, duty=0.4, current=2e-3), VDD, 128, bands=4)
    assert [point["band"] for point in points] == [0, 1, 2, 3]
    for point in points:
        assert point["fine"] == 128
        assert point["frequency"] == pytest.approx(frequency(point["band"]), rel=2e-3)
        assert point["power"] == pytest.approx(2e-3 * VDD, rel=1e-6)
        assert point["duty"] == pytest.approx(0.4, abs=0.01)


@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_sweep_reads_a_slow_band_from_its_falling_edges(duty):
    # 440 MHz: band 0's window from 9.2 to 13 ns holds one rising edge (11.36 ns) and two falling ones
    time, out, current = square_sweep(lambda band: 440e6 if band == 0 else 900e6, bands=2, duty=duty)
    rises = dco.crossings(time, out, VDD / 2, "rise")
    window = (rises >= dco.START + dco.SETTLE) & (rises < dco.START + dco.DWELL)
    assert np.count_nonzero(window) == 1
    points = dco.read_sweep(time, out, current, VDD, 0, bands=2)
    assert points[0]["frequency"] == pytest.approx(440e6, rel=2e-3)
    assert points[0]["duty"] == pytest.approx(duty, abs=0.01)
    assert points[1]["frequency"] == pytest.approx(900e6, rel=2e-3)
    assert points[1]["duty"] == pytest.approx(duty, abs=0.01)


def test_band_with_one_edge_of_each_kind_fails():
    # 300 MHz: one rising and one falling edge in band 0's window
    time, out, current = square_sweep(lambda band: 300e6 if band == 0 else 900e6, bands=2)
    with pytest.raises(MeasureError, match="band 0 fine 0: 1 rising and 1 falling"):
        dco.read_sweep(time, out, current, VDD, 0, bands=2)


def test_sweep_without_edges_fails():
    time, out, current = square_sweep(lambda band: 900e6, bands=3)
    out[(time > dco.START + dco.DWELL) & (time < dco.START + 2 * dco.DWELL)] = 0.0
    with pytest.raises(MeasureError, match="band 1 fine 255"):
        dco.read_sweep(time, out, current, VDD, 255, bands=3)


def test_sweep_cut_short_fails():
    time, out, current = square_sweep(lambda band: 900e6, bands=3)
    keep = time < dco.START + 2.5 * dco.DWELL
    with pytest.raises(MeasureError, match="stopped"):
        dco.read_sweep(time[keep], out[keep], current[keep], VDD, 0, bands=3)


def test_band_figures_of_a_linear_table():
    # 60 MHz of fine range over 20 MHz steps: ratio 3, overlap (60 - 20) / 60
    figures = dco.band_figures(linear_table())
    assert figures["dco_fmin_mhz"] == pytest.approx(700)
    assert figures["dco_fmax_mhz"] == pytest.approx(700 + 31 * 20 + 60)
    assert figures["dco_band_overlap"] == pytest.approx(2 / 3)
    assert figures["dco_fine_to_step_min"] == pytest.approx(3)
    assert figures["dco_fine_to_step_min_inband"] == pytest.approx(3)


@pytest.mark.parametrize("wide, narrow", [(3, 20), (20, 3)])
def test_worst_overlap_is_found_in_either_order(wide, narrow):
    table = linear_table()
    table[wide + 1] = {code: value + 15e6 for code, value in table[wide + 1].items()}
    table[narrow + 1] = {code: value + 10e6 for code, value in table[narrow + 1].items()}
    figures = dco.band_figures(table)
    # the larger shift leaves (60 - 35) / 60 of overlap and a 35 MHz step
    assert figures["dco_band_overlap"] == pytest.approx(25 / 60)
    assert figures["dco_fine_to_step_min"] == pytest.approx(60 / 35)


def test_inband_ratio_ignores_bands_outside_800_to_1000_mhz():
    table = linear_table()
    table[31] = {code: value + 30e6 for code, value in table[31].items()}
    figures = dco.band_figures(table)
    assert table[30][0] > 1000e6
    assert figures["dco_fine_to_step_min"] == pytest.approx(60 / 50)
    assert figures["dco_fine_to_step_min_inband"] == pytest.approx(3)


def test_band_that_falls_fails():
    table = linear_table()
    table[7], table[8] = table[8], table[7]
    with pytest.raises(MeasureError, match="does not rise with the band"):
        dco.band_figures(table)


def test_missing_band_or_code_fails():
    table = linear_table()
    del table[5]
    with pytest.raises(MeasureError, match="consecutive"):
        dco.band_figures(table)
    table = linear_table()
    del table[5][255]
    with pytest.raises(MeasureError, match="band 5"):
        dco.band_figures(table)


def test_preset_picks_band_nearest_middle():
    table = linear_table()
    # band 13 spans 960 to 1020 MHz and band 14 spans 980 to 1040 MHz
    assert dco.preset_for(table, 995e6) == (13, 149)
    assert dco.preset_for(table, 1012e6) == (14, 136)


def test_preset_outside_every_band_fails():
    with pytest.raises(MeasureError, match="no band"):
        dco.preset_for(linear_table(), 650e6)


def test_held_current_is_the_late_mean():
    time = np.linspace(0, 4e-9, 201)
    current = np.where(time < 2e-9, -1e-3, -2e-9)
    assert dco.held_current(time, np.zeros_like(time), current, VDD) == pytest.approx(2e-9, rel=0.05)


def test_output_that_moves_while_stopped_fails():
    time = np.linspace(0, 4e-9, 201)
    out = np.where(time > 3e-9, VDD, 0.0)
    with pytest.raises(MeasureError, match="enable low"):
        dco.held_current(time, out, np.zeros_like(time), VDD)


def test_garbled_sweep_file_fails(tmp_path):
    path = tmp_path / "dco_sweep.txt"
    path.write_text("0 1.8 0\n1e-9 nonsense 0\n")
    with pytest.raises(MeasureError):
        dco.read_wrdata(path, 2)


def edges_of(frequency, stop, step=1e-12):
    """Rising edges of a clock whose frequency follows frequency(time)."""
    time = np.arange(0, stop, step)
    phase = np.concatenate(([0.0], np.cumsum(frequency(time[:-1])) * step))
    return np.interp(np.arange(1, np.floor(phase[-1]) + 1), phase, time)


def test_window_frequency_reads_a_known_clock():
    edges = edges_of(lambda time: np.full_like(time, 1e9), 100e-9)
    assert dco.window_frequency(edges, 20e-9, 30e-9) == pytest.approx(1e9, rel=1e-3)
    with pytest.raises(MeasureError, match="3 needed"):
        dco.window_frequency(edges, 20e-9, 21.5e-9)


def test_start_error_of_an_exponential_settling():
    # 2% low at enable, tau 10 ns: the first window, 50 to 60 ns after enable, averages 2% (e^-5 - e^-6)
    edges = edges_of(lambda time: 1e9 * (1 - 0.02 * np.exp(-np.clip(time - 10e-9, 0, None) / 10e-9)), 200e-9)
    error = dco.start_error(edges, 10e-9, 50e-9, 200e-9)
    assert error == pytest.approx(0.02 * (np.exp(-5) - np.exp(-6)), rel=0.15)
    slow = edges_of(lambda time: 1e9 * (1 - 0.02 * np.exp(-np.clip(time - 10e-9, 0, None) / 40e-9)), 200e-9)
    assert dco.start_error(slow, 10e-9, 50e-9, 200e-9) > 10 * error


def test_step_error_is_a_share_of_the_step():
    # 1000 to 1020 MHz, 10% of the step left at the window after 50 ns
    def frequency(time):
        return np.where(time < 100e-9, 1e9, np.where(time < 150e-9, 1.02e9 - 4e6, 1.02e9))
    edges = edges_of(frequency, 300e-9)
    assert dco.step_error(edges, 100e-9, 40e-9, 300e-9) == pytest.approx(0.2, abs=0.01)
    assert dco.step_error(edges, 100e-9, 50e-9, 300e-9) == pytest.approx(0.0, abs=0.01)


def test_step_the_wrong_way_fails():
    edges = edges_of(lambda time: np.where(time < 100e-9, 1.02e9, 1e9), 300e-9)
    with pytest.raises(MeasureError, match="upward"):
        dco.step_error(edges, 100e-9, 50e-9, 300e-9)


def test_code_lines_spell_band_and_fine_codes():
    text = dco.code_lines(21, 8 * 5 + 3)
    assert "vband0 band0 0 {vdd*1}" in text and "vband1 band1 0 {vdd*0}" in text and "vband4 band4 0 {vdd*1}" in text
    assert "vft4 ft4 0 {vdd*1}" in text and "vft5 ft5 0 {vdd*0}" in text
    assert "vfb0 fb0 0 {vdd*1}" in text and "vfb1 fb1 0 {vdd*1}" in text and "vfb2 fb2 0 {vdd*0}" in text


def test_code_lines_step_moves_only_the_changed_lines():
    text = dco.code_lines(3, 100, step=(50e-9, 138))
    moving = [line.split()[0] for line in text.splitlines() if "pwl" in line]
    # 100 = 12 lines + 4 and 138 = 17 lines + 2
    assert moving == ["vft12", "vft13", "vft14", "vft15", "vft16", "vfb1", "vfb2"]


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10e-9, 1001)
    assert dco.window_mean(time, 2 * time / 10e-9, 2e-9, 6e-9) == pytest.approx(0.8, abs=0.002)
    with pytest.raises(MeasureError, match="no samples"):
        dco.window_mean(time, time, 11e-9, 12e-9)


def test_period_frequencies_are_per_period():
    edges = np.array([0.0, 1e-9, 2.5e-9, 3.5e-9])
    times, frequencies = dco.period_frequencies(edges, 1e-9)
    assert list(times) == pytest.approx([0.0, 1.5e-9, 2.5e-9])
    assert list(frequencies) == pytest.approx([1e9, 1e9 / 1.5, 1e9])


def test_table_of_the_band_edges_has_two_columns(tmp_path):
    edges = {band: {code: codes[code] for code in dco.EDGE_CODES} for band, codes in linear_table(bands=2).items()}
    dco.write_table(edges, tmp_path / "edges.csv")
    dco.write_table(linear_table(bands=2), tmp_path / "full.csv")
    assert (tmp_path / "edges.csv").read_text().splitlines() == ["band,fine0_mhz,fine255_mhz", "0,700.000,760.000",
                                                                 "1,720.000,780.000"]
    assert (tmp_path / "full.csv").read_text().splitlines()[0] == "band,fine0_mhz,fine128_mhz,fine255_mhz"


@pytest.mark.parametrize("fines", [(0, 128), (255, 0), (0, 64, 255)])
def test_sweep_refuses_other_fine_codes(fines):
    with pytest.raises(MeasureError, match="fine codes"):
        dco.run_sweep(None, "sweep", fines=fines)


def test_time_step_check_takes_the_shortest_period():
    edges = np.arange(0, 50e-9, 1e-9)
    dco.check_step(edges, 19e-12, 0.0)
    with pytest.raises(MeasureError, match="fewer than 50"):
        dco.check_step(edges, 21e-12, 0.0)
    # one period of 0.9 ns after the check starts
    short = np.array([0.0, 1e-9, 2e-9, 2.9e-9, 3.9e-9])
    with pytest.raises(MeasureError, match="900.0 ps"):
        dco.check_step(short, 19e-12, 0.0)
    dco.check_step(short[short >= 2.9e-9], 19e-12, 2.5e-9)
    with pytest.raises(MeasureError, match="no whole period"):
        dco.check_step(edges, 19e-12, 49.5e-9)


class DriftSession:
    """Writes a clock whose frequency follows the supply of each drift run."""

    def __init__(self, folder):
        self.folder = folder

    def run_folder(self, name):
        path = self.folder / name
        path.mkdir(exist_ok=True)
        return path

    def simulate(self, name, deck, params=None, expect=()):
        folder = self.run_folder(name)
        supply = float((folder / "point.spice").read_text().split("supply=")[1].split()[0])
        time = np.arange(0, params["tstop"], 5e-12)
        out = np.where(np.mod(time * supply * 5e8, 1.0) < 0.5, supply, 0.0)
        np.savetxt(folder / "dco_drift.txt", np.column_stack([time, out]))
        return folder


def test_drift_reuses_a_bias_settled_at_its_point(tmp_path, monkeypatch):
    settled = []
    monkeypatch.setattr(dco, "link_stdcells", lambda session, name: None)
    monkeypatch.setattr(dco, "settled_bias", lambda session, name, supply, temp: settled.append((temp, supply)) or
                        {"vbias": 0.3})
    points = ((-40, 1.71), (27, 1.8), (125, 1.89))
    found = dco.run_drift(DriftSession(tmp_path), "drift", 20, 149, points, settled={(27.0, 1.8): {"vbias": 0.25}})
    assert settled == [(-40, 1.71), (125, 1.89)]
    assert "v(vbias)=0.25000" in (tmp_path / "drift_1" / "bias_ic.spice").read_text()
    assert "v(vbias)=0.30000" in (tmp_path / "drift_2" / "bias_ic.spice").read_text()
    assert [frequency / 1e6 for _, _, frequency in found] == pytest.approx([855, 900, 945], rel=1e-3)


def test_sweep_step_gives_fifty_steps_to_the_fastest_cycle():
    assert dco.sweep_step(1.6e9) == pytest.approx(12.5e-12)
    assert dco.sweep_step(1.0e9) == pytest.approx(20e-12)
    # rounded down to whole 0.1 ps
    assert dco.sweep_step(1.261e9) == pytest.approx(15.8e-12)
    with pytest.raises(MeasureError):
        dco.sweep_step(0.0)


def test_sweep_step_check_takes_the_fastest_band():
    points = [{"frequency": 1.0e9}, {"frequency": 1.25e9}]
    dco.check_sweep_step(points, 16e-12)
    dco.check_sweep_step(points[::-1], 16e-12)
    with pytest.raises(MeasureError, match="1250.0 MHz"):
        dco.check_sweep_step(points, 16.1e-12)
    with pytest.raises(MeasureError, match="1250.0 MHz"):
        dco.check_sweep_step(points[::-1], 16.1e-12)


def test_window_of_bands_keeps_its_numbers_and_dwells():
    assert dco.sweep_points([20, 21, 22]) == [(20, dco.START), (21, dco.START + dco.DWELL), (22, dco.START + 2 * dco.DWELL)]
    assert dco.sweep_points(2) == [(0, dco.START), (1, dco.START + dco.DWELL)]


def test_band_sources_count_through_the_window():
    text = dco.band_sources([3, 4, 5])
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("vband")}
    # band 3 is 00011, 4 is 00100 and 5 is 00101: bit 0 falls then rises, bit 1 falls once, bit 2 rises once
    assert lines["vband0"].count("{vdd*") == 5 and lines["vband0"].startswith("vband0 band0 0 pwl(0 {vdd*1}")
    assert lines["vband1"].count("{vdd*") == 3 and lines["vband1"].endswith("{vdd*0})")
    assert lines["vband2"].count("{vdd*") == 3 and lines["vband2"].endswith("{vdd*1})")
    assert lines["vband3"] == "vband3 band3 0 pwl(0 {vdd*0})"
    change = dco.START + dco.DWELL
    assert f"{change - 50e-12:.4e} {{vdd*1}} {change + 50e-12:.4e} {{vdd*0}}" in lines["vband0"]


@pytest.mark.parametrize("bands", [[3, 5], [31, 32], [-1, 0]])
def test_sweep_refuses_a_broken_window(bands):
    with pytest.raises(MeasureError, match="consecutive bands"):
        dco.sweep_run(None, "sweep", None, 128, bands)


def creeping_edges(start=10e-9, stop=300e-9, f_end=1e9, creep=2e-3, tau=60e-9):
    """Edges of an oscillator that starts creep below f_end and rises to it with time constant tau."""
    time, edges = start, []
    while time < stop:
        frequency = f_end * (1 - creep * np.exp(-(time - start) / tau))
        time += 1 / frequency
        edges.append(time)
    return np.array(edges)


def test_start_creep_reads_the_rise_to_the_end():
    edges = creeping_edges()
    # at 70 ns after start the frequency sits 2e-3 * exp(-70/60) below the end, averaged over 10 ns
    expected = 2e-3 * np.exp(-75 / 60)
    assert dco.start_creep(edges, 10e-9, 70e-9, 300e-9) == pytest.approx(expected, rel=0.05)
    assert dco.start_creep(creeping_edges(creep=-2e-3), 10e-9, 70e-9, 300e-9) == pytest.approx(-expected, rel=0.05)


def test_settled_time_is_where_the_creep_drops_under_the_limit():
    edges = creeping_edges()
    # 2e-3 * exp(-t / 60 ns) falls under 1e-4 at 180 ns; windows are 10 ns long
    assert dco.settled_after(edges, 10e-9, 300e-9) == pytest.approx(180e-9, abs=12e-9)
    assert dco.settled_after(creeping_edges(creep=0.0), 10e-9, 300e-9) == 0.0


class SweepSession(DriftSession):
    """Writes a band sweep whose fastest band runs at fastest Hz, and records the time step of each run."""

    def __init__(self, folder, fastest):
        super().__init__(folder)
        self.vdd = VDD
        self.fastest = fastest
        self.steps = []

    def simulate(self, name, deck, params=None, expect=()):
        folder = self.run_folder(name)
        self.steps.append(float(params["tmax"]))
        time, out, current = square_sweep(lambda band: self.fastest * (0.7 + 0.1 * band), bands=params["count"])
        np.savetxt(folder / "dco_sweep.txt", np.column_stack([time, out, time, current]))
        return folder


def test_sweep_that_outruns_its_step_runs_again_at_a_finer_one(tmp_path, monkeypatch):
    monkeypatch.setattr(dco, "link_stdcells", lambda session, name: None)
    session = SweepSession(tmp_path, 1.75e9)
    points = dco.sweep_run(session, "sweep", {"vbias": 0.3}, dco.FINE_MAX, bands=range(4))
    assert session.steps[0] == pytest.approx(12.5e-12)
    # 50 steps of the fastest band with 2% to spare: 1 / (50 * 1.785 GHz), rounded down to 0.1 ps
    assert session.steps[1] == pytest.approx(11.2e-12)
    assert max(point["frequency"] for point in points) == pytest.approx(1.75e9, rel=1e-3)


def test_sweep_within_its_step_runs_once(tmp_path, monkeypatch):
    monkeypatch.setattr(dco, "link_stdcells", lambda session, name: None)
    session = SweepSession(tmp_path, 1.5e9)
    dco.sweep_run(session, "sweep", {"vbias": 0.3}, dco.FINE_MAX, bands=range(4))
    assert session.steps == [pytest.approx(12.5e-12)]


def test_a_target_out_of_reach_moves_to_the_nearest_end():
    table = linear_table()
    # the bands span 700 MHz (band 0, fine 0) to 1380 MHz (band 31, fine 255)
    assert dco.reachable(table, 1e9) == 1e9
    assert dco.reachable(table, 1.5e9) == pytest.approx(1380e6)
    assert dco.reachable(table, 600e6) == pytest.approx(700e6)
    slow = {band: {code: value * 0.7 for code, value in codes.items()} for band, codes in table.items()}
    assert dco.reachable(slow, 1e9) == pytest.approx(966e6)
    assert dco.preset_for(slow, dco.reachable(slow, 1e9)) == (31, 255)

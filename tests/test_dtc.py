"""Known answers for the DTC bench's edge pairing, code sources, step windows and figures."""

import numpy as np
import pytest

from bench import dtc
from bench.dtc import edge_delays
from bench.measure import MeasureError


def pulses(time, edges, width, swing=1.8):
    """Trapezoids of 20 ps edges rising at each time in edges."""
    value = np.zeros_like(time)
    for edge in edges:
        value = np.maximum(value, np.clip((time - edge) / 20e-12 + 0.5, 0, 1) *
                           np.clip((edge + width - time) / 20e-12 + 0.5, 0, 1))
    return swing * value


TIME = np.arange(0, 40e-9, 1e-12)
STARTS = [1e-9, 11e-9, 21e-9, 31e-9]


def test_delays_known():
    delays = [2.0e-9, 1.5e-9, 0.3e-9, 1.0e-9]
    start = pulses(TIME, STARTS, 3e-9)
    out = pulses(TIME, [s + d for s, d in zip(STARTS, delays)], 4e-9)
    found = edge_delays(TIME, start, out, 0.9, 4)
    assert np.allclose(found, delays, atol=1e-12)


def test_out_falling_edge_is_not_taken():
    # out high from before the start: its fall must not count, only the next rise
    start = pulses(TIME, STARTS, 3e-9)
    out = pulses(TIME, [0.2e-9] + [s + 0.8e-9 for s in STARTS[1:]], 1.5e-9)
    with pytest.raises(MeasureError):
        edge_delays(TIME, start, out, 0.9, 4)


def test_missing_out_edge_fails():
    start = pulses(TIME, STARTS, 3e-9)
    out = pulses(TIME, [s + 1e-9 for s in STARTS[:3]], 4e-9)
    with pytest.raises(MeasureError, match="start edge 3"):
        edge_delays(TIME, start, out, 0.9, 4)


def test_double_out_edge_fails():
    start = pulses(TIME, STARTS, 3e-9)
    out = pulses(TIME, sorted([s + 1e-9 for s in STARTS] + [STARTS[1] + 3e-9]), 1e-9)
    with pytest.raises(MeasureError, match="start edge 1"):
        edge_delays(TIME, start, out, 0.9, 4)


def test_wrong_start_count_fails():
    start = pulses(TIME, STARTS[:3], 3e-9)
    out = pulses(TIME, [s + 1e-9 for s in STARTS], 4e-9)
    with pytest.raises(MeasureError, match="expected 4 start edges"):
        edge_delays(TIME, start, out, 0.9, 4)


def test_garbled_input_fails():
    start = pulses(TIME, STARTS, 3e-9)
    out = np.full_like(TIME, np.nan)
    with pytest.raises(MeasureError):
        edge_delays(TIME, start, out, 0.9, 4)


def test_code_sources_change_each_bit_six_ns_into_its_period():
    text = dtc.code_sources([0, 1, 3, 2], 1.8)
    lines = text.splitlines()
    assert len(lines) == 8
    bit0 = [float(word) for word in lines[0].split("pwl(")[1].rstrip(")").split()]
    # bit 0 rises into period 1 and falls into period 3
    assert bit0 == pytest.approx([0, 0, 16e-9, 0, 16.1e-9, 1.8, 36e-9, 1.8, 36.1e-9, 0])
    bit1 = [float(word) for word in lines[1].split("pwl(")[1].rstrip(")").split()]
    assert bit1 == pytest.approx([0, 0, 26e-9, 0, 26.1e-9, 1.8])
    assert lines[7].endswith("pwl(0.000000e+00 0)")


def test_guard_windows_run_from_before_start_crosses_to_the_next_clear_edge():
    windows = dtc.guard_windows(3)
    assert len(windows) == 3
    assert windows[0] == pytest.approx((8.55e-9, 15e-9))
    assert windows[2] == pytest.approx((28.55e-9, 35e-9))
    assert dtc.guard_windows(0) == []


def test_guard_source_switches_three_phases_by_window_and_out():
    text = dtc.guard_source([(8.45e-9, 15e-9), (18.45e-9, 25e-9)], 1.8)
    lines = text.splitlines()
    window = [float(word) for word in lines[0].split("pwl(")[1].rstrip(")").split()]
    # closes over the clear edge, 5 ns to 5.1 ns into the next period
    assert window == pytest.approx([0, 0, 8.44e-9, 0, 8.45e-9, 1, 15e-9, 1, 15.1e-9, 0,
                                    18.44e-9, 0, 18.45e-9, 1, 25e-9, 1, 25.1e-9, 0])
    sources = [line for line in lines if line.startswith("bguard")]
    assert len(sources) == 3
    shifts = [float(line.rsplit("+", 1)[1].rstrip(")")) for line in sources]
    assert shifts == pytest.approx([0, 2.094395, 4.18879])
    # off once out passes 0.6 of the supply, whatever the supply
    assert all("v(out)-1.08)" in line and "time/3.4e-11" in line for line in sources)
    assert "v(out)-1.026)" in dtc.guard_source([(8.45e-9, 15e-9)], 1.71)
    assert dtc.guard_source([], 1.8).startswith("*")


def test_curve_figures_of_a_falling_line():
    codes = np.arange(256)
    delays = 1.9e-9 - 7e-12 * codes
    figures = dtc.curve_figures(codes, delays)
    assert figures["dtc_t0_ps"] == pytest.approx(1900)
    assert figures["dtc_range_ps"] == pytest.approx(255 * 7)
    assert figures["dtc_lsb_ps"] == pytest.approx(7)
    assert figures["dtc_top_code"] == 178
    assert figures["dtc_slope_sign"] == -1
    assert figures["dtc_inl_used_lsb"] == pytest.approx(0, abs=1e-6)


def test_curve_figures_refuse_a_missing_delay():
    codes = np.arange(256)
    delays = 1.9e-9 - 7e-12 * codes
    delays[40] = np.nan
    with pytest.raises(MeasureError):
        dtc.curve_figures(codes, delays)


class Recorder:
    """A session that records what a deck is asked for and stops there."""

    vdd = 1.8

    def __init__(self, folder):
        self.folder = folder
        self.params = {}

    def run_folder(self, name):
        return self.folder

    def simulate(self, name, deck, params=None, expect=()):
        self.params = dict(params)
        raise MeasureError("recorded")


def test_settling_run_starts_the_ramps_half_a_microsecond_before_its_end(tmp_path):
    session = Recorder(tmp_path)
    with pytest.raises(MeasureError, match="recorded"):
        dtc.settled_bias(session, "settle")
    assert session.params["first_start"] == pytest.approx(1.5e-6 - 0.5e-6 + 8.5e-9)
    assert session.params["stop"] == pytest.approx(1.5e-6)
    assert "pwl(0.000000e+00 0)" in (tmp_path / "codes.spice").read_text()
    assert (tmp_path / "guard.spice").read_text().startswith("*")


def test_sweep_starts_the_ramps_in_its_first_period(tmp_path, monkeypatch):
    monkeypatch.setattr(dtc, "settled_bias", lambda session, name: {"vbp_dtc": 0.5})
    session = Recorder(tmp_path)
    with pytest.raises(MeasureError, match="recorded"):
        dtc.run_sequence(session, "dtc", dtc.SEQUENCE)
    assert session.params["first_start"] == pytest.approx(8.5e-9)
    assert session.params["max_step"] == "200p"
    assert (tmp_path / "bias_start.spice").read_text() == ".ic v(vbp_dtc)=0.500000\n"
    assert (tmp_path / "guard.spice").read_text().count("bguard") == 3


def test_sequence_must_begin_with_the_memory_lead_in():
    with pytest.raises(MeasureError, match="begins with code 0"):
        dtc.run_sequence(None, "dtc", [0, 0, 255, 0, 1])


def lead_in(memory, step):
    """Delays (s) of the lead-in, 255 and five more codes 0, where code 0 drifts by step a period and code 0 right
    after 255 is off by memory."""
    delays = 1.9e-9 + step * np.arange(dtc.LEAD + 7)
    delays[dtc.LEAD] = 0.4e-9
    delays[dtc.LEAD + 1] += memory
    return delays


@pytest.mark.parametrize("memory, step", [(0.4e-12, 0.05e-12), (-0.7e-12, 0.05e-12), (0.4e-12, -0.09e-12)])
def test_memory_figure_known_with_a_small_drift(memory, step):
    found, drift = dtc.memory_figure(lead_in(memory, step))
    # the figure holds two periods of drift, which the lead-in shows
    assert drift == pytest.approx(2 * step, abs=1e-18)
    assert found == pytest.approx(memory + 2 * step, abs=0.005e-12)


@pytest.mark.parametrize("step", [0.11e-12, -0.11e-12, -0.75e-12])
def test_memory_figure_refuses_a_lead_in_that_still_drifts(step):
    # -0.75 ps a period is what code 0 did in the first periods of the sweep without the warm-up
    with pytest.raises(MeasureError, match="still moves"):
        dtc.memory_figure(lead_in(0.0, step))


def test_memory_figure_refuses_garbled_input():
    delays = lead_in(0.3e-12, 0.0)
    delays[dtc.LEAD + 1] = np.nan
    with pytest.raises(MeasureError):
        dtc.memory_figure(delays)
    with pytest.raises(MeasureError):
        dtc.memory_figure(lead_in(0.3e-12, 0.0)[:dtc.LEAD + 1])


def test_sweep_runs_the_warm_up_before_its_sequence(tmp_path, monkeypatch):
    monkeypatch.setattr(dtc, "settled_bias", lambda session, name: {"vbp_dtc": 0.5})
    session = Recorder(tmp_path)
    with pytest.raises(MeasureError, match="recorded"):
        dtc.run_sequence(session, "dtc", dtc.SEQUENCE)
    periods = dtc.WARM_UP + len(dtc.SEQUENCE)
    assert session.params["stop"] == pytest.approx(periods * dtc.PERIOD + 2e-9)
    # code 255 comes after the warm-up and the lead-in, 6 ns into its period
    bit7 = [float(word) for word in (tmp_path / "codes.spice").read_text().splitlines()[7].split("pwl(")[1]
            .rstrip(")").split()]
    assert bit7[2:4] == pytest.approx([(dtc.WARM_UP + dtc.LEAD) * dtc.PERIOD + dtc.CODE_AT, 0])


class FolderSession:
    def __init__(self, folder):
        self.folder = folder

    def run_folder(self, name):
        path = self.folder / name
        path.mkdir(parents=True, exist_ok=True)
        return path


def fake_sequence(folder):
    # each delay depends on its code and on the code before it, as the DTC's memory does
    def run_sequence(session, name, sequence, bias=None):
        previous = [0] + list(sequence[:-1])
        delays = np.array([2000e-12 - 6e-12 * code + 0.01e-12 * before for code, before in zip(sequence, previous)])
        return session.run_folder(name), delays, {"memory": 1e-12, "lead_drift": 0.0, "ramp": 1.7e-9,
                                                    "kick": 1e-4 * len(sequence), "step": 4.8e-12,
                                                    "drift": -1e-5 * len(sequence), "power": 2e-3}
    return run_sequence


@pytest.mark.parametrize("pieces", [2, 4, 7])
def test_sweep_in_pieces_gives_the_whole_sweeps_curve(tmp_path, monkeypatch, pieces):
    monkeypatch.setattr(dtc, "run_sequence", fake_sequence(tmp_path))
    monkeypatch.setattr(dtc, "settled_bias", lambda session, name: {"vbias": 0.5})
    whole = dtc.sweep(FolderSession(tmp_path / "whole"), "dtc")
    split = dtc.sweep(FolderSession(tmp_path / "split"), "dtc", pieces)
    np.testing.assert_array_equal(split[0], whole[0])
    np.testing.assert_allclose(split[1], whole[1], rtol=0, atol=1e-18)
    assert split[2]["kick"] == pytest.approx(1e-4 * (dtc.LEAD + 4 + (dtc.CODES - 1) // pieces + 1), abs=2e-4)
    assert (tmp_path / "split" / "dtc" / "dtc_curve.csv").exists()


def test_pieces_cover_every_code_once_after_the_code_below():
    plan = dtc.piece_sequences(4)
    covered = []
    for first, sequence in plan:
        assert sequence[:dtc.LEAD + 2] == [0] * dtc.LEAD + [255, 0] and sequence[-1] == 0
        rising = sequence[dtc.LEAD + 2:-1]
        assert rising == list(range(max(first - 1, 1), rising[-1] + 1))
        covered += rising[rising.index(first):]
    assert covered == list(range(1, dtc.CODES))
    with pytest.raises(MeasureError, match="1 to 16 pieces"):
        dtc.piece_sequences(0)

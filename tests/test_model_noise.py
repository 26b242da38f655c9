"""The model's DCO noise: its spectrum against the noise budget's, and known answers on its own edges."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from bench import model as bench_model
from bench.model import ModelError
from bench.noise_budget import CARRIER

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "build" / "model" / "Vlaitro_model"
CORNER = CASES / "model_corner_first_cut.txt"
BUDGET_RUN = CASES / "noise_budget_tt"
CARRIER_PERIOD_PS = 1e12 / CARRIER
HELD_CYCLES = 65536


@pytest.fixture(scope="module")
def model():
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True)
    return MODEL


# Made-up budget spectra

def budget_folder(path, white_ps, corner_hz, slope, roll_off_hz=None):
    """A noise budget's files for a DCO of white period jitter and flicker of the given slope and corner."""
    offsets = np.logspace(4, np.log10(50e6), 121)
    white = bench_model.white_rate_psd(white_ps, CARRIER_PERIOD_PS)
    rate = white * (1 + (offsets / corner_hz) ** slope / (1 + (offsets / (roll_off_hz or np.inf)) ** 2))
    dbc = 10 * np.log10(rate / 2 * (CARRIER / offsets) ** 2)
    path.mkdir(parents=True, exist_ok=True)
    (path / "phase_noise.csv").write_text("offset_hz,dco_free_dbc,total_dbc\n"
                                          + "".join(f"{f:.6g},{level:.6g},0\n" for f, level in zip(offsets, dbc)))
    (path / "noise_sources.csv").write_text(f"source,kind,value,unit\ndco,white_period_jitter,{white_ps},ps\n"
                                            "dco,flicker_period_jitter,0.4,ps\ndtc,white_jitter,1.0,ps\n")
    block_results(path)
    return offsets, rate


def block_results(path):
    """A made-up band table and DTC curve, which every corner file needs beside its noise."""
    (path / "dco").mkdir(parents=True, exist_ok=True)
    (path / "dtc").mkdir(parents=True, exist_ok=True)
    (path / "dco" / "dco_table.csv").write_text("band,fine0_mhz,fine128_mhz,fine255_mhz\n" + "".join(
        f"{band},{700 + 11 * band},{757 + 11 * band},{814 + 11 * band}\n" for band in range(32)))
    (path / "dtc" / "dtc_curve.csv").write_text("code,delay_ps\n" + "".join(
        f"{code},{2000 - 7 * code}\n" for code in range(256)))


def budget_run(path):
    """The committed tt noise budget with the block results beside it."""
    path.mkdir(parents=True, exist_ok=True)
    for name in ("phase_noise.csv", "noise_sources.csv"):
        (path / name).write_text((BUDGET_RUN / name).read_text())
    block_results(path)
    return path


def corner_noise(text):
    white = [float(line.split()[1]) for line in text.splitlines() if line.startswith("dco_white_ps ")]
    poles = [tuple(map(float, line.split()[1:])) for line in text.splitlines() if line.startswith("dco_flicker_pole ")]
    return white, poles


@pytest.mark.parametrize("white_ps, corner_hz, slope, roll_off_hz", [
    (0.3, 16e6, -0.77, None), (0.3, 16e6, -0.77, 30e6), (0.2, 1e6, -1.0, None), (0.3, 2e6, -1.3, None)])
def test_model_spectrum_follows_the_budget(tmp_path, white_ps, corner_hz, slope, roll_off_hz):
    offsets, rate = budget_folder(tmp_path, white_ps, corner_hz, slope, roll_off_hz)
    notes = []
    white, poles = corner_noise(bench_model.corner_text(tmp_path, 1.8, 27.0, notes))
    assert white == [pytest.approx(white_ps, abs=1e-4)] and len(poles) >= 5
    assert not any("flicker" in note for note in notes)
    model = bench_model.model_rate_psd(offsets, CARRIER_PERIOD_PS, white[0], poles)
    assert np.max(np.abs(10 * np.log10(model / rate))) < 1.0


def test_model_spectrum_follows_the_budget_of_a_blocks_run(tmp_path):
    offsets, rate = bench_model.budget_rate_psd(BUDGET_RUN / "phase_noise.csv", CARRIER)
    white, poles = corner_noise(bench_model.corner_text(budget_run(tmp_path), 1.8, 27.0, []))
    model = bench_model.model_rate_psd(offsets, CARRIER_PERIOD_PS, white[0], poles)
    assert np.max(np.abs(10 * np.log10(model / rate))) < 1.0


def test_a_spectrum_twice_as_high_is_seen(tmp_path):
    offsets, rate = budget_folder(tmp_path, 0.3, 16e6, -0.77)
    white, poles = corner_noise(bench_model.corner_text(tmp_path, 1.8, 27.0, []))
    doubled = [(tau, rms * np.sqrt(2)) for tau, rms in poles]
    assert bench_model.spectrum_error_db(offsets, rate, white[0], doubled, CARRIER_PERIOD_PS) > 1.0


@pytest.mark.parametrize("change", ["drop", "garble", "short", "column"])
def test_bad_budget_spectrum_fails(tmp_path, change):
    budget_folder(tmp_path, 0.3, 16e6, -0.77)
    path = tmp_path / "phase_noise.csv"
    lines = path.read_text().splitlines()
    if change == "drop":
        lines = lines[:60]
    elif change == "garble":
        lines[30] = lines[30].replace(",", ",x", 1)
    elif change == "short":
        lines = lines[:5]
    else:
        lines[0] = lines[0].replace("dco_free_dbc", "dco_dbc")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError):
        bench_model.corner_text(tmp_path, 1.8, 27.0, [])


# The model's own edges with the DCO held at its preset codes

def held_edges(model, tmp_path, *noise, cycles=HELD_CYCLES, seed=1):
    kept = [line for line in CORNER.read_text().splitlines() if not line.startswith(("dco_", "reference_jitter",
                                                                                       "dtc_noise", "bbpd_noise"))]
    (tmp_path / "corner.txt").write_text("\n".join(kept + list(noise)) + "\n")
    (tmp_path / "run.txt").write_text(f"channel 9.5\npreset_band 18\npreset_fine 123\npreset_k 1300\nphase_error_ps 0\n"
                                      f"step_ps 0\nstep_cycle 1\ncycles {cycles}\ndco_hold 1\nresidue_checks 0\n"
                                      f"edges_from 16\nseed {seed}\n")
    done = subprocess.run([str(model), f"+corner={tmp_path / 'corner.txt'}", f"+run={tmp_path / 'run.txt'}",
                           f"+csv={tmp_path / 'errors.csv'}", f"+edges={tmp_path / 'edges.txt'}"],
                          cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return np.loadtxt(tmp_path / "edges.txt")


def rate_psd(edges_ps, segment=1 << 14):
    """Offsets (Hz), one-sided PSD (1/Hz) of the fractional period deviation, and the mean period (ps)."""
    periods = np.diff(edges_ps)
    period = float(np.mean(periods))
    rate = periods / period - 1
    window = np.hanning(segment)
    count = rate.size // segment
    chunks = rate[:count * segment].reshape(count, segment)
    chunks = chunks - chunks.mean(axis=1, keepdims=True)
    power = np.mean(np.abs(np.fft.rfft(chunks * window, axis=1)) ** 2, axis=0)
    return np.fft.rfftfreq(segment, period * 1e-12), 2 * power * period * 1e-12 / np.sum(window ** 2), period


def band_mean(offsets, psd, low, high):
    inside = (offsets >= low) & (offsets <= high)
    return float(np.mean(psd[inside]))


WHITE_PS = 0.5
POLES = [(30.0, 0.3), (5.0, 0.2)]


@pytest.fixture(scope="module")
def white_edges(model, tmp_path_factory):
    return held_edges(model, tmp_path_factory.mktemp("white"), f"dco_white_ps {WHITE_PS}")


@pytest.fixture(scope="module")
def flicker_edges(model, tmp_path_factory):
    return held_edges(model, tmp_path_factory.mktemp("flicker"), *[f"dco_flicker_pole {tau} {rms}" for tau, rms in POLES])


def test_white_jitter_of_each_cycle(white_edges):
    assert np.std(np.diff(white_edges)) == pytest.approx(WHITE_PS, rel=0.05)


def test_white_spectrum_is_flat(white_edges):
    offsets, psd, period = rate_psd(white_edges)
    white = bench_model.white_rate_psd(WHITE_PS, period)
    for low, high in ((1e6, 20e6), (20e6, 100e6), (100e6, 400e6)):
        assert band_mean(offsets, psd, low, high) == pytest.approx(white, rel=0.05)


def test_flicker_variance(flicker_edges):
    # The poles' variances add, and every reference cycle holds its period deviation
    assert np.var(np.diff(flicker_edges)) == pytest.approx(sum(rms ** 2 for _tau, rms in POLES), rel=0.05)


def test_flicker_spectrum(flicker_edges):
    offsets, psd, period = rate_psd(flicker_edges)
    points = np.linspace(2e6, 20e6, 400)
    expected = float(np.mean(bench_model.model_rate_psd(points, period, 0.0, POLES)))
    assert band_mean(offsets, psd, 2e6, 20e6) == pytest.approx(expected, rel=0.05)


def test_fitted_noise_on_the_edges(model, tmp_path):
    # Poles fitted to a budget spectrum give the model's description of it on the model's own edges
    budget_folder(tmp_path / "budget", 0.3, 16e6, -0.77)
    white, poles = corner_noise(bench_model.corner_text(tmp_path / "budget", 1.8, 27.0, []))
    lines = [f"dco_white_ps {white[0]}"] + [f"dco_flicker_pole {tau} {rms}" for tau, rms in poles]
    offsets, psd, period = rate_psd(held_edges(model, tmp_path, *lines))
    for low, high in ((1e6, 5e6), (5e6, 20e6), (20e6, 50e6)):
        expected = float(np.mean(bench_model.model_rate_psd(np.linspace(low, high, 400), period, white[0], poles)))
        assert 10 * np.log10(band_mean(offsets, psd, low, high) / expected) == pytest.approx(0, abs=0.5)


def test_flicker_given_twice_fails(model, tmp_path):
    with pytest.raises(AssertionError):
        held_edges(model, tmp_path, "dco_flicker_ps 0.2", "dco_flicker_pole 100 0.3", cycles=100)


# Jitter over seeds

@pytest.mark.parametrize("values, expected", [([3.0, 4.0], np.sqrt(12.5)), ([4.0, 3.0], np.sqrt(12.5)), ([5.0], 5.0)])
def test_seed_jitter_is_the_rms(values, expected):
    assert bench_model.seed_jitter(values) == pytest.approx(expected)


@pytest.mark.parametrize("values", [[], [3.0, float("nan")], [3.0, -1.0]])
def test_seed_jitter_of_a_missing_or_garbled_seed_fails(values):
    with pytest.raises(ModelError):
        bench_model.seed_jitter(values)

"""Loop model runs on the default cases, the logic's behaviour in it, and known answers of its measurements."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bench import model as bench_model
from bench.model import ModelError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "build" / "model" / "Vlaitro_model"
CORNER = CASES / "model_corner_first_cut.txt"
TT_CORNER = CASES / "logic_corner_tt.txt"
SOURCES = [ROOT / "model" / "laitro_model_pkg.sv", ROOT / "model" / "laitro_model.sv"]


@pytest.fixture(scope="module")
def model():
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True)
    return MODEL


def run(model, *args, cwd):
    done = subprocess.run([str(model), *args], cwd=cwd, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return done, figures


def run_loop(model, tmp_path, run_file, corner=CORNER, *extra):
    return run(model, f"+corner={corner}", f"+run={run_file}", f"+csv={tmp_path / 'edges.csv'}", *extra, cwd=tmp_path)


def write_run(path, drift=(), **changes):
    keys = {"channel": 9.5, "preset_band": 18, "preset_fine": 123, "preset_k": 1300, "phase_error_ps": 0,
            "step_ps": 0, "step_cycle": 1, "cycles": 4000}
    keys.update(changes)
    lines = [f"{key} {value}\n" for key, value in keys.items()] + [f"drift {cycle} {value}\n" for cycle, value in drift]
    path.write_text("".join(lines))
    return path


def corner_with(path, *lines, dtc=None):
    kept = [line for line in CORNER.read_text().splitlines() if dtc is None or not line.startswith("dtc ")]
    if dtc is not None:
        t0_ps, lsb_ps = dtc
        kept += [f"dtc {code} {t0_ps + (255 - code) * lsb_ps:.3f}" for code in range(256)]
    path.write_text("\n".join(kept + list(lines)) + "\n")
    return path


def column(path, name):
    data = np.genfromtxt(path, delimiter=",", names=True)
    return data[name]


# Default cases

def test_loop_sequence_locks(model, tmp_path):
    done, figures = run_loop(model, tmp_path, CASES / "model_run_loop.txt")
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["cycles"] == 220
    assert figures["locked_cycles"] >= 100
    assert 5 <= figures["step_correction_cycles"] <= 100
    assert figures["residue_failures"] == 0 and figures["residue_assertions"] > 150
    assert figures["delay_failures"] == 0 and figures["delay_assertions"] > 150
    rows = (tmp_path / "edges.csv").read_text().splitlines()
    assert rows[0].startswith("cycle,edge_error_ps")
    assert len(rows) == 221
    assert abs(float(rows[1].split(",")[1]) - 100.0) < 1.0


@pytest.mark.parametrize("channel", ["9p3", "9p5", "9p7"])
def test_lms_settles_with_matching_residue(model, tmp_path, channel):
    done, figures = run_loop(model, tmp_path, CASES / f"model_run_{channel}.txt")
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["residue_failures"] == 0 and figures["residue_assertions"] > 3000
    assert figures["sequence_failures"] == 0
    assert abs(figures["lms_precal_error_pct"] + 9.0) < 0.01
    assert abs(figures["lms_gain_error_pct"]) < 2.0


# The logic's behaviour in the model

def test_first_lock_is_declared(model, tmp_path):
    done, figures = run_loop(model, tmp_path, CASES / "model_run_9p5.txt")
    assert done.returncode == 0, done.stdout + done.stderr
    assert 0 <= figures["first_lock_cycle"] <= 400
    assert figures["lock_at_end"] == 1 and figures["lock_losses"] == 0
    lock = column(tmp_path / "edges.csv", "lock")
    assert lock[int(figures["first_lock_cycle"])] == 1 and not lock[:int(figures["first_lock_cycle"])].any()


@pytest.mark.parametrize("scale, fails", [(0.4, 1), (0.6, 0)])
def test_short_dtc_raises_cal_fail(model, tmp_path, scale, fails):
    # k must reach 1/scale of 1428: 3571 is beyond the logic's range of k, and 2381 is within it
    done, figures = run_loop(model, tmp_path, write_run(tmp_path / "run.txt", channel=9.95, preset_band=22,
                                                         preset_fine=127, preset_k=1429, dtc_scale=scale, cycles=3000))
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["cal_fail"] == fails
    if fails:
        assert figures["first_lock_cycle"] == -1


@pytest.mark.parametrize("channel", ["9p3", "9p7"])
def test_lms_gears(model, tmp_path, channel):
    # From k 9% low the fast gear settles within 250 cycles, where the slow gear alone would need
    # about 800; the slow gear then keeps k within 0.25% from block to block, where the fast gear wanders
    # by about 0.5%
    done, figures = run_loop(model, tmp_path, CASES / f"model_run_{channel}.txt")
    assert done.returncode == 0, done.stdout + done.stderr
    assert 0 <= figures["lms_settle_cycles"] <= 250
    assert 0 <= figures["lms_block_wander_pct"] <= 0.25


NOISE = ("dco_white_ps 1", "dco_flicker_ps 0.3", "reference_jitter_ps 0.5", "dtc_noise_ps 1", "bbpd_noise_ps 0.5")


@pytest.mark.parametrize("channel, band, fine", [(9.95, 22, 127), (8.0625, 5, 116)])
@pytest.mark.parametrize("error", [0.4, -0.4])
def test_lms_unbiased_on_a_straight_curve(model, tmp_path, channel, band, fine, error):
    # Slowly ramping residues, with the model's noise, from k 40% off: within 1% of the curve's k in 40 us
    corner = corner_with(tmp_path / "corner.txt", *NOISE)
    run_file = write_run(tmp_path / "run.txt", channel=channel, preset_band=band, preset_fine=fine,
                         preset_k=round(1428.57 * (1 + error)), cycles=6000)
    done, figures = run_loop(model, tmp_path, run_file, corner)
    assert done.returncode == 0, done.stdout + done.stderr
    assert abs(figures["lms_gain_error_pct"]) < 1.0
    assert 0 <= figures["lms_settle_us"] <= 40


def test_lms_freezes_at_integer_channel(model, tmp_path):
    run_file = write_run(tmp_path / "run.txt", channel=10.0, preset_band=22, preset_fine=138, preset_k=1429,
                         cycles=9000, measure_from=3000, drift_unit=1, drift=[(0, 0), (3000, 0), (8500, 50)])
    done, figures = run_loop(model, tmp_path, run_file)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["cal_fail"] == 0
    assert 0 <= figures["dtc_code_span"] <= 1


def cold_start_run(path, channel, cycles=3000, seed=1):
    return write_run(path, channel=channel, presets=0, preset_band=16, preset_fine=128, preset_k=1429, cycles=cycles,
                     seed=seed)


@pytest.mark.parametrize("channel", [9.001, 8.999, 9.95])
def test_k_before_calibration_is_the_reset_k(model, tmp_path, channel):
    # The first ramps of a start from reset run with the reset k, 1429, on the working channel. Near an integer
    # that is the calibration channel, and a lead taken from the written channel reads k about 20% off.
    done, figures = run_loop(model, tmp_path, cold_start_run(tmp_path / "run.txt", channel), TT_CORNER)
    assert done.returncode == 0, done.stdout + done.stderr
    expected = 100 * (1429 - figures["dtc_k_in_use"]) / figures["dtc_k_in_use"]
    assert figures["lms_precal_error_pct"] == pytest.approx(expected, abs=1.5)


def test_k_never_measured_is_nan(model, tmp_path):
    # 100 cycles from reset end inside the band search, before any ramp is checked
    done, figures = run_loop(model, tmp_path, cold_start_run(tmp_path / "run.txt", 9.001, cycles=100), TT_CORNER)
    assert done.returncode == 0, done.stdout + done.stderr
    assert math.isnan(figures["lms_precal_error_pct"])


# Model parts with known answers

def test_dtc_curve_gives_its_k(model, tmp_path):
    corner = corner_with(tmp_path / "corner.txt", dtc=(400.0, 5.0))
    done, figures = run_loop(model, tmp_path, write_run(tmp_path / "run.txt", preset_k=2200), corner)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["dtc_lsb_ps"] == pytest.approx(5.0)
    assert figures["dtc_k_ideal"] == pytest.approx(2000.0)
    assert figures["dtc_k_in_use"] == pytest.approx(2000.0)
    assert figures["lms_precal_error_pct"] == pytest.approx(10.0)
    assert figures["lms_k_end"] == pytest.approx(2000.0, rel=0.02)


def test_rising_dtc_curve_fails(model, tmp_path):
    corner = corner_with(tmp_path / "corner.txt", dtc=(2085.0, -7.0))
    done, figures = run_loop(model, tmp_path, CASES / "model_run_loop.txt", corner)
    assert done.returncode != 0
    assert "DTC delay went" in done.stdout
    assert figures["delay_failures"] == 1


@pytest.mark.parametrize("lsb", [20, -20])
def test_drift_moves_the_fine_code(model, tmp_path, lsb):
    # The first-cut bands are linear, so a drift of n fine LSB must leave the fine code n lower. The
    # drift takes 2000 cycles, within the 1/64 LSB a cycle that the tracking integrator can follow.
    still = write_run(tmp_path / "still.txt")
    done, _ = run_loop(model, tmp_path, still)
    assert done.returncode == 0, done.stdout + done.stderr
    before = column(tmp_path / "edges.csv", "fine")[-1000:].mean()
    drifting = write_run(tmp_path / "drift.txt", drift_unit=1, drift=[(0, 0), (500, 0), (2500, lsb)])
    done, figures = run_loop(model, tmp_path, drifting)
    assert done.returncode == 0, done.stdout + done.stderr
    after = column(tmp_path / "edges.csv", "fine")[-1000:].mean()
    assert after - before == pytest.approx(-lsb, abs=2.0)
    assert figures["lock_losses"] == 0


def test_output_edges_give_the_channel(model, tmp_path):
    done, figures = run_loop(model, tmp_path, write_run(tmp_path / "run.txt", edges_from=3000),
                             CORNER, f"+edges={tmp_path / 'out.edges'}")
    assert done.returncode == 0, done.stdout + done.stderr
    edges = np.loadtxt(tmp_path / "out.edges")
    periods = np.diff(edges)
    assert edges.size == pytest.approx(1000 * 9.5, abs=20)
    assert periods.mean() == pytest.approx(10000 / 9.5, rel=1e-4)
    assert periods.min() > 0.98 * periods.mean() and periods.max() < 1.02 * periods.mean()
    assert figures["output_ratio"] == pytest.approx(9.5, abs=1e-3)


def test_noise_is_seeded(model, tmp_path):
    corner = corner_with(tmp_path / "corner.txt", *NOISE, "fine_step_instant 0.7", "fine_step_tau_ns 50")
    runs = {}
    for name, seed in (("a", 1), ("b", 1), ("c", 2)):
        done, _ = run_loop(model, tmp_path, write_run(tmp_path / f"{name}.txt", seed=seed, cycles=1000), corner)
        assert done.returncode == 0, done.stdout + done.stderr
        runs[name] = column(tmp_path / "edges.csv", "edge_error_ps")
    quiet, _ = run_loop(model, tmp_path, write_run(tmp_path / "quiet.txt", cycles=1000))
    runs["quiet"] = column(tmp_path / "edges.csv", "edge_error_ps")
    assert np.array_equal(runs["a"], runs["b"])
    assert not np.array_equal(runs["a"], runs["c"])
    assert not np.array_equal(runs["a"], runs["quiet"])


def test_residue_check_catches_a_late_modulus(model, tmp_path):
    assert shutil.which("patch"), "the residue fault needs patch"
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    patched = subprocess.run(["patch", "-p1", "-i", str(CASES / "model_residue_fault.patch")], cwd=copy,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    built = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "--build-jobs", "1",
                            "--top-module", "laitro_model", "-Mdir", str(tmp_path / "obj"), "-o", "Vfault",
                            *map(str, SOURCES), *map(str, sorted((copy / "rtl").glob("*.sv")))],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout[-2000:] + built.stderr[-2000:]
    for channel in ("loop", "9p3", "9p5", "9p7"):
        done, figures = run_loop(tmp_path / "obj" / "Vfault", tmp_path, CASES / f"model_run_{channel}.txt")
        assert done.returncode != 0
        assert "does not follow the residue" in done.stdout
        assert figures["residue_failures"] == 1


# Figures of recorded edge errors

def write_edges(path, errors):
    rows = ["cycle,edge_error_ps"]
    rows += [f"{cycle},{'nan' if math.isnan(error) else f'{error:.3f}'}" for cycle, error in enumerate(errors)]
    path.write_text("\n".join(rows) + "\n")
    return path


def measure(model, tmp_path, errors, step_ps=150.0, step_cycle=60):
    edges = write_edges(tmp_path / "edges.csv", errors)
    run_file = tmp_path / "step.txt"
    run_file.write_text(f"step_ps {step_ps}\nstep_cycle {step_cycle}\n")
    return run(model, f"+measure={edges}", f"+run={run_file}", cwd=tmp_path)


def step_response(size_ps, tau):
    return [0.0 if cycle < 60 else size_ps * math.exp(-(cycle - 60) / tau) for cycle in range(220)]


@pytest.mark.parametrize("step_ps, tau, cycles", [(150.0, 10.0, 24), (-150.0, 10.0, 24), (150.0, 5.0, 12)])
def test_correction_time_of_a_known_step(model, tmp_path, step_ps, tau, cycles):
    done, figures = measure(model, tmp_path, step_response(-step_ps, tau), step_ps=step_ps)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["step_correction_cycles"] == cycles


def test_step_of_the_wrong_sign_is_not_seen(model, tmp_path):
    done, figures = measure(model, tmp_path, step_response(150.0, 10.0), step_ps=150.0)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["step_correction_cycles"] == -1


@pytest.mark.parametrize("outlier", [120.0, -120.0])
def test_locked_cycles_count_back_from_the_end(model, tmp_path, outlier):
    # Edges of 75 ps sit inside the 100 ps window and outside half of it
    errors = [75.0 * (-1) ** cycle for cycle in range(220)]
    errors[100] = outlier
    errors[40] = -outlier
    done, figures = measure(model, tmp_path, errors)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["locked_cycles"] == 119

    errors[150] = math.nan
    done, figures = measure(model, tmp_path, errors)
    assert figures["locked_cycles"] == 69


# Bad inputs

def test_missing_parameter_file_fails(model, tmp_path):
    done, _ = run_loop(model, tmp_path, tmp_path / "absent.txt")
    assert done.returncode != 0
    assert "can't open" in done.stdout


@pytest.mark.parametrize("key, bad, message", [
    ("step_ps", "step_ps 1O0", "'1O0' is not a number"),
    (None, "dtc 300 1000.0", "outside 0 to 255"),
    ("channel", "channel 9.95 9.5", "expected: channel VALUE"),
    ("channel", "chanel 9.95", "unknown key"),
    (None, "preset_k 1429", "given twice"),
    (None, "drift 100 1\ndrift 50 2", "rising cycles"),
    (None, "write_cycle 100", "go together"),
    (None, "drift_unit 2", "drift_range_pct"),
    (None, "preset_release 2", "outside 0 to 1"),
])
def test_garbled_line_fails(model, tmp_path, key, bad, message):
    lines = [line for line in (CASES / "model_run_loop.txt").read_text().splitlines()
             if key is None or not line.startswith(key + " ")]
    run_file = tmp_path / "run.txt"
    run_file.write_text("\n".join(lines + [bad]) + "\n")
    done, _ = run_loop(model, tmp_path, run_file)
    assert done.returncode != 0
    assert message in done.stdout


def test_missing_dtc_code_fails(model, tmp_path):
    corner = tmp_path / "corner.txt"
    corner.write_text("".join(line + "\n" for line in CORNER.read_text().splitlines() if line != "dtc 17 1966.0"))
    done, _ = run_loop(model, tmp_path, CASES / "model_run_loop.txt", corner)
    assert done.returncode != 0
    assert "DTC code 17 is missing" in done.stdout


def test_garbled_edge_file_fails(model, tmp_path):
    edges = tmp_path / "edges.csv"
    edges.write_text("cycle,edge_error_ps\n0,1.0\n1,x\n")
    run_file = tmp_path / "step.txt"
    run_file.write_text("step_ps 150\nstep_cycle 60\n")
    done, _ = run(model, f"+measure={edges}", f"+run={run_file}", cwd=tmp_path)
    assert done.returncode != 0
    assert "expected cycle 1" in done.stdout


# bench.model: block results into the corner file

@pytest.mark.parametrize("instant, tau", [(0.7, 400.0), (0.95, 40.0), (1.06, 30.0)])
def test_fine_step_fit(instant, tau):
    times = np.concatenate([[-20.0, -10.0, 0.0], np.linspace(2, 8 * tau, 200)])
    response = np.where(times <= 0, 1000.0, 1000.0 + 17.0 * (1 - (1 - instant) * np.exp(-times / tau)))
    found_instant, found_tau = bench_model.fit_fine_step(times, response)
    assert found_instant == pytest.approx(instant, abs=0.01)
    assert found_tau == pytest.approx(tau, rel=0.03)

    falling = 2000.0 - response
    assert bench_model.fit_fine_step(times, falling)[0] == pytest.approx(instant, abs=0.01)


def test_fine_step_without_a_start_fails():
    with pytest.raises(ModelError, match="at or before time 0"):
        bench_model.fit_fine_step(np.linspace(1, 100, 20), np.linspace(1000, 1017, 20))


@pytest.mark.parametrize("rows", [
    [(27, 1.8, 1000.0), (-40, 1.89, 1080.0), (125, 1.71, 900.0)],
    [(125, 1.71, 900.0), (-40, 1.89, 1080.0), (27, 1.8, 1000.0)],
])
def test_drift_range(rows):
    assert bench_model.fit_drift(rows) == pytest.approx((-10.0, 8.0))


def band_rows(bands=32):
    return ["band,fine0_mhz,fine128_mhz,fine255_mhz"] + [f"{band},{700 + 10 * band},{750 + 10 * band},{800 + 10 * band}"
                                                        for band in range(bands)]


def test_band_table_reads_three_codes(tmp_path):
    path = tmp_path / "dco_table.csv"
    path.write_text("\n".join(band_rows()) + "\n")
    table = bench_model.read_band_table(path)
    assert table[3] == (730.0, 780.0, 830.0)


@pytest.mark.parametrize("change", ["drop", "garble", "fall"])
def test_bad_band_table_fails(tmp_path, change):
    rows = band_rows()
    if change == "drop":
        rows.pop(5)
    elif change == "garble":
        rows[5] = "4,7x0,750,800"
    else:
        rows[5] = "4,800,750,700"
    path = tmp_path / "dco_table.csv"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(ModelError):
        bench_model.read_band_table(path)


def test_bad_dtc_curve_fails(tmp_path):
    path = tmp_path / "dtc_curve.csv"
    path.write_text("code,delay_ps\n" + "".join(f"{code},{2000 - 7 * code}\n" for code in range(255)))
    with pytest.raises(ModelError):
        bench_model.read_dtc_curve(path)


def test_noise_figures_take_their_units(tmp_path):
    path = tmp_path / "noise_sources.csv"
    path.write_text("source,kind,value,unit\ndco,white period jitter,1.5,ps\ndco,flicker period jitter,400,fs\n"
                    "reference,phase jitter,0.2,ps\ndtc,delay noise,0.8,ps\nbbpd,input noise,0.3,ps\nbbpd,offset,-2,ps\n")
    noise = bench_model.read_noise(path)
    assert noise == pytest.approx({"dco_white_ps": 1.5, "dco_flicker_ps": 0.4, "reference_jitter_ps": 0.2,
                                   "dtc_noise_ps": 0.8, "bbpd_noise_ps": 0.3})
    path.write_text("source,kind,value,unit\ndco,white,1.x,ps\n")
    with pytest.raises(ModelError):
        bench_model.read_noise(path)


def test_noise_budget_spectrum_rows_are_left_out(tmp_path):
    path = tmp_path / "noise_sources.csv"
    path.write_text("source,kind,value,unit\ndco,white_period_jitter,0.3,ps\ndco,flicker_period_jitter,0.4,ps\n"
                    "dco,flicker_corner,1.6e+07,Hz\ndco,flicker_rate_slope,-0.77,\ndtc,white_jitter,3.3,ps\n")
    assert bench_model.read_noise(path) == pytest.approx({"dco_white_ps": 0.3, "dco_flicker_ps": 0.4,
                                                          "dtc_noise_ps": 3.3})
    path.write_text("source,kind,value,unit\ndco,white_period_jitter,0.3,furlongs\n")
    with pytest.raises(ModelError):
        bench_model.read_noise(path)


def test_k_in_use_follows_the_codes_in_use():
    # Steeper over the low codes, as the DTC is at tt: 10 ps up to code 100 and 5 ps above
    delays = np.array([2000 - 10 * code if code <= 100 else 1000 - 5 * (code - 100) for code in range(256)], float)
    assert bench_model.k_in_use(delays, 9.95) == pytest.approx(1000.0, rel=0.05)
    with pytest.raises(ModelError):
        bench_model.k_in_use(delays[::-1], 9.95)


def rows_of(*values, key="lock_time_us"):
    return [{"run": f"run{index}", "channel": 9.0 + index / 10, "seed": index + 1, key: value}
            for index, value in enumerate(values)]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_in_either_order(order, capsys):
    rows = rows_of(6.5, 9.25, 7.0)[::order]
    worst, row = bench_model.pick_worst(rows, "lock_time_us", "lock time", "us")
    assert worst == 9.25 and row["run"] == "run1"
    assert "9.25 us in run1 (N.frac 9.1, seed 2)" in capsys.readouterr().out


@pytest.mark.parametrize("order", [1, -1])
def test_worst_gain_error_is_the_largest_magnitude(order):
    rows = rows_of(1.5, -2.75, 2.5, key="gain_error_pct")[::order]
    worst, row = bench_model.pick_worst(rows, "gain_error_pct", "gain error", "%", magnitude=True)
    assert worst == 2.75 and row["run"] == "run1"


@pytest.mark.parametrize("bad", [None, math.nan, "7.1", True])
def test_worst_of_a_bad_figure_fails(bad):
    rows = rows_of(6.5, 7.0) + [{"run": "bad", "channel": 9.0, "seed": 1, "lock_time_us": bad}]
    for order in (1, -1):
        with pytest.raises(ModelError, match="bad"):
            bench_model.pick_worst(rows[::order], "lock_time_us", "lock time", "us")


def test_worst_of_a_missing_figure_or_no_runs_fails():
    rows = rows_of(6.5) + [{"run": "short", "channel": 9.0, "seed": 1}]
    with pytest.raises(ModelError, match="short"):
        bench_model.pick_worst(rows, "lock_time_us", "lock time", "us")
    with pytest.raises(ModelError, match="no runs"):
        bench_model.pick_worst([], "lock_time_us", "lock time", "us")


def test_time_not_reached_is_the_run_length():
    assert bench_model.reached({"lock_time_us": 8.5}, "lock_time_us", "run", 40.0, "lock") == 8.5
    assert bench_model.reached({"lock_time_us": -1.0}, "lock_time_us", "run", 40.0, "lock") == 40.0
    for figures in ({"lock_time_us": -2.0}, {"lock_time_us": math.nan}, {}):
        with pytest.raises(ModelError):
            bench_model.reached(figures, "lock_time_us", "run", 40.0, "lock")


@pytest.mark.parametrize("lsb, k", [(5.0, 2000.0), (7.0, 1428.57)])
def test_cold_start_k_error_on_an_integer_channel(model, tmp_path, lsb, k):
    # On a straight curve the codes in use give k = Tref/LSB. A start at 9.0 calibrates at 9.05 from the reset k of
    # 1429, which reads 28.6% low on the 5 ps curve, and the error is judged from the logic's own k at the end.
    # Within 2% is the row's limit, not this test's.
    corner = corner_with(tmp_path / "corner.txt", *NOISE, dtc=(400.0, lsb))
    rows = bench_model.cold_start_figures(corner, bench_model.read_corner(corner)[1], tmp_path, channels=(9.0,),
                                          seeds=(1,))
    assert [(row["run"], row["channel"], row["seed"]) for row in rows] == [("cold_9_seed1", 9.0, 1)]
    log = (tmp_path / "cold_9_seed1.log").read_text()
    k_end = float(log.split("k_register_end = ")[1].split()[0])
    assert rows[0]["gain_error_pct"] == pytest.approx(100 * (k_end - k) / k, abs=0.01)
    assert abs(rows[0]["gain_error_pct"]) < 10.0
    assert 0 < rows[0]["lock_time_us"] < 40


def fake_model_printing(printed, tmp_path, monkeypatch):
    """Every model run of the bench code goes to a script that prints the given text."""
    fake = tmp_path / "fake_model"
    fake.write_text(f"#!/bin/sh\nprintf '{printed}'\n")
    fake.chmod(0o755)
    real = bench_model.run_model
    monkeypatch.setattr(bench_model, "run_model", lambda *args, **keys: real(*args, model=fake, **keys))


@pytest.mark.parametrize("printed, message", [
    ("lock_time_us = 7.5\n", "printed no k_register_end"),
    ("lock_time_us = nan\nk_register_end = 1460\nlms_precal_error_pct = -2.5\n", "lock_time_us is nan"),
    ("lock_time_us = 7.5\nk_register_end = 1460\n", "printed no lms_precal_error_pct"),
    ("lock_time_us = 7.5\nk_register_end = 14x0\n", "can't read 'k_register_end = 14x0'"),
])
def test_cold_start_of_a_bad_model_output_fails(tmp_path, monkeypatch, printed, message):
    fake_model_printing(printed, tmp_path, monkeypatch)
    delays = bench_model.read_corner(TT_CORNER)[1]
    with pytest.raises(ModelError, match=message):
        bench_model.cold_start_figures(TT_CORNER, delays, tmp_path, channels=(9.001,), seeds=(1,))


def first_edge_error(path):
    errors = column(path, "edge_error_ps")
    return errors[np.isfinite(errors)][0]


def test_released_preset_start_counts_from_the_next_dco_edge(model, tmp_path):
    # At 9.95 on the tt corner file the released divider's first trip leads its reference edge by about 0.9 ns,
    # wherever the placed start would have put it; a placed start lands within a few ps of phase_error_ps
    bands, delays = bench_model.read_corner(TT_CORNER)
    firsts = {}
    for release, phase in ((1, -1000), (1, 500), (0, 0), (0, 500)):
        keys = bench_model.loop_keys(bands, delays, 9.95, cycles=40, phase_error_ps=phase, preset_release=release)
        run_file = tmp_path / f"run_{release}_{phase}.txt"
        run_file.write_text(bench_model.run_text(**keys))
        done, _ = run_loop(model, tmp_path, run_file, TT_CORNER)
        assert done.returncode == 0, done.stdout + done.stderr
        firsts[release, phase] = first_edge_error(tmp_path / "edges.csv")
    assert firsts[1, -1000] == firsts[1, 500]
    assert -1500 < firsts[1, 500] < -400
    assert abs(firsts[0, 0]) < 50 and abs(firsts[0, 500] - 500) < 50


def test_preset_release_rows_cover_channels_and_seeds(model, tmp_path):
    bands, delays = bench_model.read_corner(TT_CORNER)
    rows = bench_model.preset_release_figures(TT_CORNER, bands, delays, tmp_path, channels=(9.0, 9.5), seeds=(2, 3))
    assert [(row["channel"], row["seed"]) for row in rows] == [(9.0, 2), (9.0, 3), (9.5, 2), (9.5, 3)]
    text = (tmp_path / "release_9p5_seed3.run").read_text()
    assert "preset_release 1\n" in text and "seed 3\n" in text
    assert all(0 < row["lock_time_us"] < 30 and row["reacquisitions"] >= 0 for row in rows)


@pytest.mark.parametrize("printed, message", [
    ("lock_time_us = 7.5\n", "printed no reacquisitions"),
    ("lock_time_us = -3\nreacquisitions = 0\n", "not a time"),
    ("lock_time_us = 7.5\nreacquisitions = x\n", "can't read 'reacquisitions = x'"),
])
def test_preset_release_of_a_bad_model_output_fails(tmp_path, monkeypatch, printed, message):
    fake_model_printing(printed, tmp_path, monkeypatch)
    bands, delays = bench_model.read_corner(TT_CORNER)
    with pytest.raises(ModelError, match=message):
        bench_model.preset_release_figures(TT_CORNER, bands, delays, tmp_path, channels=(9.5,), seeds=(1,))


def test_lms_rows_cover_channels_presets_and_seeds(model, tmp_path):
    bands, delays = bench_model.read_corner(TT_CORNER)
    rows = bench_model.lms_figures(TT_CORNER, bands, delays, tmp_path, seeds=(3, 4))
    assert len(rows) == len(bench_model.LMS_CHANNELS) * 2 * 2
    assert {(row["channel"], row["seed"]) for row in rows} == {(channel, seed) for channel in bench_model.LMS_CHANNELS
                                                               for seed in (3, 4)}
    assert "seed 4\n" in (tmp_path / "lms_9p3_low_seed4.run").read_text()
    assert all(math.isfinite(row["gain_error_pct"]) and 0 < row["lock_time_us"] < 60 for row in rows)


def partial_block_run(folder, parts=("dco", "dtc")):
    if "dco" in parts:
        (folder / "dco").mkdir(parents=True, exist_ok=True)
        (folder / "dco" / "dco_table.csv").write_text("\n".join(band_rows()) + "\n")
    if "dtc" in parts:
        (folder / "dtc").mkdir(parents=True, exist_ok=True)
        (folder / "dtc" / "dtc_curve.csv").write_text("code,delay_ps\n" + "".join(f"{code},{2000 - 7 * code}\n"
                                                                               for code in range(256)))
    return folder


@pytest.mark.parametrize("parts, missing", [((), "band table"), (("dco",), "DTC curve"), (("dtc",), "band table")])
def test_corner_without_bands_or_curve_fails(tmp_path, parts, missing):
    with pytest.raises(ModelError, match=missing):
        bench_model.corner_text(partial_block_run(tmp_path, parts), 1.8, 27.0, [])


def test_corner_from_a_partial_run_lists_what_is_missing(tmp_path):
    notes = []
    text = bench_model.corner_text(partial_block_run(tmp_path), 1.8, 27.0, notes)
    assert len([line for line in text.splitlines() if line.startswith("band ")]) == 32
    assert "dtc 255 215.000" in text.splitlines()
    assert any("divider" in note for note in notes) and any("noise" in note for note in notes)
    with pytest.raises(ModelError, match="divider.*bbpd.*noise"):
        bench_model.measured_corner_text(tmp_path, 1.8, 27.0)


def test_missing_noise_source_is_named(tmp_path):
    # Every result but the noise is stubbed, so the only note left is the missing reference row
    folder = partial_block_run(tmp_path)
    (folder / "noise_budget").mkdir()
    (folder / "noise_budget" / "noise_sources.csv").write_text(
        "source,kind,value,unit\ndco,white_period_jitter,0.3,ps\ndco,flicker_period_jitter,0.4,ps\n"
        "dtc,white_jitter,1.0,ps\ndetector,white_jitter,0.5,ps\n")
    (folder / "noise_budget" / "phase_noise.csv").write_text(
        (ROOT / "tests" / "cases" / "noise_budget_tt" / "phase_noise.csv").read_text())
    notes = []
    bench_model.corner_text(folder, 1.8, 27.0, notes)
    assert [note for note in notes if "noise" in note] == ["noise_sources.csv has no figure for reference_jitter_ps, "
                                                           "so 0.5 ps is used"]


def test_blocks_bench_model_part_fails_without_block_results(tmp_path):
    session = FakeSession(partial_block_run(tmp_path))
    with pytest.raises(ModelError, match="block results missing"):
        bench_model.measure(session)


def test_logic_corner_fails_without_the_noise_budget(tmp_path):
    target = tmp_path / "corner.txt"
    done = subprocess.run(["/usr/bin/python3", "-m", "bench.model", "logic-corner", str(partial_block_run(tmp_path)),
                           str(target)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "noise_sources.csv" in done.stderr
    assert not target.exists()


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_verdicts(order):
    rows = [("tt", 9.0, 6.5, 1, 2500), ("tt", 9.1, 10.4, 1, 2400), ("ss", 9.2, -1, 0, 0),
            ("ff", 9.3, 7.0, 1, 40), ("ff", 9.4, 7.0, 0, 2500), ("ss", 9.5, 9.99, 1, 100)][::order]
    held, late, misses = bench_model.sweep_verdicts(rows)
    assert sorted(row[1] for row in held) == [9.0, 9.1, 9.5]
    assert [row[1] for row in late] == [9.1]
    assert sorted(row[1] for row in misses) == [9.1, 9.2, 9.3, 9.4]


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_summary(order):
    rows = [("tt", 9.0, 6.0, 1, 2500), ("tt", 9.1, 8.0, 1, 2400), ("ss", 9.2, -1, 0, 0),
            ("ss", 9.3, 9.5, 1, 2500), ("ss", 9.4, 7.5, 1, 2500)][::order]
    summary = bench_model.sweep_summary(rows)
    assert summary["tt"] == (2, pytest.approx(7.0), 8.0)
    assert summary["ss"] == (3, pytest.approx(8.5), 9.5)


def test_sweep_note_names_outside_runs_in_full(tmp_path):
    inside = bench_model.ROOT / "build" / "model" / "sweep_blocks" / "tt"
    assert bench_model.shown_path(inside) == Path("build/model/sweep_blocks/tt")
    assert bench_model.shown_path(tmp_path / "tt") == tmp_path / "tt"
    assert bench_model.shown_path("runs/tt") == Path("runs/tt")


def test_sweep_targets_step_an_eighth_band():
    bands = {band: (700 + 10 * band, 705 + 10 * band, 710 + 10 * band) for band in range(32)}
    targets = bench_model.sweep_targets(bands)
    assert targets[0] == 8.0 and targets[-1] == 10.0
    assert np.diff(targets)[:-1] == pytest.approx(0.0125)


class FakeSession:
    def __init__(self, folder, corner="tt"):
        self.folder, self.vdd, self.temp, self.corner = folder, 1.8, 27.0, corner

    def run_folder(self, name):
        (self.folder / name).mkdir(parents=True, exist_ok=True)
        return self.folder / name


def first_cut_block_run(folder):
    """The loop bench's model inputs, a band table and a DTC curve, from the first-cut corner."""
    bands, delays = bench_model.read_corner(CORNER)
    (folder / "dco").mkdir(parents=True, exist_ok=True)
    (folder / "dtc").mkdir(parents=True, exist_ok=True)
    (folder / "dco" / "dco_table.csv").write_text("band,fine0_mhz,fine128_mhz,fine255_mhz\n" + "".join(
        f"{band},{f0},{f128},{f255}\n" for band, (f0, f128, f255) in sorted(bands.items())))
    (folder / "dtc" / "dtc_curve.csv").write_text("code,delay_ps\n" + "".join(
        f"{code},{delay}\n" for code, delay in enumerate(delays)))
    return folder


def test_settling_edges_of_the_loop_sequence(model, tmp_path):
    errors, presets = bench_model.settling_edges(FakeSession(first_cut_block_run(tmp_path)))
    assert errors.size == 220
    assert errors[0] == pytest.approx(100e-12, abs=1e-12)
    assert np.all(np.abs(errors[-50:]) < 100e-12)
    assert presets == (22, 127, round(bench_model.k_in_use(bench_model.read_corner(CORNER)[1], 9.95)))
    corner = (tmp_path / "model_settling" / "corner.txt").read_text()
    assert "dco_white_ps" not in corner and "fine_step" not in corner


def test_settling_edges_take_the_loop_latency(model, tmp_path):
    session = FakeSession(first_cut_block_run(tmp_path))
    early, _ = bench_model.settling_edges(session, presets=(22, 127, 1429))
    late, presets = bench_model.settling_edges(session, presets=(22, 127, 1429), latency=200e-12)
    assert presets == (22, 127, 1429)
    assert "divider_latency_ps 200.00" in (tmp_path / "model_settling" / "corner.txt").read_text()
    assert early[0] == pytest.approx(late[0], abs=1e-12)


def square(time, edges, width):
    return np.array([1.8 if any(edge <= t < edge + width for edge in edges) else 0.0 for t in time])


@pytest.mark.parametrize("latency", [230e-12, 120e-12])
def test_divider_latency_of_known_edges(tmp_path, latency):
    time = np.arange(0, 60e-9, 5e-12)
    clock = np.arange(1e-9, 59e-9, 1e-9)
    out = clock[10::9] + latency
    reset = np.where(time < 5e-9, 1.8, 0.0)
    columns = [square(time, clock, 0.5e-9), square(time, out, 0.5e-9), reset]
    path = tmp_path / "divider.txt"
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))
    assert bench_model.divider_latency_ps(path, 1.8) == pytest.approx(latency * 1e12, abs=1.0)


def test_divider_latency_without_a_reset_fails(tmp_path):
    time = np.arange(0, 20e-9, 5e-12)
    path = tmp_path / "divider.txt"
    np.savetxt(path, np.column_stack([time, square(time, [1e-9], 0.5e-9), time, square(time, [2e-9], 0.5e-9),
                                      time, np.zeros_like(time)]))
    with pytest.raises(ModelError, match="reset fell 0 times"):
        bench_model.divider_latency_ps(path, 1.8)


# Logic corner file against the band table measured at tt

def table(scale_band=None, scale=1.0):
    return {band: tuple(value * (scale if band == scale_band else 1.0) for value in (700.0 + 10 * band, 750.0 + 10 * band,
                                                                                      800.0 + 10 * band))
            for band in range(32)}


def test_band_table_difference_is_relative_to_the_measured_table():
    assert bench_model.band_table_difference_pct(table(), table()) == 0.0
    assert bench_model.band_table_difference_pct(table(5, 1.015), table()) == pytest.approx(1.5)
    assert bench_model.band_table_difference_pct(table(), table(5, 1.015)) == pytest.approx(1.5 / 1.015)
    assert bench_model.band_table_difference_pct(table(31, 0.98), table(0, 1.01)) == pytest.approx(2.0)


def test_band_table_difference_needs_the_same_bands():
    short = table()
    del short[31]
    with pytest.raises(ModelError, match="bands"):
        bench_model.band_table_difference_pct(short, table())
    with pytest.raises(ModelError, match="bands"):
        bench_model.band_table_difference_pct({}, {})


def logic_corner_copy(path, band, scale):
    lines = []
    for line in bench_model.LOGIC_CORNER.read_text().splitlines():
        tokens = line.split()
        if tokens[:2] == ["band", str(band)]:
            line = " ".join(tokens[:2] + [f"{float(value) * scale:.4f}" for value in tokens[2:]])
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_stale_logic_corner_fails_and_a_fresh_one_passes(tmp_path):
    measured, _ = bench_model.read_corner(bench_model.LOGIC_CORNER)
    assert bench_model.check_logic_corner(measured) == 0.0
    near = logic_corner_copy(tmp_path / "near.txt", 22, 1.005)
    assert bench_model.check_logic_corner(measured, near) == pytest.approx(0.5, abs=1e-4)
    for scale in (1.02, 0.98):
        with pytest.raises(ModelError, match="2.00% off.*make logic-corner"):
            bench_model.check_logic_corner(measured, logic_corner_copy(tmp_path / "stale.txt", 22, scale))


def test_garbled_or_missing_logic_corner_fails(tmp_path):
    measured, _ = bench_model.read_corner(bench_model.LOGIC_CORNER)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(bench_model.LOGIC_CORNER.read_text().replace("band 7 ", "band 7 x"))
    with pytest.raises(ModelError):
        bench_model.check_logic_corner(measured, garbled)
    with pytest.raises(ModelError, match="can't read"):
        bench_model.check_logic_corner(measured, tmp_path / "none.txt")

"""Loop model runs on the default cases, and known answers of its own measurements."""

import math
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "build" / "model" / "Vlaitro_model"
CORNER = CASES / "model_corner_first_cut.txt"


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


def run_loop(model, tmp_path, run_file, corner=CORNER):
    return run(model, f"+corner={corner}", f"+run={run_file}", f"+csv={tmp_path / 'edges.csv'}", cwd=tmp_path)


def write_run(path, **changes):
    keys = {"channel": 9.5, "preset_band": 18, "preset_fine": 123, "preset_k": 1300, "phase_error_ps": 0,
            "step_ps": 0, "step_cycle": 1, "cycles": 4000}
    keys.update(changes)
    path.write_text("".join(f"{key} {value}\n" for key, value in keys.items()))
    return path


def corner_with_dtc(path, t0_ps, lsb_ps):
    lines = [line for line in CORNER.read_text().splitlines() if not line.startswith("dtc ")]
    lines += [f"dtc {code} {t0_ps + (255 - code) * lsb_ps:.3f}" for code in range(256)]
    path.write_text("\n".join(lines) + "\n")
    return path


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


# Known answers

def test_dtc_curve_gives_its_k(model, tmp_path):
    corner = corner_with_dtc(tmp_path / "corner.txt", 400.0, 5.0)
    done, figures = run_loop(model, tmp_path, write_run(tmp_path / "run.txt", preset_k=2200), corner)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["dtc_lsb_ps"] == pytest.approx(5.0)
    assert figures["dtc_k_ideal"] == pytest.approx(2000.0)
    assert figures["lms_precal_error_pct"] == pytest.approx(10.0)
    assert figures["lms_k_end"] == pytest.approx(2000.0, rel=0.02)


def test_rising_dtc_curve_fails(model, tmp_path):
    corner = corner_with_dtc(tmp_path / "corner.txt", 2085.0, -7.0)
    done, figures = run_loop(model, tmp_path, CASES / "model_run_loop.txt", corner)
    assert done.returncode != 0
    assert "DTC delay went" in done.stdout
    assert figures["delay_failures"] == 1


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
    errors = [10.0 * (-1) ** cycle for cycle in range(220)]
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

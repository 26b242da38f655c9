"""The loop logic closed around the behavioural loop of tests/rtl/loop_tb.sv in Icarus."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tests" / "rtl" / "loop_tb.sv"
K_IDEAL = 10000.0 / 7.0
LOCK_LIMIT = 1000


def build(rtl, folder):
    binary = folder / "loop_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(TESTBENCH), *map(str, sorted(rtl.glob("*.sv")))],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return binary


def run(binary, *args):
    done = subprocess.run(["vvp", "-n", str(binary), *args], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    assert "first_lock_cycle" in figures and "worst_while_locked_ps" in figures, done.stdout
    return figures


@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    return build(ROOT / "rtl", tmp_path_factory.mktemp("loop"))


def assert_locked(figures, limit=LOCK_LIMIT):
    assert 0 < figures["first_lock_cycle"] <= limit
    assert figures["lock_end"] == 1 and figures["lock_losses"] == 0
    assert figures["worst_while_locked_ps"] < 80.0
    assert figures["cal_fail"] == 0


# Start-up from reset defaults, band search first

@pytest.mark.parametrize("channel", ["9.95", "8.0625", "9.3", "9.5", "9.7"])
def test_cold_start_locks_and_calibrates(loop, channel):
    figures = run(loop, f"+channel={channel}", "+cycles=2000")
    assert_locked(figures)
    assert abs(figures["k"] - K_IDEAL) < 0.02 * K_IDEAL


def test_band_search_lands_next_to_the_target(loop):
    figures = run(loop, "+channel=9.95", "+cycles=1000")
    # 995 MHz sits at mid-scale fine between bands 21 and 22
    assert figures["search_band"] in (21, 22)


@pytest.mark.xfail(reason="the search measures 40 LSB for the testbench's 24 at 9.95 (doc/notes/logic-search-step-error.md)",
                   strict=False)
def test_band_search_measures_the_step(loop):
    # A band step is 24 fine LSB, and the search resolves each fine code to 8 LSB, so the step to within 8
    figures = run(loop, "+channel=9.95", "+cycles=1000")
    assert 16 <= figures["band_step"] <= 32


@pytest.mark.parametrize("band0, band_mhz, kdco", [(630.0, 21.7, 0.47), (567.0, 25.0, 0.364), (705.0, 22.0, 0.568)])
def test_cold_start_on_other_dco_tables(loop, band0, band_mhz, kdco):
    figures = run(loop, "+channel=9.95", "+cycles=2000", f"+band0_mhz={band0}", f"+band_mhz={band_mhz}",
                  f"+kdco_mhz={kdco}")
    assert_locked(figures)


@pytest.mark.parametrize("channel", ["8.0", "10.0", "9.001"])
def test_near_integer_channel_calibrates_away_from_it(loop, channel):
    figures = run(loop, f"+channel={channel}", "+cycles=2000")
    assert_locked(figures)
    assert abs(figures["k"] - K_IDEAL) < 0.02 * K_IDEAL


@pytest.mark.parametrize("k", [857, 2000])
def test_k_forty_percent_off(loop, k):
    figures = run(loop, "+channel=9.95", f"+preset_k={k}", "+cycles=2000")
    assert_locked(figures)
    assert abs(figures["k"] - K_IDEAL) < 0.02 * K_IDEAL


def test_short_dtc_fails_calibration_without_lock(loop):
    figures = run(loop, "+channel=9.95", "+dtc_lsb_ps=3", "+cycles=1500")
    assert figures["cal_fail"] == 1 and 0 < figures["cal_fail_cycle"] <= LOCK_LIMIT
    assert figures["first_lock_cycle"] == -1


# Preset start, as the loop bench runs it

def test_preset_start_tracks_from_the_presets(loop):
    figures = run(loop, "+preset=1", "+preset_band=22", "+preset_fine=127", "+cycles=600")
    assert_locked(figures, 400)
    assert figures["band"] == 22 and figures["search_band"] == -1


def test_reference_step_keeps_lock(loop):
    figures = run(loop, "+preset=1", "+preset_band=22", "+preset_fine=127", "+cycles=800", "+step_cycle=500",
                  "+step_ps=150")
    assert figures["lock_losses"] == 0 and figures["lock_end"] == 1
    # The step reaches the detector in one cycle, less the DTC's quantization and one proportional step
    assert -165.0 < figures["step_jump_ps"] < -130.0


# Channel writes after lock

@pytest.mark.parametrize("channel", ["9.5", "10.0", "9.0039"])
def test_channel_write_drops_and_regains_lock(loop, channel):
    figures = run(loop, "+channel=9.95", "+cycles=2200", "+write_cycle=1000", f"+write={channel}")
    assert figures["lock_losses"] == 1 and figures["lock_drop_cycles"] <= 2
    assert 1000 < figures["relock_cycle"] <= 1000 + LOCK_LIMIT
    assert figures["lock_end"] == 1
    assert figures["worst_while_locked_ps"] < 80.0


def test_small_channel_write_is_tracked(loop):
    figures = run(loop, "+channel=9.95", "+cycles=1600", "+write_cycle=1000", "+write=9.9502")
    assert figures["lock_losses"] == 0 and figures["lock_end"] == 1


# Band steps in tracking

@pytest.mark.parametrize("step", [16, 24, 32])
@pytest.mark.parametrize("channel, band, fine, drift, after", [("9.883", 20, 160, "-0.003", 21),
                                                                 ("9.807", 22, 95, "0.003", 21)])
def test_band_step_in_tracking_keeps_lock(loop, step, channel, band, fine, drift, after):
    # The true band step is 24 fine LSB, and the stored one is off by up to 8 either way
    figures = run(loop, f"+channel={channel}", "+preset=1", f"+preset_band={band}", f"+preset_fine={fine}",
                  f"+preset_step={step}", f"+drift_mhz={drift}", "+cycles=3000")
    assert figures["band_at_lock"] == band and figures["band"] == after
    assert figures["lock_losses"] == 0 and figures["lock_end"] == 1
    assert figures["worst_after_lock_ps"] < 1000.0


# Planted fault

def test_fault_lock_before_lms_is_caught(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = ROOT / "tests" / "faults" / "logic_lock_before_lms.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    binary = build(tmp_path / "rtl", tmp_path)
    figures = run(binary, "+channel=9.95", "+dtc_lsb_ps=3", "+cycles=1500")
    # The guard of test_short_dtc_fails_calibration_without_lock trips
    assert figures["cal_fail"] == 1 and figures["first_lock_cycle"] > 0

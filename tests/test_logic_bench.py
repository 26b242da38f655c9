"""Logic bench: its case files, pass rules and reset-test call, and one case on the real logic."""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bench import logic, model
from bench.model import ModelError

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def binary():
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True)
    return model.MODEL


@pytest.fixture(scope="module")
def corner():
    return model.read_corner(logic.CORNER)


def good(**changes):
    figures = {"lock_time_us": 5.0, "lock_at_end": 1, "locked_cycles": 500, "first_lock_cycle": 300, "lock_losses": 0,
               "cal_fail": 0, "gain_error_at_lock_pct": 1.5, "lms_gain_error_pct": -1.5, "dtc_code_span": 1,
               "write_lock_drop": 1, "write_lock_us": 6.0, "band_changes_after_lock": 1,
               "worst_error_after_lock_ps": 600.0, "register_flag": 1, "output_ratio": 10.004, "reacquisitions": 0,
               "step_at": 1500, "step_lock_drop": 1, "step_lock_us": 6.0, "returncode": 0}
    figures.update(changes)
    return figures


# Pass rules, with values between half and the whole of each limit on both sides

@pytest.mark.parametrize("rule", [logic.locks_in_time, logic.rule_k_preset, logic.rule_integer_drift,
                                  logic.rule_channel_down, logic.rule_write, logic.rule_start_near_integer,
                                  logic.rule_band_step, logic.rule_clamp, logic.rule_dco_step, logic.rule_write_start,
                                  logic.rule_preset_release])
def test_rules_pass_a_good_run(rule):
    assert rule(good()) == []


@pytest.mark.parametrize("rule, name, value", [
    (logic.locks_in_time, "lock_time_us", 10.5),
    (logic.locks_in_time, "lock_time_us", -1),
    (logic.locks_in_time, "locked_cycles", 99),
    (logic.locks_in_time, "lock_at_end", 0),
    (logic.rule_k_preset, "gain_error_at_lock_pct", 2.5),
    (logic.rule_k_preset, "gain_error_at_lock_pct", -2.5),
    (logic.rule_k_preset, "lms_gain_error_pct", 2.5),
    (logic.rule_k_preset, "lms_gain_error_pct", float("nan")),
    (logic.rule_k_preset, "reacquisitions", 1),
    (logic.rule_preset_release, "reacquisitions", 1),
    (logic.rule_preset_release, "lock_time_us", 10.5),
    (logic.rule_dco_step, "first_lock_cycle", 1600),
    (logic.rule_dco_step, "step_lock_drop", 0),
    (logic.rule_dco_step, "step_lock_us", 10.5),
    (logic.rule_dco_step, "step_lock_us", float("nan")),
    (logic.rule_write_start, "write_lock_us", 10.5),
    (logic.rule_write_start, "locked_cycles", 99),
    (logic.rule_integer_drift, "dtc_code_span", 2),
    (logic.rule_integer_drift, "cal_fail", 1),
    (logic.rule_channel_down, "write_lock_drop", 0),
    (logic.rule_channel_down, "write_lock_us", 10.5),
    (logic.rule_write, "write_lock_us", -1),
    (logic.rule_band_step, "band_changes_after_lock", 0),
    (logic.rule_band_step, "worst_error_after_lock_ps", 1000.0),
    (logic.rule_drift, "lock_losses", 1),
    (logic.rule_clamp, "register_flag", -1),
    (logic.rule_clamp, "output_ratio", 12.0),
    (logic.rule_clamp, "output_ratio", 9.985),
])
def test_rules_catch_a_miss(rule, name, value):
    reasons = rule(good(**{name: value}))
    assert len(reasons) == 1 and reasons[0].startswith(name)


def test_short_dtc_rule():
    assert logic.rule_short_dtc(good(cal_fail=1, first_lock_cycle=-1)) == []
    assert len(logic.rule_short_dtc(good(cal_fail=1, first_lock_cycle=2000))) == 1
    assert len(logic.rule_short_dtc(good(cal_fail=0, first_lock_cycle=-1))) == 1


def test_missing_figure_is_a_miss():
    figures = good()
    del figures["locked_cycles"]
    assert logic.locks_in_time(figures) == ["locked_cycles = nan, expected at least 100"]


# Case files

def test_every_case_has_its_file():
    for name, _ in logic.CASES:
        assert (model.CASES / f"logic_{name}.txt").exists(), name


def test_fill_puts_in_presets(corner):
    bands, delays = corner
    pairs = logic.read_case(model.CASES / "logic_k_high.txt")
    text = logic.fill(pairs, bands, delays)
    keys = dict(line.split(" ", 1) for line in text.splitlines())
    assert "k_error" not in keys and "auto" not in text
    assert int(keys["preset_k"]) == round(1.4 * model.k_in_use(delays, 9.95))
    band, fine = model.preset_for(bands, 9.95)
    assert (int(keys["preset_band"]), int(keys["preset_fine"])) == (band, fine)


def test_fill_moves_the_preset_band_and_sets_seed_and_changes(corner):
    bands, delays = corner
    pairs = [("channel", "9.95"), ("preset_band", "auto"), ("band_offset", "-2"), ("write_cycle", "5")]
    keys = dict(line.split(" ", 1) for line in logic.fill(pairs, bands, delays, seed=7,
                                                             changes={"write_cycle": 40, "cycles": 9}).splitlines())
    assert int(keys["preset_band"]) == model.preset_for(bands, 9.95)[0] - 2
    assert (keys["seed"], keys["write_cycle"], keys["cycles"]) == ("7", "40", "9")
    with pytest.raises(ModelError, match="band_offset"):
        logic.fill([("channel", "9.95"), ("preset_band", "auto"), ("band_offset", "40")], bands, delays)


def test_case_runs_cover_seeds_and_write_instants(corner):
    bands, delays = corner
    seeded = logic.case_runs("k_high", logic.read_case(model.CASES / "logic_k_high.txt"), bands, delays)
    assert [name for name, _ in seeded] == [f"k_high_seed{seed}" for seed in range(1, 9)]
    assert [text.splitlines()[-1] for _, text in seeded] == [f"seed {seed}" for seed in range(1, 9)]
    writes = logic.case_runs("write_down_start", logic.read_case(model.CASES / "logic_write_down_start.txt"), bands, delays)
    cycles = [int(dict(line.split(" ", 1) for line in text.splitlines())["write_cycle"]) for _, text in writes]
    assert min(cycles) == 40 and max(cycles) == 340 and len(cycles) >= 6


def test_case_runs_cover_channels_and_seeds(corner):
    bands, delays = corner
    pairs = [("channel", "auto"), ("channels", "8.25 9.5"), ("seeds", "2"), ("preset_band", "auto"),
             ("preset_release", "1")]
    runs = logic.case_runs("release", pairs, bands, delays)
    assert [name for name, _ in runs] == ["release_8p25_seed1", "release_8p25_seed2", "release_9p5_seed1",
                                          "release_9p5_seed2"]
    keys = dict(line.split(" ", 1) for line in runs[3][1].splitlines())
    assert (float(keys["channel"]), keys["seed"], keys["preset_release"]) == (9.5, "2", "1")
    assert int(keys["preset_band"]) == model.preset_for(bands, 9.5)[0] and "channels" not in keys
    with pytest.raises(ModelError, match="not numbers"):
        logic.case_runs("release", [("channel", "auto"), ("channels", "8.2x")], bands, delays)


def write_lock_file(path, flags):
    path.write_text("cycle,edge_error_ps,early,dtc_code,modulus,band,fine,lock\n" +
                    "".join(f"{cycle},0.0,0,0,0,0,0,{flag}\n" for cycle, flag in enumerate(flags)))
    return path


def test_lock_after_a_step(tmp_path):
    # Locked before cycle 10, dropped at 14, locked again at 23 and held: 13 cycles after the step
    flags = [0] * 5 + [1] * 9 + [0] * 9 + [1] * 7
    assert logic.lock_after(write_lock_file(tmp_path / "a.csv", flags), 10) == (1, pytest.approx(0.13))
    # Never dropped, so the relock time is zero; dropped and never back, so it is nan
    dropped, relock = logic.lock_after(write_lock_file(tmp_path / "b.csv", [0] * 5 + [1] * 25), 10)
    assert (dropped, relock) == (0, 0.0)
    dropped, relock = logic.lock_after(write_lock_file(tmp_path / "c.csv", [1] * 15 + [0] * 15), 10)
    assert dropped == 1 and math.isnan(relock)


def test_lock_after_refuses_a_short_or_garbled_file(tmp_path):
    with pytest.raises(ModelError, match="ends before"):
        logic.lock_after(write_lock_file(tmp_path / "a.csv", [1] * 5), 10)
    (tmp_path / "b.csv").write_text("cycle,edge_error_ps\n1,2.0\n")
    with pytest.raises(ModelError, match="can't read"):
        logic.lock_after(tmp_path / "b.csv", 0)
    with pytest.raises(ModelError, match="can't read"):
        logic.lock_after(tmp_path / "absent.csv", 0)


def test_fill_refuses_an_unknown_auto(corner):
    with pytest.raises(ModelError, match="can't be auto"):
        logic.fill([("channel", "9.5"), ("cycles", "auto")], *corner)


def test_garbled_case_fails(tmp_path):
    path = tmp_path / "case.txt"
    path.write_text("channel 9.5\ncycles\n")
    with pytest.raises(ModelError, match="expected a key"):
        logic.read_case(path)
    with pytest.raises(ModelError, match="can't read"):
        logic.read_case(tmp_path / "absent.txt")


def test_band_sweep_crosses_one_band(corner):
    bands, delays = corner
    runs = logic.case_runs("band_sweep", logic.read_case(model.CASES / "logic_band_sweep.txt"), bands, delays)
    channels = [float(dict(line.split(" ", 1) for line in text.splitlines())["channel"]) for _, text in runs]
    step, middle = logic.band_step_mhz(bands, 950.0)
    assert len(channels) == 21
    assert channels[0] * 100 == pytest.approx(middle, abs=1e-4)
    assert channels[-1] * 100 == pytest.approx(middle + step, abs=1e-4)
    assert np.diff(channels) * 100 == pytest.approx(0.05 * step, abs=1e-4)


def test_band_step_of_a_known_table():
    bands = {band: (0.0, 700.0 + 10.0 * band, 0.0) for band in range(32)}
    assert logic.band_step_mhz(bands, 955.0) == pytest.approx((10.0, 950.0))
    with pytest.raises(ModelError):
        logic.band_step_mhz(bands, 1100.0)


# Reset test

def test_missing_reset_test_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "RESET_TEST", ROOT / "bench" / "absent_reset.py")
    with pytest.raises(ModelError, match="missing"):
        logic.reset_test(tmp_path)


def test_missing_corner_fails_the_bench(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic, "CORNER", tmp_path / "absent.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["logic"]) == 1
    assert "failures" not in capsys.readouterr().out


# One case on the real logic

def test_short_dtc_case_raises_cal_fail(binary, corner, tmp_path):
    reasons, figures = logic.run_case("short_dtc", logic.rule_short_dtc, logic.CORNER, *corner, tmp_path, binary)
    assert reasons == []
    assert figures["cal_fail"] == 1


# Sweep outside CI

def test_sweep_runs_cover_the_groups(corner):
    runs = logic.sweep_runs(*corner, seeds=2)
    groups = {group for group, _, _ in runs}
    assert groups == {"cold", "k_preset", "preset_band", "dco_step", "write", "lead", "release"}
    released = [keys for group, _, keys in runs if group == "release"]
    assert len(released) == 41 * 2 and all(keys["preset_release"] == 1 for keys in released)
    assert {keys["channel"] for keys in released} == {round(8.0 + 0.05 * step, 2) for step in range(41)}
    writes = [keys["write_cycle"] for group, _, keys in runs if group == "write"]
    assert 40 <= min(writes) and max(writes) <= 340
    assert len({name for _, name, _ in runs}) == len(runs)


def test_sweep_verdict_of_each_group():
    assert logic.sweep_verdict("cold", good()) == []
    assert logic.sweep_verdict("cold", good(returncode=1))[0].startswith("the model stopped")
    assert logic.sweep_verdict("cold", good(lock_time_us=10.2, returncode=0))[0].startswith("lock_time_us")
    assert logic.sweep_verdict("preset_band", good(lock_time_us=10.2, returncode=0)) == []
    assert logic.sweep_verdict("k_preset", good(reacquisitions=2, returncode=0))[0].startswith("reacquisitions")
    assert logic.sweep_verdict("write", good(write_lock_us=11.0, returncode=0))[0].startswith("write_lock_us")
    assert logic.sweep_verdict("dco_step", good(step_lock_drop=0, returncode=0))[0].startswith("step_lock_drop")
    assert logic.sweep_verdict("release", good(reacquisitions=1, returncode=0))[0].startswith("reacquisitions")
    assert logic.sweep_verdict("release", good(lock_time_us=10.2, returncode=0))[0].startswith("lock_time_us")


def test_sweep_fails_on_a_missing_corner_file(tmp_path, capsys):
    assert logic.main(["logic", "sweep", str(model.MODEL), str(tmp_path / "corner.txt")]) == 1
    assert "sweep failed" in capsys.readouterr().err


def test_lock_point_corner_moves_the_offset():
    text = "band 0 1 2 3\nbbpd_offset_ps -1.83\ndivider_latency_ps 200\n"
    assert logic.lock_point_corner(text).splitlines()[1] == "bbpd_offset_ps -18"
    with pytest.raises(ModelError, match="0 bbpd_offset_ps"):
        logic.lock_point_corner("band 0 1 2 3\n")


def write_sign_file(path, rows):
    path.write_text("cycle,edge_error_ps,early,dtc_code,modulus,band,fine,lock\n" +
                    "".join(f"{cycle},0.0,{early},{code},0,0,0,1\n" for cycle, (early, code) in enumerate(rows)))
    return path


def test_right_way_share_of_a_known_run(tmp_path):
    # gain 100: codes under 50 mean r above 1/2; 150 updates raise k (early with r high, or late with r low), 50 lower it
    rows = [(1, 20)] * 100 + [(0, 80)] * 50 + [(1, 80)] * 30 + [(0, 20)] * 20
    path = write_sign_file(tmp_path / "a.csv", rows)
    assert logic.right_way_share(path, 100.0, -2.0, start=0) == pytest.approx(0.75)
    assert logic.right_way_share(path, 100.0, 2.0, start=0) == pytest.approx(0.25)
    # codes at either end carry no residue and are left out
    path = write_sign_file(tmp_path / "b.csv", rows + [(0, 0)] * 40 + [(0, 255)] * 40)
    assert logic.right_way_share(path, 100.0, -2.0, start=0) == pytest.approx(0.75)
    # codes 20 and 80 are both more than 1/4 from r = 1/2; codes 40 and 60 are not
    near = [(1, 40)] * 30 + [(1, 60)] * 70
    path = write_sign_file(tmp_path / "c.csv", rows + near)
    assert logic.right_way_share(path, 100.0, -2.0, start=0, part="far") == pytest.approx(0.75)
    assert logic.right_way_share(path, 100.0, -2.0, start=0, part="near") == pytest.approx(0.3)
    with pytest.raises(ModelError, match="unknown part"):
        logic.right_way_share(path, 100.0, -2.0, start=0, part="middle")


def test_right_way_share_refuses_a_short_or_garbled_file(tmp_path):
    with pytest.raises(ModelError, match="usable cycles"):
        logic.right_way_share(write_sign_file(tmp_path / "a.csv", [(1, 20)] * 50), 100.0, 1.0, start=0)
    (tmp_path / "b.csv").write_text("cycle,early\n1,0\n")
    with pytest.raises(ModelError, match="can't read"):
        logic.right_way_share(tmp_path / "b.csv", 100.0, 1.0)


def test_other_corners_fail_on_a_missing_corner_file(tmp_path, capsys):
    assert logic.main(["logic", "corners", str(tmp_path / "corner.txt")]) == 1
    assert "corner cases failed" in capsys.readouterr().err


def test_other_corner_cases_have_their_files():
    for name in logic.CORNER_CASES:
        assert name in dict(logic.CASES) and (model.CASES / f"logic_{name}.txt").exists()

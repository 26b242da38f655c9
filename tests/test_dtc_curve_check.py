"""Known answers for the DTC curve check: limit, configuration, corner file and its verdict."""

import numpy as np
import pytest

from bench import dtc_curve_check as check
from bench.measure import MeasureError

LINE = np.arange(256)
CURVE = 2000.0 - 7.0 * LINE


def test_spur_limit_is_the_specifications():
    assert check.spur_limit() == -30


def test_spur_limit_from_a_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "jitter"\nfigure = "blocks.jitter_rms_ps"\nmax = 20\n\n'
                    '[[spec]]\nname = "spur"\nfigure = "blocks.spur_worst_dbc"\nmax = -42\n')
    assert check.spur_limit(path) == -42


def test_spur_limit_missing_or_garbled_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "jitter"\nfigure = "blocks.jitter_rms_ps"\nmax = 20\n')
    with pytest.raises(MeasureError, match="no upper limit"):
        check.spur_limit(path)
    path.write_text("[[spec]\nname = \n")
    with pytest.raises(MeasureError):
        check.spur_limit(path)
    with pytest.raises(MeasureError):
        check.spur_limit(tmp_path / "none.toml")


def test_corner_with_curve_replaces_every_dtc_line():
    old = ["reference_period_ps 10000", "band 0 700 750 800"] + [f"dtc {code} 1.000" for code in range(256)]
    text = check.corner_with_curve("\n".join(old) + "\n", CURVE)
    lines = text.splitlines()
    assert lines[:2] == old[:2]
    assert lines[2] == "dtc 0 2000.000"
    assert lines[-1] == "dtc 255 215.000"
    assert len([line for line in lines if line.startswith("dtc ")]) == 256


def test_corner_with_curve_refuses_short_input():
    old = "\n".join(f"dtc {code} 1.000" for code in range(256))
    with pytest.raises(MeasureError):
        check.corner_with_curve(old, CURVE[:255])
    with pytest.raises(MeasureError):
        check.corner_with_curve(old.rsplit("\n", 1)[0], CURVE)


def test_bench_cpu_needs_the_figure():
    assert check.bench_cpu("dtc_range_ps = 1500\ndtc_cpu_s = 480.5\n") == 480.5
    with pytest.raises(MeasureError):
        check.bench_cpu("dtc_range_ps = 1500\nbench failed: no out edge\n")


@pytest.mark.parametrize("spurs, verdict", [([-35.0, -28.0, -40.0], 1), ([-28.0, -35.0], 1),
                                            ([-40.0, -31.0], 0), ([-31.0, -40.0], 0)])
def test_verdict_takes_the_worst_spur(monkeypatch, tmp_path, capsys, spurs, verdict):
    monkeypatch.setattr(check, "run_dtc_bench", lambda work: (CURVE, 400.0))
    monkeypatch.setattr(check.model, "spur_figures", lambda corner, bands, delays, folder: spurs)
    assert check.main(tmp_path) == verdict
    out = capsys.readouterr().out
    assert f"spur_worst_dbc = {max(spurs):g}" in out
    assert (check.FAILED in out) == (verdict == 1)
    assert "dtc 255 215.000" in (tmp_path / "corner.txt").read_text()


def test_a_bench_that_fails_is_no_verdict(monkeypatch, tmp_path, capsys):
    def broken(work):
        raise MeasureError("the DTC bench failed")

    monkeypatch.setattr(check, "run_dtc_bench", broken)
    assert check.main(tmp_path) == 2
    captured = capsys.readouterr()
    assert check.FAILED not in captured.out + captured.err
    assert "could not run" in captured.err


def test_a_model_that_stops_is_no_verdict(monkeypatch, tmp_path, capsys):
    def stopped(corner, bands, delays, folder):
        raise check.model.ModelError("spur_8p00391: the model stopped with 1")

    monkeypatch.setattr(check, "run_dtc_bench", lambda work: (CURVE, 400.0))
    monkeypatch.setattr(check.model, "spur_figures", stopped)
    assert check.main(tmp_path) == 2
    captured = capsys.readouterr()
    assert check.FAILED not in captured.out + captured.err


def test_a_model_stopped_by_its_assertions_fails_the_row(monkeypatch, tmp_path, capsys):
    def stopped(corner, bands, delays, folder):
        raise check.model.ModelStopped("spur_8p015625_seed3: the model stopped with 1")

    monkeypatch.setattr(check, "run_dtc_bench", lambda work: (CURVE, 400.0))
    monkeypatch.setattr(check.model, "spur_figures", stopped)
    assert check.main(tmp_path) == 1
    out = capsys.readouterr().out
    assert out.startswith(check.FAILED) and "spur_8p015625_seed3" in out

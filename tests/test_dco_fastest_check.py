"""Known answers for the DCO fastest-band check: limit, frequency, printed figures and verdict."""

import numpy as np
import pytest

from bench import dco_fastest_check as check
from bench.measure import MeasureError

STEP = 5e-12


def square(frequency, stop=check.STOP, start=0.0, high=1.8, duty=0.5):
    """A sampled clock of the given frequency that starts toggling at start."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    phase = (time - start) * frequency % 1.0
    return time, np.where((time >= start) & (phase < duty), high, 0.0)


def test_fmax_limit_is_the_specifications():
    assert check.fmax_limit() == 1000


def test_fmax_limit_from_a_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "dco_fmin"\nfigure = "blocks.dco_fmin_mhz"\nmax = 800\n\n'
                    '[[spec]]\nname = "dco_fmax"\nfigure = "blocks.dco_fmax_mhz"\nmin = 1100\n')
    assert check.fmax_limit(path) == 1100


def test_fmax_limit_missing_or_garbled_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "dco_fmax"\nfigure = "blocks.dco_fmax_mhz"\nmax = 2000\n')
    with pytest.raises(MeasureError, match="no lower limit"):
        check.fmax_limit(path)
    path.write_text("[[spec]\nfigure = \n")
    with pytest.raises(MeasureError):
        check.fmax_limit(path)
    with pytest.raises(MeasureError):
        check.fmax_limit(tmp_path / "none.toml")


@pytest.mark.parametrize("frequency", [0.8e9, 1.25e9, 1.5e9])
def test_fastest_frequency_counts_rising_edges(frequency):
    time, out = square(frequency)
    assert check.fastest_frequency(time, out, 0.9) == pytest.approx(frequency, rel=1e-3)


def test_fastest_frequency_ignores_a_slow_start():
    time, slow = square(0.5e9)
    _, fast = square(1.2e9)
    out = np.where(time < check.STOP - check.WINDOW, slow, fast)
    assert check.fastest_frequency(time, out, 0.9) == pytest.approx(1.2e9, rel=1e-3)


def test_a_stopped_ring_is_zero():
    time, out = square(1e9, start=2 * check.STOP)
    assert check.fastest_frequency(time, out, 0.9) == 0.0


def test_a_short_run_fails():
    time, out = square(1e9, stop=check.STOP / 2)
    with pytest.raises(MeasureError, match="stopped"):
        check.fastest_frequency(time, out, 0.9)


def test_too_coarse_a_step_fails():
    time, out = square(2e9)
    with pytest.raises(MeasureError, match="fewer than"):
        check.fastest_frequency(time, out, 0.9)


def test_figure_must_be_printed_once_as_a_number():
    assert check.figure("dco_fastest_mhz = 1113.5\ndco_fastest_cpu_s = 20\n", "dco_fastest_mhz") == 1113.5
    with pytest.raises(MeasureError, match="0 times"):
        check.figure("dco_fastest_cpu_s = 20\n", "dco_fastest_mhz")
    with pytest.raises(MeasureError, match="2 times"):
        check.figure("dco_fastest_mhz = 1\ndco_fastest_mhz = 2\n", "dco_fastest_mhz")
    with pytest.raises(MeasureError, match="not a number"):
        check.figure("dco_fastest_mhz = 1.1.3\n", "dco_fastest_mhz")


@pytest.mark.parametrize("found, verdict", [(889.0, 1), (999.9, 1), (1000.1, 0), (1113.0, 0), (float("nan"), 1)])
def test_verdict_against_the_limit(monkeypatch, tmp_path, capsys, found, verdict):
    monkeypatch.setattr(check, "run_bench", lambda work: (found, 20.0))
    assert check.main(tmp_path) == verdict
    out = capsys.readouterr().out
    assert (check.FAILED in out) == (verdict == 1)
    assert "dco_fastest_cpu_s = 20" in out


def test_a_bench_that_fails_is_no_verdict(monkeypatch, tmp_path, capsys):
    def broken(work):
        raise MeasureError("the fastest-band bench failed")

    monkeypatch.setattr(check, "run_bench", broken)
    assert check.main(tmp_path) == 2
    captured = capsys.readouterr()
    assert check.FAILED not in captured.out + captured.err
    assert "could not run" in captured.err


def test_the_bench_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert check.bench() == 1
    assert "bench failed" in capsys.readouterr().err

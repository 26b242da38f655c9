"""The DTC bench alone: it prints the DTC bench's figures and fails when a run can't be made."""

from bench import dtc, dtc_alone


def test_prints_figures(monkeypatch, capsys):
    monkeypatch.setattr(dtc_alone, "Session", lambda: object())
    monkeypatch.setattr(dtc, "measure", lambda session: {"dtc_range_ps": 1486.0, "dtc_step_max_ps": 7.22})
    assert dtc_alone.main() == 0
    assert capsys.readouterr().out.splitlines() == ["dtc_range_ps = 1486", "dtc_step_max_ps = 7.22"]


def test_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert dtc_alone.main() == 1
    assert "run the bench through signoff" in capsys.readouterr().err

import os
import stat

import pytest

from bench.session import BenchError, Session


@pytest.fixture
def session(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    # a stand-in for ngspice that spends some CPU, writes its output and exits with the code in EXIT_CODE
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\ni=0\nwhile [ $i -lt 200000 ]; do i=$((i+1)); done\necho done > out.txt\n"
                    "exit ${EXIT_CODE:-0}\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    progress = tmp_path / "progress.log"
    monkeypatch.setenv("LAITRO_PROGRESS", str(progress))
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    environ = {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
               "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
               "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    return Session(environ), progress


def test_run_records_its_own_cpu_and_progress(session):
    bench, progress = session
    folder = bench.simulate("probe", "dco_off", expect=["out.txt"])
    cpu = bench.cpu_of("probe")
    assert cpu > 0
    assert float((folder / "cpu.txt").read_text()) == pytest.approx(cpu, abs=0.1)
    lines = progress.read_text().splitlines()
    assert lines[0].startswith("* tt probe: started")
    assert lines[1].startswith("* tt probe: ended") and lines[1].endswith("s of CPU")


def test_failed_run_fails_and_unknown_cpu_fails(session, monkeypatch):
    bench, _ = session
    monkeypatch.setenv("EXIT_CODE", "3")
    with pytest.raises(BenchError, match="exited with 3"):
        bench.simulate("probe", "dco_off")
    with pytest.raises(BenchError, match="no CPU recorded for other"):
        bench.cpu_of("probe", "other")

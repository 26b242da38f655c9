import os
import stat

from concurrent.futures import ThreadPoolExecutor

import pytest

from bench.session import BenchError, Session, child_cpu_seconds, part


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


def test_parts_side_by_side_count_their_own_runs(session):
    bench, _ = session

    def runs(*names):
        before = child_cpu_seconds()
        for name in names:
            bench.simulate(name, "dco_off", expect=["out.txt"])
        return child_cpu_seconds() - before

    def outer():
        with ThreadPoolExecutor(2) as pool:
            inner = [pool.submit(part(runs, "b1")), pool.submit(part(runs, "c1", "c2"))]
            spent = [future.result() for future in inner]
        return child_cpu_seconds(), spent

    with ThreadPoolExecutor(2) as pool:
        alone = pool.submit(part(runs, "a1", "a2", "a3"))
        nested = pool.submit(part(outer))
        one, (total, (two, three)) = alone.result(), nested.result()
    assert one == pytest.approx(bench.cpu_of("a1", "a2", "a3"), abs=1e-6)
    assert two == pytest.approx(bench.cpu_of("b1"), abs=1e-6)
    assert three == pytest.approx(bench.cpu_of("c1", "c2"), abs=1e-6)
    assert total == pytest.approx(two + three, abs=1e-6)
    assert 0 < two < three


def test_dtc_pieces_must_be_a_count(tmp_path):
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_CORNER": "tt",
               "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    assert Session(environ).dtc_pieces == 1
    assert Session({**environ, "LAITRO_DTC_PIECES": "4"}).dtc_pieces == 4
    with pytest.raises(BenchError, match="not a count"):
        Session({**environ, "LAITRO_DTC_PIECES": "four"})

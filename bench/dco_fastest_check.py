"""DCO fastest-band check: the top band at full fine code alone, against the specification's highest frequency."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from bench import dco
from bench.measure import MeasureError, crossings, locked_limit, read_wrdata
from bench.session import ROOT, BenchError, Session, child_cpu_seconds

LIMITS = ROOT / "signoff" / "laitro.limits.toml"
FMAX_FIGURE = "blocks.dco_fmax_mhz"
WORK = ROOT / "build" / "dco_fastest_check"
WORKER = "dco_fastest"
BENCH = "dco_fastest"
# ss has the least margin on the highest frequency of the three corners
CORNER = "ss"
BAND = dco.BANDS - 1
FINE = dco.FINE_MAX
STOP = 20e-9
WINDOW = 10e-9
FAILED = "FAIL: the fastest DCO band"


def fmax_limit(path=LIMITS):
    """The specification's least highest frequency (MHz), from the locked limits."""
    return locked_limit(path, FMAX_FIGURE, "min")


def fastest_frequency(time, out, level, stop=STOP, window=WINDOW, step=dco.SWEEP_STEP):
    """Mean frequency over the last window before stop, refused if a period holds too few time steps.

    A ring that stops or never starts gives no edges in the window, and that is a frequency of zero, not an
    error, because it is the row's own failure.
    """
    if time[-1] < stop * 0.999:
        raise MeasureError(f"the run stopped at {time[-1]:.4g} s, before {stop:.4g} s")
    edges = crossings(time, out, level, "rise")
    inside = edges[edges >= stop - window]
    if len(inside) < 3:
        return 0.0
    dco.check_step(edges, step, stop - window)
    return (len(inside) - 1) / (inside[-1] - inside[0])


def bench():
    """The command bench that signoff runs: settled bias, then the fastest code for STOP."""
    begin = child_cpu_seconds()
    try:
        session = Session()
        bias = dco.settled_bias(session, "dco_fastest_bias")
        name = "dco_fastest"
        dco.link_stdcells(session, name)
        dco.write_inputs(session.run_folder(name), session.vdd, bias=bias, codes=dco.code_lines(BAND, FINE))
        folder = session.simulate(name, "dco_drift", params={"tstop": STOP, "tmax": dco.SWEEP_STEP},
                                  expect=["dco_drift.txt"])
        time, out = read_wrdata(folder / "dco_drift.txt", 1)
        found = fastest_frequency(time, out, session.vdd / 2)
    except (BenchError, MeasureError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    print(f"dco_fastest_mhz = {found / 1e6:.6g}")
    print(f"dco_fastest_code = {BAND * 256 + FINE}")
    print(f"dco_fastest_cpu_s = {child_cpu_seconds() - begin:.6g}")
    return 0


def configuration():
    """A private copy of signoff/laitro.toml with this check's bench added; returns its path."""
    made = subprocess.run(["make", "-s", "work-config", f"WORKER={WORKER}"], cwd=ROOT, capture_output=True, text=True)
    if made.returncode != 0:
        raise MeasureError(f"make work-config failed: {(made.stdout + made.stderr).strip()[-300:]}")
    config = ROOT / "build" / "work" / f"{WORKER}.toml"
    cells = ", ".join(f'"{cell}"' for cell in ("dco_stage", "dco_band_bit", "dco_dac_unit", "dco_output", "bias", "dtc"))
    with open(config, "a") as handle:
        handle.write(f'\n[[bench]]\nname = "{BENCH}"\ncommand = "/usr/bin/python3 -m bench.dco_fastest_check bench"\n'
                     f"cell = [{cells}]\nminutes = 20\n")
    return config


def figure(log, name):
    found = re.findall(rf"^{name} = (\S+)$", log, re.M)
    if len(found) != 1:
        raise MeasureError(f"the bench printed {name} {len(found)} times, once needed")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{name} = {found[0]} is not a number") from None


def run_bench(work, corner=CORNER):
    """The bench at one corner through signoff on the project's netlists; returns its frequency (MHz) and CPU (s)."""
    work.mkdir(parents=True, exist_ok=True)
    config = configuration()
    out = work / "sim"
    done = subprocess.run(["signoff", "sim", str(config), BENCH, "--corner", corner, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, env=os.environ)
    (work / "signoff.log").write_text(done.stdout + done.stderr)
    log_path = out / "spec" / BENCH / corner / "command.log"
    try:
        log = log_path.read_text()
    except OSError:
        raise MeasureError(f"signoff sim left no command.log (exit {done.returncode}); see {work / 'signoff.log'}") from None
    if "bench failed" in log:
        raise MeasureError(f"the fastest-band bench failed; see {log_path}")
    return figure(log, "dco_fastest_mhz"), figure(log, "dco_fastest_cpu_s")


def main(work=WORK):
    try:
        limit = fmax_limit()
        found, cpu = run_bench(work)
    except MeasureError as error:
        print(f"DCO fastest-band check could not run: {error}", file=sys.stderr)
        return 2
    print(f"dco_fastest_mhz = {found:.6g}")
    print(f"dco_fastest_cpu_s = {cpu:.6g}")
    if not np.isfinite(found) or found < limit:
        print(f"{FAILED} at {CORNER}, band {BAND} and fine code {FINE}, runs at {found:.4g} MHz, "
              f"under the specification's {limit:g} MHz")
        return 1
    print(f"The fastest DCO band at {CORNER} runs at {found:.4g} MHz, over {limit:g} MHz")
    return 0


if __name__ == "__main__":
    sys.exit(bench() if sys.argv[1:] == ["bench"] else main())

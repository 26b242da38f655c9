"""DTC curve check: the DTC bench alone at tt, then the model's worst spur with the curve it measured."""

import os
import re
import subprocess
import sys
from pathlib import Path

from bench import model
from bench.measure import MeasureError, locked_limit
from bench.session import ROOT

LIMITS = ROOT / "signoff" / "laitro.limits.toml"
CORNER = ROOT / "tests" / "cases" / "logic_corner_tt.txt"
WORK = ROOT / "build" / "dtc_curve_check"
WORKER = "dtc_curve"
SPUR_FIGURE = "blocks.spur_worst_dbc"
# the check runs on an otherwise idle machine after the spec check, so the sweep runs in pieces side by side
PIECES = 4
FAILED = "FAIL: the worst fractional spur"


def spur_limit(path=LIMITS):
    """The specification's highest worst spur (dBc), from the locked limits."""
    return locked_limit(path, SPUR_FIGURE, "max")


def corner_with_curve(text, delays):
    """A model corner file with its 256 DTC lines replaced by delays (ps) of codes 0 to 255."""
    lines = text.splitlines()
    old = [line for line in lines if line.split()[:1] == ["dtc"]]
    if len(old) != model.CODES or len(delays) != model.CODES:
        raise MeasureError(f"expected {model.CODES} DTC delays in the corner file and in the curve, "
                           f"found {len(old)} and {len(delays)}")
    kept = [line for line in lines if line.split()[:1] != ["dtc"]]
    return "\n".join(kept + [f"dtc {code} {delay:.3f}" for code, delay in enumerate(delays)]) + "\n"


def bench_cpu(log):
    found = re.search(r"^dtc_cpu_s = (\S+)$", log, re.M)
    if not found:
        raise MeasureError("the DTC bench printed no dtc_cpu_s, so it did not finish")
    return float(found.group(1))


def run_dtc_bench(work):
    """The DTC bench at tt through signoff on the project's netlist, its sweep in pieces; returns its curve (ps) and
    CPU (s)."""
    work.mkdir(parents=True, exist_ok=True)
    made = subprocess.run(["make", "-s", "work-config", f"WORKER={WORKER}"], cwd=ROOT, capture_output=True, text=True)
    if made.returncode != 0:
        raise MeasureError(f"make work-config failed: {(made.stdout + made.stderr).strip()[-300:]}")
    config = ROOT / "build" / "work" / f"{WORKER}.toml"
    out = work / "sim"
    environ = {**os.environ, "LAITRO_BLOCKS": "dtc", "LAITRO_DTC_PIECES": str(PIECES)}
    done = subprocess.run(["signoff", "sim", str(config), "blocks", "--corner", "tt", "--out", str(out)],
                          cwd=ROOT, env=environ, capture_output=True, text=True)
    (work / "signoff.log").write_text(done.stdout + done.stderr)
    run = out / "spec" / "blocks" / "tt"
    try:
        log = (run / "command.log").read_text()
    except OSError:
        raise MeasureError(f"signoff sim left no command.log (exit {done.returncode}); see {work / 'signoff.log'}") from None
    if "bench failed" in log:
        raise MeasureError(f"the DTC bench failed; see {run / 'command.log'}")
    return model.read_dtc_curve(run / "dtc" / "dtc_curve.csv"), bench_cpu(log)


def main(work=WORK):
    try:
        limit = spur_limit()
        delays, dtc_cpu = run_dtc_bench(work)
        corner = work / "corner.txt"
        corner.write_text(corner_with_curve(CORNER.read_text(), delays))
        spent = model.cpu_seconds()
        bands, delays = model.read_corner(corner)
        worst = max(model.spur_figures(corner, bands, delays, work / "model"))
        model_cpu = model.cpu_seconds() - spent
    except model.ModelStopped as error:
        # A loop that breaks the model's own assertions on this curve has no spur figure to meet the row with
        print(f"{FAILED} can't be met with the measured DTC curve, because the loop stopped the model on one of "
              f"its assertions ({error})")
        return 1
    except MeasureError as error:
        print(f"DTC curve check could not run: {error}", file=sys.stderr)
        return 2
    print(f"dtc_t0_ps = {delays[0]:.6g}")
    print(f"dtc_range_ps = {delays[0] - delays[-1]:.6g}")
    print(f"spur_worst_dbc = {worst:.6g}")
    print(f"dtc_cpu_s = {dtc_cpu:.6g}")
    print(f"model_cpu_s = {model_cpu:.6g}")
    print(f"check_cpu_s = {model.cpu_seconds():.6g}")
    if worst > limit:
        print(f"{FAILED} with the measured DTC curve is {worst:.3g} dBc, over the specification's {limit:g} dBc")
        return 1
    print(f"The worst fractional spur with the measured DTC curve is {worst:.3g} dBc, within {limit:g} dBc")
    return 0


if __name__ == "__main__":
    sys.exit(main())

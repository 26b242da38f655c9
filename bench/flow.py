"""Flow bench: the logic through the stock OpenROAD flow, and the routed block's figures."""

import math
import os
import re
import resource
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
MINUTES = 80
REPORT_KEYS = {
    "setup_slack_ns": float, "hold_slack_ns": float,
    "setup_slack_registers_ns": float, "setup_slack_inputs_ns": float, "setup_slack_outputs_ns": float,
    "setup_endpoints_failing": int, "hold_endpoints_failing": int,
    "slew_violations": int, "capacitance_violations": int, "fanout_violations": int,
    "antenna_violations": int, "width_um": float, "height_um": float, "cell_area_um2": float,
}
DRC_TOTAL = re.compile(r"Number of violations = (\d+)")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)


class FlowError(Exception):
    pass


def read_report(path, corner):
    """The figures of one corner's report, each key exactly once and the report ended."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error}") from None
    if not lines or lines[-1].strip() != "end":
        raise FlowError(f"{path} did not end")
    figures = {}
    for number, line in enumerate(lines[:-1], 1):
        tokens = line.split()
        if len(tokens) != 2:
            raise FlowError(f"{path}:{number}: expected a key and one value, got '{line}'")
        key, text = tokens
        if key == "corner":
            if text != corner:
                raise FlowError(f"{path} is the {text} corner's report, not the {corner} corner's")
            continue
        if key not in REPORT_KEYS or key in figures:
            raise FlowError(f"{path}:{number}: unexpected or repeated key {key}")
        try:
            value = REPORT_KEYS[key](text)
        except ValueError:
            raise FlowError(f"{path}:{number}: {key} is not a number: '{text}'") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{path}:{number}: {key} = {text}, so nothing was timed or measured")
        if REPORT_KEYS[key] is int and value < 0:
            raise FlowError(f"{path}:{number}: {key} can't be negative")
        figures[key] = value
    missing = sorted(set(REPORT_KEYS) - set(figures))
    if missing:
        raise FlowError(f"{path} lacks {', '.join(missing)}")
    if "corner" not in (line.split()[0] for line in lines[:-1] if line.split()):
        raise FlowError(f"{path} names no corner")
    return figures


def drc_violations(log, report):
    """Detailed-routing DRC violations: the router's last count, which its report must agree with."""
    try:
        totals = DRC_TOTAL.findall(Path(log).read_text(errors="replace"))
        entries = len(DRC_ENTRY.findall(Path(report).read_text(errors="replace")))
    except OSError as error:
        raise FlowError(f"can't read the detailed router's results: {error}") from None
    if not totals:
        raise FlowError(f"{log} gives no count of violations")
    if int(totals[-1]) != entries:
        raise FlowError(f"the router's last count is {totals[-1]} and {report} lists {entries}")
    return entries


def combine(reports, drc):
    """The bench's figures from both corners' reports: the worst of each, and the block's size."""
    figures = {"drc_violations": drc}
    for key in ("setup_slack_ns", "hold_slack_ns"):
        for corner, report in reports.items():
            figures[key.replace("_ns", f"_{corner}_ns")] = report[key]
        figures[key] = min(report[key] for report in reports.values())
    for key in ("setup_slack_registers_ns", "setup_slack_inputs_ns", "setup_slack_outputs_ns"):
        figures[key] = min(report[key] for report in reports.values())
    for key in ("slew_violations", "capacitance_violations", "fanout_violations", "antenna_violations"):
        figures[key] = max(report[key] for report in reports.values())
    figures["electrical_violations"] = sum(figures[key] for key in
                                           ("slew_violations", "capacitance_violations", "fanout_violations"))
    size = {(report["width_um"], report["height_um"], report["cell_area_um2"]) for report in reports.values()}
    if len(size) != 1:
        raise FlowError(f"the corners read different layouts: {sorted(size)}")
    width, height, cells = size.pop()
    figures.update(width_um=width, height_um=height, area_um2=width * height, cell_area_um2=cells,
                   utilisation_pct=100 * cells / (width * height))
    return figures


def folders(work):
    """The flow's log, report and result folders under WORK_HOME, for its one design and variant."""
    found = sorted((work / "logs").glob("*/*/*"))
    if len(found) != 1:
        raise FlowError(f"expected one design's logs under {work / 'logs'}, found {len(found)}")
    tail = found[0].relative_to(work / "logs")
    return work / "logs" / tail, work / "reports" / tail


def main(argv):
    work = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    start = time.monotonic()

    # The flow runs in a session of its own, so that a time-out stops make and every tool under it
    script = subprocess.Popen([str(SCRIPT), str(work)], cwd=ROOT, start_new_session=True)
    try:
        status = script.wait(timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        os.killpg(script.pid, signal.SIGKILL)
        script.wait()
        print(f"bench failed: the flow had not finished after {MINUTES} minutes", file=sys.stderr)
        return 1
    if status != 0:
        print(f"bench failed: {SCRIPT.relative_to(ROOT)} exited with {status}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        logs, reports = folders(work)
        drc = drc_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")
        figures = combine({corner: read_report(work / f"report_{corner}.txt", corner) for corner in CORNERS}, drc)
    except FlowError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    print(f"flow_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    print(f"flow_wall_s = {time.monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Flow bench: the corner reports, the router's DRC count and the figures taken from them."""

import pytest

from bench import flow
from bench.flow import FlowError

REPORT = """corner {corner}
setup_slack_ns {setup}
hold_slack_ns {hold}
setup_slack_registers_ns {registers}
setup_slack_inputs_ns 1.2500
setup_slack_outputs_ns {setup}
setup_endpoints_failing 0
hold_endpoints_failing 0
slew_violations {slew}
capacitance_violations {capacitance}
fanout_violations 0
antenna_violations {antenna}
width_um 300.15
height_um 298.4
cell_area_um2 45012.3
end
"""

ROUTER_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 412.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

VIOLATION = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.5, 20.1 ) - ( 10.7, 20.3 ) on Layer met1
"""


def write_report(tmp_path, corner="slow", setup="0.4210", hold="0.1500", registers="2.0000", slew=0, capacitance=0,
                 antenna=0):
    path = tmp_path / f"report_{corner}.txt"
    path.write_text(REPORT.format(corner=corner, setup=setup, hold=hold, registers=registers, slew=slew,
                                  capacitance=capacitance, antenna=antenna))
    return path


def reports(tmp_path, slow, fast):
    return {corner: flow.read_report(write_report(tmp_path, corner, **values), corner)
            for corner, values in (("slow", slow), ("fast", fast))}


def test_report_reads_known_figures(tmp_path):
    figures = flow.read_report(write_report(tmp_path, setup="-0.0375", hold="0.2125", slew=3), "slow")
    assert figures["setup_slack_ns"] == -0.0375
    assert figures["hold_slack_ns"] == 0.2125
    assert figures["slew_violations"] == 3
    assert figures["width_um"] == 300.15


@pytest.mark.parametrize("slow, fast", [("-0.3000", "0.5000"), ("0.5000", "-0.3000")])
def test_worst_setup_slack_of_either_corner(tmp_path, slow, fast):
    figures = flow.combine(reports(tmp_path, {"setup": slow}, {"setup": fast}), 0)
    assert figures["setup_slack_ns"] == -0.3
    assert figures["setup_slack_slow_ns"] == float(slow)
    assert figures["setup_slack_fast_ns"] == float(fast)
    assert figures["setup_slack_outputs_ns"] == -0.3


@pytest.mark.parametrize("slow, fast", [("-1.0500", "3.5000"), ("3.5000", "-1.0500")])
def test_worst_register_slack_of_either_corner(tmp_path, slow, fast):
    figures = flow.combine(reports(tmp_path, {"registers": slow}, {"registers": fast}), 0)
    assert figures["setup_slack_registers_ns"] == -1.05


@pytest.mark.parametrize("slow, fast", [("0.0800", "0.0200"), ("0.0200", "0.0800")])
def test_worst_hold_slack_of_either_corner(tmp_path, slow, fast):
    figures = flow.combine(reports(tmp_path, {"hold": slow}, {"hold": fast}), 0)
    assert figures["hold_slack_ns"] == 0.02


@pytest.mark.parametrize("slow, fast", [(4, 1), (1, 4)])
def test_worst_corner_of_each_electrical_count(tmp_path, slow, fast):
    figures = flow.combine(reports(tmp_path, {"slew": slow, "capacitance": fast, "antenna": fast},
                                   {"slew": fast, "capacitance": slow, "antenna": slow}), 2)
    assert figures["slew_violations"] == 4
    assert figures["capacitance_violations"] == 4
    assert figures["electrical_violations"] == 8
    assert figures["antenna_violations"] == 4
    assert figures["drc_violations"] == 2


def test_area_from_die(tmp_path):
    figures = flow.combine(reports(tmp_path, {}, {}), 0)
    assert figures["area_um2"] == pytest.approx(300.15 * 298.4)
    assert figures["utilisation_pct"] == pytest.approx(100 * 45012.3 / (300.15 * 298.4))


def test_corners_of_different_layouts_fail(tmp_path):
    both = reports(tmp_path, {}, {})
    both["fast"]["width_um"] = 310.0
    with pytest.raises(FlowError, match="different layouts"):
        flow.combine(both, 0)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="can't read"):
        flow.read_report(tmp_path / "report_slow.txt", "slow")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("end\n", ""), "did not end"),
    (lambda text: text.replace("hold_slack_ns 0.1500\n", ""), "lacks hold_slack_ns"),
    (lambda text: text.replace("setup_slack_ns 0.4210", "setup_slack_ns INF"), "nothing was timed"),
    (lambda text: text.replace("setup_slack_ns 0.4210", "setup_slack_ns nan"), "nothing was timed"),
    (lambda text: text.replace("setup_slack_ns 0.4210", "setup_slack_ns 0.42x"), "not a number"),
    (lambda text: text.replace("slew_violations 0", "slew_violations 1.5"), "not a number"),
    (lambda text: text.replace("slew_violations 0", "slew_violations -1"), "negative"),
    (lambda text: text.replace("setup_slack_ns 0.4210", "setup_slack_ns 0.4210 ns"), "one value"),
    (lambda text: text.replace("end\n", "setup_slack_ns 0.1\nend\n"), "unexpected or repeated"),
    (lambda text: text.replace("end\n", "max_slack_ns 0.1\nend\n"), "unexpected or repeated"),
    (lambda text: text.replace("corner slow\n", ""), "names no corner"),
    (lambda text: text.replace("corner slow", "corner fast"), "fast corner's report"),
])
def test_garbled_report_fails(tmp_path, change, message):
    path = write_report(tmp_path)
    path.write_text(change(path.read_text()))
    with pytest.raises(FlowError, match=message):
        flow.read_report(path, "slow")


def test_drc_takes_the_last_count(tmp_path):
    (tmp_path / "route.log").write_text(ROUTER_LOG.format(last=2))
    (tmp_path / "drc.rpt").write_text(VIOLATION * 2)
    assert flow.drc_violations(tmp_path / "route.log", tmp_path / "drc.rpt") == 2


def test_drc_clean(tmp_path):
    (tmp_path / "route.log").write_text(ROUTER_LOG.format(last=0))
    (tmp_path / "drc.rpt").write_text("")
    assert flow.drc_violations(tmp_path / "route.log", tmp_path / "drc.rpt") == 0


def test_drc_count_and_report_must_agree(tmp_path):
    (tmp_path / "route.log").write_text(ROUTER_LOG.format(last=0))
    (tmp_path / "drc.rpt").write_text(VIOLATION)
    with pytest.raises(FlowError, match="lists 1"):
        flow.drc_violations(tmp_path / "route.log", tmp_path / "drc.rpt")


def test_drc_without_count_fails(tmp_path):
    (tmp_path / "route.log").write_text("[INFO DRT-0198] Complete detail routing.\n")
    (tmp_path / "drc.rpt").write_text("")
    with pytest.raises(FlowError, match="no count"):
        flow.drc_violations(tmp_path / "route.log", tmp_path / "drc.rpt")


def test_drc_without_report_fails(tmp_path):
    (tmp_path / "route.log").write_text(ROUTER_LOG.format(last=0))
    with pytest.raises(FlowError, match="can't read"):
        flow.drc_violations(tmp_path / "route.log", tmp_path / "drc.rpt")

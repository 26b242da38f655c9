"""DTC-plus-BBPD phase sweep: the sign of every decision as dtc_out moves from 4.4 ns lead to 4.5 ns lag."""

from pathlib import Path

import numpy as np

from bench.buffers import link_stdcells
from bench.bias import SETTLED_NODES
from bench.detectors import decisions
from bench.measure import MeasureError, crossings, read_wrdata
from bench.session import child_cpu_seconds

PERIOD = 10e-9
EDGE = 100e-12
LOGIC_DELAY = PERIOD / 2
START_WIDTH = 3e-9
MAX_STEP = "50p"
# The settling run only sets the start values and a first aim, which the two passes correct.
SETTLE_STEP = "200p"

SETTLE_CYCLES = 60
WARM_CYCLES = 12

# start-source edge before each reference-source edge while settling, which puts the trip near zero at tt
SETTLE_START = -1.95e-9

# Run order of the target offsets (ps). The near-zero points come first and the signs alternate there, so
# early flips both ways. Starts stay at least 7 ns apart, so the ramp is back in reset before the next one.
# The largest lead stays 0.6 ns clear of the previous logic edge, since dtc_out is cleared there.
SWEEP_PS = [-50, 50, -10, 10, -2, 2, -200, 200, 500, 1000, 2000, 3000, 4000, 4500, 1500,
            -1500, -4400, -4000, -3000, -2000, -1000, -500]

# The fine pass places dtc_out around the loop's detector lock point (-30.2 ps at tt with the analog top's wire
# estimates), outward in turn, at the transistor runs' step, and its decisions give the detector's threshold as the
# loop drives it.
FINE_PS = [-25, -22, -28, -19, -31, -16, -34, -13, -37, -10, -40, -7, -43, -4]
FINE_STEP = "20p"
# At ss a rise at -30.6 ps read early and one at -31.2 ps late, so the decision is taken as turning within 2 ps
THRESHOLD_OVERLAP = 2e-12
# A decision within the threshold's distance from zero and this placement margin is not counted wrong whichever way
# it falls. Such points are counted apart as near_zero.
GUARD_MARGIN = 3e-12
GUARD = 15e-12


def start_source(starts, level, period=PERIOD, edge=EDGE, width=START_WIDTH):
    """A PWL source idling high that falls at each start time, given from reference-source edge k at (k + 1) periods.

    The start inverter turns each fall into the rising edge that starts the ramp.
    """
    points = [(0.0, level)]
    for index, start in enumerate(starts):
        fall = (index + 1) * period + start
        if fall <= points[-1][0]:
            raise MeasureError(f"start {index} at {fall:g} s overlaps the one before")
        points += [(fall, level), (fall + edge, 0.0), (fall + width, 0.0), (fall + width + edge, level)]
    text = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    return f"vstart start_src 0 pwl({text})\n"


def judge(offsets, picks, guard=GUARD):
    """Wrong decisions, points, near-zero points and span of a sweep; early (1) is right when d rose first.

    A decision whose offset lies within guard of zero is never counted wrong.
    """
    offsets, picks = np.asarray(offsets, float), np.asarray(picks)
    if offsets.size == 0 or offsets.shape != picks.shape or offsets.ndim != 1:
        raise MeasureError("need one decision for each offset")
    if not np.all(np.isfinite(offsets)) or not np.all(np.isin(picks, (0, 1))):
        raise MeasureError("an offset is not a number or a decision is not 0 or 1")
    near = np.abs(offsets) <= guard
    if not np.any(offsets[~near] < 0) or not np.any(offsets[~near] > 0):
        raise MeasureError("the sweep must cover leads and lags beyond the guard")
    wrong = (picks == 1) != (offsets < 0)
    return {
        "wrong": int(np.count_nonzero(wrong & ~near)),
        "points": int(offsets.size),
        "near_zero": int(np.count_nonzero(near)),
        "span": float(offsets.max() - offsets.min()),
    }


def fine_threshold(offsets, picks, overlap=THRESHOLD_OVERLAP):
    """Offset at which the decision turns, from a fine sweep: midway between the latest rise read as early and the
    earliest read as late. Near the threshold the decision can go either way, so these may overlap, by overlap at
    most."""
    offsets, picks = np.asarray(offsets, float), np.asarray(picks)
    if offsets.size == 0 or offsets.shape != picks.shape or not np.all(np.isfinite(offsets)):
        raise MeasureError("the fine sweep needs a measured offset for each decision")
    if not np.all(np.isin(picks, (0, 1))) or np.all(picks == 1) or np.all(picks == 0):
        raise MeasureError("the decision never turns over the fine sweep")
    latest_early, earliest_late = offsets[picks == 1].max(), offsets[picks == 0].min()
    if latest_early - earliest_late > overlap:
        raise MeasureError(f"a rise at {latest_early * 1e12:.1f} ps reads early while one at {earliest_late * 1e12:.1f} ps "
                           "reads late")
    return float((latest_early + earliest_late) / 2)


def guard_for(threshold, margin=GUARD_MARGIN):
    return abs(threshold) + margin


def with_missed_trips(offsets, targets):
    """Offsets with each point whose dtc_out never rose taken at its target, so that its decision is judged
    against the lead or lag that the point asked for."""
    offsets, targets = np.asarray(offsets, float), np.asarray(targets, float)
    if offsets.shape != targets.shape or not np.all(np.isfinite(targets)):
        raise MeasureError("need one target for each offset")
    return np.where(np.isnan(offsets), targets, offsets)


def placement_errors(time, ref, out, level, targets, first):
    """Measured minus target offset of dtc_out from ref for each target, from reference edge first.

    A missing or doubled dtc_out rise takes the error of its nearest neighbour, since the errors drift slowly.
    """
    edges = crossings(time, ref, level, "rise")[first:first + len(targets)]
    rises = crossings(time, out, level, "rise")
    if len(edges) != len(targets):
        raise MeasureError(f"expected {len(targets)} reference edges from edge {first}, found {len(edges)}")
    errors = np.full(len(targets), np.nan)
    for index, (edge, target) in enumerate(zip(edges, targets)):
        near = rises[np.abs(rises - edge) < LOGIC_DELAY]
        if len(near) == 1:
            errors[index] = near[0] - edge - target
    found = np.nonzero(np.isfinite(errors))[0]
    if found.size == 0:
        raise MeasureError(f"dtc_out never rose near the reference edges from edge {first}")
    nearest = found[np.argmin(np.abs(np.arange(len(targets))[:, None] - found[None, :]), axis=1)]
    return errors[nearest]


def waves(folder):
    return read_wrdata(folder / "phase_sweep.txt", 3 + len(SETTLED_NODES))


def run(session, name, starts, bias=None, max_step=MAX_STEP):
    link_stdcells(session, name)
    folder = Path(session.folder) / name
    (folder / "start_source.spice").write_text(start_source(starts, session.vdd))
    text = "* bias start values\n"
    if bias:
        text += ".ic " + " ".join(f"v({node})={volts:.5f}" for node, volts in bias.items()) + "\n"
    (folder / "bias_ic.spice").write_text(text)
    stop = len(starts) * PERIOD + LOGIC_DELAY + PERIOD / 10
    return session.simulate(name, "phase_sweep", params={"stop": stop, "max_step": max_step},
                            expect=["phase_sweep.txt"])


def measure(session):
    spent = child_cpu_seconds()
    level = session.vdd / 2

    # bias from a cold start with the DTC running
    time, ref, out, _early, *nodes = waves(run(session, "phase_sweep_settle", [SETTLE_START] * SETTLE_CYCLES,
                                               max_step=SETTLE_STEP))
    last = time >= time[-1] - PERIOD
    bias = {node: float(np.mean(volts[last])) for node, volts in zip(SETTLED_NODES, nodes)}
    settled = float(np.mean(placement_errors(time, ref, out, level, [0.0, 0.0], SETTLE_CYCLES - 2)))

    # The bias still drifts for a few hundred ns after the .ic, which moved the trip by 0.1 to 0.2 ns at tt. So the
    # first pass measures each point's error and the second pass, which sees the same drift, corrects it.
    targets = np.array(SWEEP_PS) * 1e-12
    warm = [SETTLE_START] * WARM_CYCLES
    starts = SETTLE_START + targets - settled
    time, ref, out, _early, *_nodes = waves(run(session, "phase_sweep_first", warm + list(starts), bias))
    errors = placement_errors(time, ref, out, level, targets, WARM_CYCLES)
    starts -= errors
    folder = run(session, "phase_sweep", warm + list(starts), bias)

    # the fine pass, aimed with the first pass's errors at the near-zero points
    fine_targets = np.array(FINE_PS) * 1e-12
    near_zero = np.abs(targets) <= 10e-12
    correction = float(np.mean(errors[near_zero]))
    fine_folder = run(session, "phase_sweep_fine", warm + list(SETTLE_START + fine_targets - settled - correction), bias,
                      max_step=FINE_STEP)
    time, ref, out, early, *_nodes = waves(fine_folder)
    after = time >= (WARM_CYCLES + 1) * PERIOD - LOGIC_DELAY
    fine_offsets, fine_picks = decisions(time[after], ref[after], out[after], early[after], level)
    if len(fine_offsets) != len(fine_targets):
        raise MeasureError(f"expected {len(fine_targets)} fine sweep edges, found {len(fine_offsets)}")
    threshold = fine_threshold(fine_offsets, fine_picks)
    guard = guard_for(threshold)
    np.savetxt(fine_folder / "phase_sweep_fine.csv",
               np.column_stack([fine_targets * 1e12, fine_offsets * 1e12, fine_picks]), delimiter=",",
               fmt=["%.0f", "%.2f", "%d"], header="target_ps,offset_ps,early", comments="")

    time, ref, out, early, *_nodes = waves(folder)
    after = time >= (WARM_CYCLES + 1) * PERIOD - LOGIC_DELAY
    missed = []
    offsets, picks = decisions(time[after], ref[after], out[after], early[after], level, missing=missed)
    if len(offsets) != len(targets):
        raise MeasureError(f"expected {len(targets)} sweep edges, found {len(offsets)}")
    offsets = with_missed_trips(offsets, targets)
    result = judge(offsets, picks, guard)

    right = (picks == 1) == (offsets < 0)
    near = np.abs(offsets) <= guard
    rows = np.column_stack([targets * 1e12, offsets * 1e12, picks, right, near])
    np.savetxt(folder / "phase_sweep.csv", rows, delimiter=",", fmt=["%.0f", "%.2f", "%d", "%d", "%d"],
               header="target_ps,offset_ps,early,right,near_zero", comments="")
    return {
        "phase_sweep_wrong_decisions": result["wrong"],
        "phase_sweep_points": result["points"],
        "phase_sweep_near_zero": result["near_zero"],
        "phase_sweep_missed_trips": len(missed),
        "phase_sweep_span_ps": result["span"] * 1e12,
        "phase_sweep_threshold_ps": threshold * 1e12,
        "phase_sweep_guard_ps": guard * 1e12,
        "phase_sweep_cpu_s": child_cpu_seconds() - spent,
    }

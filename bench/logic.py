"""Logic bench: the real logic closed around the loop model, on the committed tt corner file."""

import csv
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from bench import model
from bench.model import ModelError
from bench.session import ROOT, child_cpu_seconds

CORNER = model.LOGIC_CORNER
RESET_TEST = ROOT / "bench" / "logic_reset.py"
LOCK_LIMIT_US = 10.0
GAIN_LIMIT_PCT = 2.0
LOCKED_CYCLES = 100
SWEEP_SHARES = [round(0.05 * step, 2) for step in range(21)]
SWEEP_CHANNEL = 9.5
FINE_SHORT_OFFSET = 0.9
BENCH_KEYS = {"k_error", "band_offset", "seeds", "write_cycles", "step_at", "channels"}
REFERENCE_PERIOD_US = 0.01


def read_case(path):
    """(key, value) pairs of a case file in order, with # comments dropped."""
    pairs = []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"can't read {path}: {error}") from None
    for number, line in enumerate(text.splitlines(), 1):
        tokens = line.split("#")[0].split()
        if not tokens:
            continue
        if len(tokens) < 2:
            raise ModelError(f"{path}:{number}: expected a key and its value")
        pairs.append((tokens[0], " ".join(tokens[1:])))
    return pairs


def fill(pairs, bands, delays, channel=None, seed=model.SEED, changes=None):
    """The run text of a case, with the bench's own keys taken out, every auto value filled in and changes applied."""
    keys = dict(pair for pair in pairs if pair[0] in BENCH_KEYS)
    values = dict(pairs)
    nfrac = channel if channel is not None else float(values["channel"])
    band, fine = model.preset_for(bands, nfrac)
    band += int(keys.get("band_offset", 0))
    if not 0 <= band < model.BANDS:
        raise ModelError(f"band_offset takes the preset band to {band}")
    k = model.k_in_use(delays, nfrac) * (1 + float(keys.get("k_error", 0)))
    auto = {"channel": f"{nfrac:.8f}", "preset_band": band, "preset_fine": fine, "preset_k": int(round(k))}
    changes = dict(changes or {})
    lines = []
    for key, value in pairs:
        if key in BENCH_KEYS:
            continue
        if value == "auto":
            if key not in auto:
                raise ModelError(f"{key} can't be auto")
            value = auto[key]
        lines.append(f"{key} {changes.pop(key, value)}")
    lines += [f"{key} {value}" for key, value in changes.items()]
    lines.append(f"seed {seed}")
    return "\n".join(lines) + "\n"


def band_step_mhz(bands, frequency):
    middles = sorted(bands[band][1] for band in bands)
    above = [middle for middle in middles if middle > frequency]
    below = [middle for middle in middles if middle <= frequency]
    if not above or not below:
        raise ModelError(f"no band on both sides of {frequency:.1f} MHz")
    return above[0] - below[-1], below[-1]


def lock_after(path, cycle):
    """(dropped, relock_us) after a cycle, from a run's edge-error file: whether lock fell after it, and the
    time from it to the last rise of lock if lock is high at the end (nan otherwise)."""
    try:
        with open(path, newline="") as handle:
            rows = [(int(row["cycle"]), int(row["lock"])) for row in csv.DictReader(handle)]
    except (OSError, KeyError, ValueError, TypeError) as error:
        raise ModelError(f"can't read the lock flag from {path}: {error}") from None
    if not rows or rows[-1][0] <= cycle:
        raise ModelError(f"{path} ends before cycle {cycle}")
    dropped, rise = 0, None
    for (_, before), (number, now) in zip(rows, rows[1:]):
        if number <= cycle:
            continue
        dropped |= before and not now
        if now and not before:
            rise = number
    if not rows[-1][1]:
        return dropped, math.nan
    return dropped, max(0, (rise if rise is not None else cycle) - cycle) * REFERENCE_PERIOD_US


# Pass rules: each takes the figures of a run and gives the reasons it failed

def need(figures, name, test, text):
    value = figures.get(name, math.nan)
    return [] if (not math.isnan(value) and test(value)) else [f"{name} = {value:g}, expected {text}"]


def held(figures):
    """The lock flag high at the end, over a loop whose edges really are in the window."""
    return (need(figures, "lock_at_end", lambda v: v == 1, "1") +
            need(figures, "locked_cycles", lambda v: v >= LOCKED_CYCLES, f"at least {LOCKED_CYCLES}"))


def locks_in_time(figures):
    return need(figures, "lock_time_us", lambda v: 0 <= v <= LOCK_LIMIT_US, f"0 to {LOCK_LIMIT_US:g}") + held(figures)


def rule_preset_release(figures):
    """A preset start on its band locks in time without leaving tracking, as the register table promises."""
    return locks_in_time(figures) + need(figures, "reacquisitions", lambda v: v == 0, "0")


def rule_short_dtc(figures):
    return need(figures, "cal_fail", lambda v: v == 1, "1") + need(figures, "first_lock_cycle", lambda v: v < 0, "no lock")


def rule_reference_step(figures):
    return (need(figures, "first_lock_cycle", lambda v: 0 <= v < 1500, "lock before the step") +
            need(figures, "lock_losses", lambda v: v == 0, "0") + held(figures))


def rule_k_preset(figures):
    return (locks_in_time(figures) + need(figures, "reacquisitions", lambda v: v == 0, "0") +
            need(figures, "gain_error_at_lock_pct", lambda v: abs(v) <= GAIN_LIMIT_PCT, f"within {GAIN_LIMIT_PCT:g}% at the first lock") +
            need(figures, "lms_gain_error_pct", lambda v: abs(v) <= GAIN_LIMIT_PCT, f"within {GAIN_LIMIT_PCT:g}%"))


def rule_integer_drift(figures):
    return (need(figures, "cal_fail", lambda v: v == 0, "0") + need(figures, "dtc_code_span", lambda v: 0 <= v <= 1, "0 or 1") +
            need(figures, "lock_losses", lambda v: v == 0, "0") + held(figures))


def rule_channel_down(figures):
    return (need(figures, "write_lock_drop", lambda v: v == 1, "1") +
            need(figures, "write_lock_us", lambda v: 0 <= v <= LOCK_LIMIT_US, f"0 to {LOCK_LIMIT_US:g}") + held(figures))


def rule_write(figures):
    return need(figures, "write_lock_us", lambda v: 0 <= v <= LOCK_LIMIT_US, f"0 to {LOCK_LIMIT_US:g}") + held(figures)


def rule_start_near_integer(figures):
    return locks_in_time(figures) + need(figures, "lms_gain_error_pct", lambda v: abs(v) <= GAIN_LIMIT_PCT,
                                         f"within {GAIN_LIMIT_PCT:g}%")


def rule_band_step(figures):
    return (need(figures, "band_changes_after_lock", lambda v: v >= 1, "at least 1") +
            need(figures, "worst_error_after_lock_ps", lambda v: v < 1000, "under one DCO period") + held(figures))


def rule_drift(figures):
    return (need(figures, "first_lock_cycle", lambda v: 0 <= v < 2000, "lock before the drift") +
            need(figures, "lock_losses", lambda v: v == 0, "0") +
            need(figures, "worst_error_after_lock_ps", lambda v: v < 1000, "under one DCO period") + held(figures))


def rule_dco_step(figures):
    return (need(figures, "first_lock_cycle", lambda v: 0 <= v < figures.get("step_at", -1), "lock before the step") +
            need(figures, "step_lock_drop", lambda v: v == 1, "1") +
            need(figures, "step_lock_us", lambda v: 0 <= v <= LOCK_LIMIT_US, f"0 to {LOCK_LIMIT_US:g}") + held(figures))


def rule_write_start(figures):
    return need(figures, "write_lock_us", lambda v: 0 <= v <= LOCK_LIMIT_US, f"0 to {LOCK_LIMIT_US:g}") + held(figures)


def rule_clamp(figures):
    return need(figures, "register_flag", lambda v: v == 1, "1") + need(figures, "output_ratio", lambda v: abs(v - 10.0) < 0.01,
                                                                         "10.0 within 0.01")


CASES = [
    ("short_dtc", rule_short_dtc),
    ("reference_step", rule_reference_step),
    ("band_sweep", locks_in_time),
    ("fine_short", locks_in_time),
    ("k_high", rule_k_preset),
    ("k_low", rule_k_preset),
    ("integer_drift", rule_integer_drift),
    ("channel_down", rule_channel_down),
    ("write_10", rule_write),
    ("write_9p0039", rule_write),
    ("start_9p001", rule_start_near_integer),
    ("band_step_low", rule_band_step),
    ("band_step_high", rule_band_step),
    ("drift_ramp", rule_drift),
    ("register_clamp", rule_clamp),
    ("preset_bands_low", locks_in_time),
    ("preset_bands_high", locks_in_time),
    ("preset_release", rule_preset_release),
    ("dco_step_down", rule_dco_step),
    ("dco_step_up", rule_dco_step),
    ("write_down_start", rule_write_start),
    ("write_up_start", rule_write_start),
]


def case_runs(name, pairs, bands, delays):
    """(run name, run text) of each run of a case: the band sweep has one a step, fine_short one, a case with
    channels one a channel and seed, one with seeds one a seed, and one with write_cycles one a write instant."""
    keys = dict(pairs)
    if "channels" in keys:
        try:
            channels = [float(value) for value in keys["channels"].split()]
        except ValueError:
            raise ModelError(f"{name}: channels '{keys['channels']}' are not numbers") from None
        return [(f"{name}_{channel:g}_seed{seed}".replace(".", "p"), fill(pairs, bands, delays, channel, seed))
                for channel in channels for seed in range(1, int(keys.get("seeds", 1)) + 1)]
    if "seeds" in keys:
        return [(f"{name}_seed{seed}", fill(pairs, bands, delays, seed=seed)) for seed in range(1, int(keys["seeds"]) + 1)]
    if "write_cycles" in keys:
        return [(f"{name}_{cycle}", fill(pairs, bands, delays, changes={"write_cycle": cycle}))
                for cycle in keys["write_cycles"].split()]
    if name == "band_sweep":
        step, middle = band_step_mhz(bands, SWEEP_CHANNEL * 100)
        return [(f"{name}_{share:.2f}".replace(".", "p"), fill(pairs, bands, delays, (middle + share * step) / 100))
                for share in SWEEP_SHARES]
    if name == "fine_short":
        step, middle = band_step_mhz(bands, SWEEP_CHANNEL * 100)
        return [(name, fill(pairs, bands, delays, (middle + FINE_SHORT_OFFSET * step) / 100))]
    return [(name, fill(pairs, bands, delays))]


def run_case(name, rule, corner, bands, delays, folder, binary):
    pairs = read_case(model.CASES / f"logic_{name}.txt")
    reasons, figures = [], {}
    step_at = dict(pairs).get("step_at")
    for run, text in case_runs(name, pairs, bands, delays):
        figures = model.run_model(corner, text, folder, run, model=binary, check=False)
        if figures["returncode"] != 0:
            reasons.append(f"{run}: the model stopped with {figures['returncode']:g} (see {folder / run}.log)")
            continue
        if step_at is not None:
            figures["step_at"] = int(step_at)
            figures["step_lock_drop"], figures["step_lock_us"] = lock_after(folder / f"{run}.csv", int(step_at))
        reasons += [f"{run}: {reason}" for reason in rule(figures)]
    return reasons, figures


def reset_test(folder):
    """Unknown outputs after reset from the logic's Icarus reset test."""
    if not RESET_TEST.exists():
        raise ModelError(f"{RESET_TEST.relative_to(ROOT)} is missing, so the reset test can't run")
    done = subprocess.run([sys.executable, "-m", "bench.logic_reset"], cwd=ROOT, capture_output=True, text=True)
    (folder / "logic_reset.log").write_text(done.stdout + done.stderr)
    found = re.findall(r"^reset_unknown_outputs = (\S+)$", done.stdout, re.M)
    if done.returncode != 0 or len(found) != 1:
        raise ModelError(f"the reset test exited with {done.returncode} and printed {len(found)} reset_unknown_outputs lines")
    return float(found[0])


# Sweep outside CI: channels, seeds, preset bands, DCO steps and write instants that no case lists

SWEEP_CHANNELS = (8.0, 8.001, 8.03, 8.0625, 8.2, 8.37, 8.5, 8.77, 8.97, 8.999, 9.0, 9.001, 9.03, 9.3, 9.5, 9.55,
                  9.7, 9.95, 9.97, 9.99, 9.999, 10.0)
SWEEP_SEEDS = 8
# Preset starts released as the sequencer releases the divider, every 0.05 from 8.0 to 10.0
RELEASE_CHANNELS = tuple(round(8.0 + 0.05 * step, 2) for step in range(41))
SWEEP_WORKERS = 2


def sweep_runs(bands, delays, seeds=SWEEP_SEEDS):
    """(group, run name, run text) of every sweep run, with channels and instants drawn from a fixed seed."""
    draw = np.random.default_rng(13)
    channels = list(SWEEP_CHANNELS) + [round(value, 5) for value in draw.uniform(8.0, 10.0, 6)]
    base = {"phase_error_ps": 0, "step_ps": 0, "step_cycle": 1}
    cold = {**base, "presets": 0, "preset_band": 16, "preset_fine": 128, "preset_k": 1429}

    def preset(channel, band_offset=0, k_error=0.0):
        band, fine = model.preset_for(bands, channel)
        return {**base, "preset_band": band + band_offset, "preset_fine": fine,
                "preset_k": int(round(model.k_in_use(delays, channel) * (1 + k_error)))}

    runs = []
    for channel in channels:
        for seed in range(1, seeds + 1):
            runs.append(("cold", f"cold_{channel:g}_{seed}", {**cold, "channel": channel, "cycles": 3000, "seed": seed}))
    for channel in (9.95, 9.3, 8.0625, 8.55, 9.7):
        for k_error in (0.4, -0.4, 0.2, -0.2):
            for seed in range(1, seeds + 1):
                runs.append(("k_preset", f"k_{channel:g}_{k_error:+g}_{seed}",
                             {**preset(channel, 0, k_error), "channel": channel, "cycles": 5000, "seed": seed}))
    for channel in (9.95, 8.3, 9.1):
        for band_offset in (-3, -2, -1, 1, 2, 3):
            for seed in (1, 2):
                runs.append(("preset_band", f"band_{channel:g}_{band_offset:+d}_{seed}",
                             {**preset(channel, band_offset), "channel": channel, "cycles": 3000, "seed": seed}))
    for channel in (9.95, 8.3, 9.1):
        for percent in (-6, -4, -2, 2, 4, 6):
            runs.append(("dco_step", f"step_{channel:g}_{percent:+d}",
                         {**preset(channel), "channel": channel, "cycles": 3500, "seed": 3, "drift_unit": 0,
                          "drift": [(0, 0), (1500, 0), (1501, percent)]}))
    for channel in RELEASE_CHANNELS:
        for seed in range(1, seeds + 1):
            runs.append(("release", f"release_{channel:g}_{seed}", {**preset(channel), "channel": channel, "cycles": 3000,
                                                                  "seed": seed, "preset_release": 1}))
    for phase_error in (-300, -100, -30):
        runs.append(("lead", f"lead_{phase_error:+d}", {**preset(9.95), "channel": 9.95, "cycles": 2000, "seed": 1,
                                                        "phase_error_ps": phase_error}))
    instants = sorted(int(value) for value in draw.integers(40, 341, 10))
    for start, written in ((9.95, 8.5), (8.5, 9.95), (8.2, 9.7), (9.7, 8.2), (9.0, 9.45), (9.45, 9.001), (8.9, 9.1)):
        for cycle in instants:
            runs.append(("write", f"write_{start:g}_{written:g}_{cycle}",
                         {**cold, "channel": start, "cycles": 2600, "seed": 1 + cycle % 8, "write_cycle": cycle,
                          "write_channel": written}))
    return runs


def sweep_verdict(group, figures):
    """Reasons a sweep run failed, on the bench's own rules plus the lock time from reset or from the write."""
    if figures["returncode"] != 0:
        return ["the model stopped (a model assertion, such as lock held outside the window)"]
    if group == "write":
        return rule_write_start(figures)
    if group == "dco_step":
        return rule_dco_step(figures)
    if group == "release":
        return rule_preset_release(figures)
    reasons = locks_in_time(figures) if group != "preset_band" else held(figures)
    if group == "k_preset":
        reasons += rule_k_preset(figures)
    if group == "lead":
        reasons += need(figures, "reacquisitions", lambda v: v == 0, "0")
    return reasons


# The detector's lock point in the transistor loop, from the loop bench's settling runs at tt, ss and ff
LOCK_POINT_PS = -18.0


def lock_point_corner(text):
    """The corner text with the detector offset moved to the loop's own lock point, where a start with a leading
    edge can leave the PFD paired one edge off."""
    lines = text.splitlines()
    found = [number for number, line in enumerate(lines) if line.split()[:1] == ["bbpd_offset_ps"]]
    if len(found) != 1:
        raise ModelError(f"the corner file has {len(found)} bbpd_offset_ps lines")
    lines[found[0]] = f"bbpd_offset_ps {LOCK_POINT_PS:g}"
    return "\n".join(lines) + "\n"


def sweep(folder, binary=model.MODEL, seeds=SWEEP_SEEDS, corner_file=CORNER):
    """Run the sweep on a corner file, by default the logic bench's, and print the worst figures of each group."""
    from concurrent.futures import ThreadPoolExecutor

    bands, delays = model.read_corner(corner_file)
    runs = sweep_runs(bands, delays, seeds)
    folder.mkdir(parents=True, exist_ok=True)
    lagging = folder / "corner_lock_point.txt"
    lagging.write_text(lock_point_corner(Path(corner_file).read_text()))

    def one(run):
        group, name, keys = run
        corner = lagging if group == "lead" else corner_file
        figures = model.run_model(corner, model.run_text(**keys), folder, name, model=binary, check=False)
        if group == "dco_step" and figures["returncode"] == 0:
            figures["step_at"] = 1500
            figures["step_lock_drop"], figures["step_lock_us"] = lock_after(folder / f"{name}.csv", 1500)
        return group, name, figures

    with ThreadPoolExecutor(SWEEP_WORKERS) as pool:
        results = list(pool.map(one, runs))
    print(f"* logic sweep on {model.shown_path(corner_file)}, {len(results)} runs in {folder}")
    misses = 0
    for group in dict.fromkeys(group for group, _, _ in results):
        rows = [(name, figures) for kind, name, figures in results if kind == group]
        worst = {}
        for key in ("lock_time_us", "write_lock_us", "step_lock_us", "gain_error_at_lock_pct", "lms_gain_error_pct"):
            values = [(abs(figures.get(key, math.nan)), name) for name, figures in rows
                      if math.isfinite(figures.get(key, math.nan)) and figures.get(key) != -1]
            if values:
                worst[key] = max(values)
        failed = [(name, reasons) for name, figures in rows for reasons in [sweep_verdict(group, figures)] if reasons]
        misses += len(failed)
        shown = ", ".join(f"{key} {value:.3g} ({name})" for key, (value, name) in worst.items())
        print(f"* {group}: {len(rows)} runs, {len(failed)} missed; worst {shown}")
        for name, reasons in failed:
            print(f"*   {name}: {'; '.join(reasons)}")
    print(f"sweep_misses = {misses}")
    return 0 if misses == 0 else 1


# Right-way rate of a sign-sign LMS update against the DTC's gain error, outside CI

RIGHT_WAY_ERRORS_PCT = (-4.0, -2.0, -1.0, 1.0, 2.0, 4.0)
RIGHT_WAY_CHANNELS = (9.95, 9.3, 9.05)
RIGHT_WAY_FROM = 500


def right_way_share(path, gain, error_pct, start=RIGHT_WAY_FROM, part="all"):
    """Share of logic edges whose update k += mu*s*sign(r - 1/2) would move k towards the DTC's gain, from a run
    with LMS off. A code below gain/2 means r above 1/2, and s is +1 when early; k too high (error_pct > 0) must fall.
    part "far" keeps the edges with r more than 1/4 from 1/2, and "near" the others."""
    try:
        with open(path, newline="") as handle:
            rows = [(int(row["cycle"]), int(row["early"]), int(row["dtc_code"])) for row in csv.DictReader(handle)]
    except (OSError, KeyError, ValueError, TypeError) as error:
        raise ModelError(f"can't read early and the DTC code from {path}: {error}") from None
    if part not in ("all", "far", "near"):
        raise ModelError(f"unknown part {part}")
    used = [(early, code) for cycle, early, code in rows if cycle >= start and 0 < code < 255
            and (part == "all" or (abs(code / gain - 0.5) > 0.25) == (part == "far"))]
    if len(used) < 100:
        raise ModelError(f"{path} has {len(used)} usable cycles from cycle {start}")
    raises = sum(early == (code < gain / 2) for early, code in used)
    share = raises / len(used)
    return share if error_pct < 0 else 1.0 - share


def right_way(folder, binary=model.MODEL, seeds=4):
    """Right-way share per percent of gain error at each channel, fitted over the preset errors and seeds."""
    bands, delays = model.read_corner(CORNER)
    folder.mkdir(parents=True, exist_ok=True)
    print(f"* right-way rate on {CORNER.relative_to(ROOT)}, LMS off, tracking gains at their reset values")
    for channel in RIGHT_WAY_CHANNELS:
        band, fine = model.preset_for(bands, channel)
        k_use = model.k_in_use(delays, channel)
        points = {"all": [], "far": [], "near": []}
        for error in RIGHT_WAY_ERRORS_PCT:
            k = int(round(k_use * (1 + error / 100)))
            for seed in range(1, seeds + 1):
                name = f"right_{channel:g}_{error:+g}_{seed}"
                keys = {"channel": channel, "preset_band": band, "preset_fine": fine, "preset_k": k, "lms": 0,
                        "phase_error_ps": 0, "step_ps": 0, "step_cycle": 1, "cycles": 3000, "seed": seed}
                model.run_model(CORNER, model.run_text(**keys), folder, name, model=binary)
                for part, found in points.items():
                    found.append((abs(error), right_way_share(folder / f"{name}.csv", k / channel, error, part=part) - 0.5))
        slopes = {part: sum(x * y for x, y in found) / sum(x * x for x, _ in found) for part, found in points.items()}
        slope = slopes["all"]
        # The share of n updates has a standard deviation of 0.5/sqrt(n), so a gain error e shows at one sigma
        # when slope*e = 0.5/sqrt(n)
        updates = (1 / (2 * slope * 0.5)) ** 2 if slope > 0 else math.inf
        print(f"* channel {channel:g}: right way 0.5 + {slope:.4f} per percent of gain error, so n updates resolve "
              f"the gain to {1 / (2 * slope):.1f}%/sqrt(n), and 0.5% needs {updates:.0f} updates; "
              f"{slopes['far']:.4f} with r more than 1/4 from 1/2 and {slopes['near']:.4f} nearer")
    return 0


# The slip, preset release and start-up write cases, outside CI, on the model corner files of a blocks run at other corners
CORNER_CASES = ("preset_bands_low", "preset_bands_high", "preset_release", "dco_step_down", "dco_step_up",
                "channel_down", "write_down_start", "write_up_start")


def other_corners(paths, binary):
    rules = dict(CASES)
    misses = 0
    for index, path in enumerate(paths):
        bands, delays = model.read_corner(path)
        folder = ROOT / "build" / "logic-corners" / str(index)
        for name in CORNER_CASES:
            reasons, _ = run_case(name, rules[name], path, bands, delays, folder, binary)
            misses += bool(reasons)
            print(f"* {path}: case {name}: {'pass' if not reasons else 'MISS'}")
            for reason in reasons:
                print(f"*   {reason}")
    print(f"* {misses} misses in {len(paths) * len(CORNER_CASES)} cases")
    return 1 if misses else 0


def main(argv):
    if len(argv) > 1 and argv[1] == "right-way":
        return right_way(ROOT / "build" / "logic-right-way", Path(argv[2]) if len(argv) > 2 else model.MODEL)
    if len(argv) > 2 and argv[1] == "corners":
        try:
            return other_corners([Path(path).resolve() for path in argv[2:]], model.MODEL)
        except ModelError as error:
            print(f"corner cases failed: {error}", file=sys.stderr)
            return 1
    if len(argv) > 1 and argv[1] == "sweep":
        folder = ROOT / "build" / "logic-sweep"
        try:
            return sweep(folder, Path(argv[2]) if len(argv) > 2 else model.MODEL,
                         corner_file=Path(argv[3]).resolve() if len(argv) > 3 else CORNER)
        except ModelError as error:
            print(f"sweep failed: {error}", file=sys.stderr)
            return 1
    start = time.process_time()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model" / "logic")) / "logic"
    binary = Path(argv[1]) if len(argv) > 1 else model.MODEL
    try:
        bands, delays = model.read_corner(CORNER)
        print(f"* logic bench on {CORNER.relative_to(ROOT)}")
        failures, short_dtc = 0, 0
        for name, rule in CASES:
            reasons, figures = run_case(name, rule, CORNER, bands, delays, folder, binary)
            if name == "short_dtc":
                short_dtc = int(figures.get("cal_fail", 0) == 1)
            failures += bool(reasons)
            print(f"* case {name}: {'pass' if not reasons else 'MISS'}")
            for reason in reasons:
                print(f"*   {reason}")
        print(f"failures = {failures}")
        print(f"short_dtc_cal_fail = {short_dtc}")
        sys.stdout.flush()
        print(f"reset_unknown_outputs = {reset_test(folder):g}")
    except ModelError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    print(f"logic_cpu_s = {time.process_time() - start + child_cpu_seconds():.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Loop model at one corner, fitted to the block benches of the same run."""

import csv
import math
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from bench import dco
from bench.measure import MeasureError, crossings, read_wrdata
from bench.session import ROOT

MODEL = ROOT / "build" / "model" / "Vlaitro_model"
CASES = ROOT / "tests" / "cases"
REFERENCE_PERIOD_PS = 10000.0
BANDS = 32
CODES = 256

# Noise figures used when the noise budget has not written its own, in ps rms: DCO period
# jitter from -90 dBc/Hz at 1 MHz with a 1 MHz flicker corner, the reference's -150 dBc/Hz
# floor, and the budget's shares of the DTC and detector noise
NOISE_FALLBACK = {
    "dco_white_ps": 1.0,
    "dco_flicker_ps": 0.15,
    "reference_jitter_ps": 0.5,
    "dtc_noise_ps": 1.0,
    "bbpd_noise_ps": 0.5,
}
DRIFT_FALLBACK_PCT = (-10.0, 10.0)

LMS_CHANNELS = (9.95, 8.0625, 9.3, 9.5, 9.7)
# Cold starts from reset at the reset channel, and at integer and near-integer channels, which calibrate away from
# the integer before they move to it
COLD_START_CHANNELS = (9.95, 8.001, 9.0, 9.001, 9.97, 9.999)
COLD_START_CYCLES = 4000
# Preset starts on the preset band with the divider released as the sequencer releases it, across the range
PRESET_RELEASE_CHANNELS = tuple(8.0 + 0.25 * step for step in range(9))
SEEDS = tuple(range(1, 9))
LMS_PRESET_ERROR = 0.4
LMS_CYCLES = 6000
LOCK_CYCLES = 3000
SPUR_CHANNELS = (8.00390625, 8.015625, 8.99609375, 9.00390625, 9.015625, 9.99609375)
# and these offsets from each integer, on either side that lies within the channel range
SPUR_INTEGERS = (8, 9, 10)
SPUR_OFFSETS = (1 / 1024, 1 / 512, 3 / 256)
SPUR_RANGE = (8.0, 10.0)
SPUR_SEEDS = (1, 2, 3)
SPUR_APPROACH = 0.0625
SPUR_WRITE_CYCLE = 3000
SPUR_SETTLE_CYCLES = 1000
SPUR_CYCLES = 4096
# A tone needs 8 lines above the carrier to clear the window's lobe, so 1/1024 is read over 16k cycles
SPUR_LONG_CYCLES = 16384
# Fractional spurs are sought from half the channel's offset from its integer up to just below the reference
SPUR_HIGHEST = 45e6
DEFAULT_CHANNEL = 9.95
# Reset values of the register block's preset band, fine code and k, which a start from reset uses
RESET_PRESETS = (16, 128, 1429)
SEED = 1

SETTLING_RUN = CASES / "model_run_loop.txt"
# The logic bench's corner file, written by make logic-corner from a tt block run. The blocks bench at tt fails when
# its band table is further than this from the one that it has just measured.
LOGIC_CORNER = CASES / "logic_corner_tt.txt"
LOGIC_CORNER_BAND_LIMIT_PCT = 1.0


class ModelError(MeasureError):
    pass


class ModelStopped(ModelError):
    """The model ran and stopped on one of its own assertions."""


# Block results

def read_band_table(path):
    """{band: (f0, f128, f255) in MHz} from the DCO bench's dco_table.csv."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ModelError(f"can't read {path}: {error}") from None
    table = {}
    for row in rows:
        try:
            band = int(row["band"])
            values = tuple(float(row[f"fine{code}_mhz"]) for code in (0, 128, 255))
        except (KeyError, TypeError, ValueError):
            raise ModelError(f"{path}: expected band,fine0_mhz,fine128_mhz,fine255_mhz, got {row}") from None
        if not values[0] < values[1] < values[2]:
            raise ModelError(f"{path}: band {band} does not rise with the fine code")
        table[band] = values
    if sorted(table) != list(range(BANDS)):
        raise ModelError(f"{path}: expected bands 0 to {BANDS - 1}, got {sorted(table)}")
    return table


def read_dtc_curve(path):
    """Delays in ps of codes 0 to 255 from the DTC bench's dtc_curve.csv."""
    try:
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"can't read {path}: {error}") from None
    if data.shape != (CODES, 2) or not np.array_equal(data[:, 0], np.arange(CODES)):
        raise ModelError(f"{path}: expected codes 0 to {CODES - 1} with their delays")
    if not np.all(np.isfinite(data[:, 1])) or np.any(data[:, 1] < 0):
        raise ModelError(f"{path}: a delay is not a positive number")
    return data[:, 1]


def divider_latency_ps(path, vdd):
    """Mean delay from the DCO edge that launches each divided edge to that edge, from the divider bench's run."""
    time, clock, out, reset, *_ = read_wrdata(path)
    level = vdd / 2
    falls = crossings(time, reset, level, "fall")
    if len(falls) != 1:
        raise ModelError(f"{path}: reset fell {len(falls)} times")
    clock_edges = crossings(time, clock, level, "rise")
    out_edges = crossings(time, out, level, "rise")
    out_edges = out_edges[out_edges > falls[0]]
    if len(out_edges) < 2:
        raise ModelError(f"{path}: fewer than two divided edges after reset")
    delays = []
    for edge in out_edges:
        before = clock_edges[clock_edges < edge]
        if before.size == 0:
            raise ModelError(f"{path}: a divided edge comes before any clock edge")
        delays.append(edge - before[-1])
    return float(np.mean(delays)) * 1e12


def bbpd_offset_ps(path, vdd):
    from bench.detectors import decisions, threshold
    time, clock, data, early, _current = read_wrdata(path, 4)
    offsets, picks = decisions(time, clock, data, early, vdd / 2)
    return threshold(offsets, picks) * 1e12


def fit_fine_step(times_ns, frequencies_mhz):
    """(share that arrives at once, time constant in ns) of a fine-code step's frequency response.

    Samples at or before time 0 give the frequency before the step and the last tenth the final one.
    The rest is fitted to a + (1 - a)(1 - exp(-t/tau)), leaving out the first two sample spacings after
    the step, whose periods straddle it. An overshoot gives a above 1.
    """
    times, frequencies = np.asarray(times_ns, float), np.asarray(frequencies_mhz, float)
    if times.size < 8 or times.size != frequencies.size or np.any(np.diff(times) <= 0):
        raise ModelError("a fine step needs at least 8 samples in rising time")
    before = frequencies[times <= 0]
    if before.size == 0:
        raise ModelError("a fine step needs a sample at or before time 0")
    after = times > 2 * float(np.median(np.diff(times)))
    final = float(np.mean(frequencies[-max(times.size // 10, 1):]))
    jump = final - float(np.mean(before))
    if abs(jump) < 1e-6:
        raise ModelError("the fine step does not move the frequency")
    remaining = 1 - (frequencies[after] - np.mean(before)) / jump
    t = times[after]
    best = None
    for tau in np.geomspace(1.0, 1e4, 400):
        shape = np.exp(-t / tau)
        share = float(np.dot(shape, remaining) / np.dot(shape, shape))
        error = float(np.sum((remaining - share * shape) ** 2))
        if best is None or error < best[0]:
            best = (error, tau, share)
    _, tau, share = best
    return float(np.clip(1 - share, 0.0, 1.5)), float(tau)


def fit_drift(rows, temp=27.0, vdd=1.8):
    """Lowest and highest frequency over the drift table, in percent of the point nearest temp and vdd."""
    if len(rows) < 2:
        raise ModelError("the drift table needs at least two points")
    nominal = min(rows, key=lambda row: abs(row[0] - temp) / 100 + abs(row[1] - vdd) / 0.1)
    frequencies = np.array([row[2] for row in rows])
    if not np.all(frequencies > 0):
        raise ModelError("a drift frequency is not positive")
    low = 100 * (frequencies.min() / nominal[2] - 1)
    high = 100 * (frequencies.max() / nominal[2] - 1)
    return min(low, 0.0), max(high, 0.0)


def read_rows(path, columns):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ModelError(f"can't read {path}: {error}") from None
    try:
        return [tuple(float(row[column]) for column in columns) for row in rows]
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"{path}: expected the columns {', '.join(columns)}") from None


UNITS = {"s": 1e12, "ms": 1e9, "us": 1e6, "ns": 1e3, "ps": 1.0, "fs": 1e-3}


def read_noise(path):
    """Model noise keys in ps rms from the noise budget's noise_sources.csv (source,kind,value,unit)."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ModelError(f"can't read {path}: {error}") from None
    found = {}
    for row in rows:
        # a flicker corner (Hz) or slope (no unit) describes the DCO's spectrum; the model reads jitter figures alone
        if str(row.get("unit") or "").strip().lower() in ("hz", ""):
            continue
        try:
            words = f"{row['source']} {row['kind']}".lower()
            value = float(row["value"]) * UNITS[row["unit"].strip().lower().removesuffix(" rms")]
        except (KeyError, TypeError, ValueError, AttributeError):
            raise ModelError(f"{path}: can't read the row {row}") from None
        if "offset" in words:
            continue
        if "dco" in words and "flicker" in words:
            key = "dco_flicker_ps"
        elif "dco" in words:
            key = "dco_white_ps"
        elif "ref" in words:
            key = "reference_jitter_ps"
        elif "dtc" in words:
            key = "dtc_noise_ps"
        elif "bbpd" in words or "detector" in words:
            key = "bbpd_noise_ps"
        else:
            continue
        if not value >= 0:
            raise ModelError(f"{path}: {words} is not a noise figure")
        found[key] = found.get(key, 0.0) + value ** 2
    return {key: math.sqrt(value) for key, value in found.items()}


# DCO noise as the model makes it

# Flicker poles from 300 Hz to 100 MHz, four a decade, fitted to the budget's free-running spectrum
FLICKER_POLE_HZ = np.logspace(np.log10(300.0), 8.0, 23)
FLICKER_FIT_HZ = np.logspace(3.0, np.log10(50e6), 160)
NOISE_BAND = (10e3, 50e6)


def white_rate_psd(white_ps, carrier_period_ps):
    """One-sided rate PSD (1/Hz) of white period jitter white_ps on each DCO cycle of carrier_period_ps."""
    return 2 * white_ps ** 2 / carrier_period_ps * 1e-12


def pole_rate_psd(offsets, tau_ps, carrier_period_ps, reference_ps=REFERENCE_PERIOD_PS):
    """One-sided rate PSD (1/Hz) on the DCO's edges of a flicker pole of 1 ps rms period deviation.

    The model steps the pole once a reference cycle and holds it in between, so its spectrum is that
    of a first-order sequence times the hold's sinc squared.
    """
    keep = np.exp(-reference_ps / np.asarray(tau_ps, float))
    turn = np.exp(-2j * np.pi * np.asarray(offsets, float)[:, None] * reference_ps * 1e-12)
    sequence = (1 - keep ** 2) / np.abs(1 - keep * turn) ** 2
    hold = np.sinc(np.asarray(offsets, float) * reference_ps * 1e-12)[:, None] ** 2
    return 2 * reference_ps * 1e-12 * sequence * hold / carrier_period_ps ** 2


def model_rate_psd(offsets, carrier_period_ps, white_ps, poles):
    """One-sided rate PSD (1/Hz) of the model's DCO on its output edges, from its white period jitter and
    its flicker poles [(tau_ns, rms_ps)]."""
    total = np.full(len(offsets), white_rate_psd(white_ps, carrier_period_ps))
    if poles:
        tau_ns, rms_ps = np.array(poles, float).T
        total += pole_rate_psd(offsets, tau_ns * 1e3, carrier_period_ps) @ rms_ps ** 2
    return total


def nonnegative_fit(matrix, target, iterations=200):
    """Least squares solution of matrix @ x = target with x >= 0 (Lawson and Hanson's active set)."""
    scale = np.linalg.norm(matrix, axis=0)
    scale[scale == 0] = 1.0
    scaled = matrix / scale
    solution = np.zeros(matrix.shape[1])
    passive = np.zeros(matrix.shape[1], bool)
    for _ in range(iterations):
        gradient = scaled.T @ (target - scaled @ solution)
        free = np.where(passive, -np.inf, gradient)
        if passive.all() or free.max() <= 1e-10 * np.linalg.norm(target):
            break
        passive[int(np.argmax(free))] = True
        while True:
            trial = np.zeros_like(solution)
            trial[passive] = np.linalg.lstsq(scaled[:, passive], target, rcond=None)[0]
            if np.all(trial[passive] > 0):
                solution = trial
                break
            falling = passive & (trial <= 0)
            step = np.min(solution[falling] / (solution[falling] - trial[falling]))
            solution = solution + step * (trial - solution)
            passive &= solution > 0
    return solution / scale


def budget_rate_psd(path, carrier):
    """Offsets (Hz) and the free-running DCO's rate PSD (1/Hz) from the noise budget's phase_noise.csv."""
    try:
        rows = read_rows(path, ["offset_hz", "dco_free_dbc"])
    except ModelError:
        raise ModelError(f"{path}: expected the columns offset_hz and dco_free_dbc") from None
    offsets, level = np.array(rows, float).T if rows else (np.array([]), np.array([]))
    if offsets.size < 8 or np.any(np.diff(offsets) <= 0) or offsets[0] <= 0 or not np.all(np.isfinite(level)):
        raise ModelError(f"{path}: expected rising offsets with a level each")
    if offsets[0] > NOISE_BAND[0] * 1.001 or offsets[-1] < NOISE_BAND[1] * 0.999:
        raise ModelError(f"{path}: the spectrum spans {offsets[0]:g} to {offsets[-1]:g} Hz, not the jitter band")
    return offsets, 2 * 10 ** (level / 10) * (offsets / carrier) ** 2


def flicker_poles(offsets, rate, white_ps, carrier_period_ps):
    """Flicker poles [(tau_ns, rms_ps)] that give, with the white period jitter, the rate PSD at offsets.

    The fit weighs the relative error, and carries the spectrum's lowest decade down to 1 kHz at its slope.
    """
    logs, levels = np.log10(offsets), np.log10(rate)
    decade = max(int(np.argmin(np.abs(logs - logs[0] - 1))), 1)
    slope = (levels[decade] - levels[0]) / (logs[decade] - logs[0])
    grid = np.log10(FLICKER_FIT_HZ)
    target = 10 ** np.where(grid < logs[0], levels[0] + slope * (grid - logs[0]), np.interp(grid, logs, levels))
    tau_ps = 1e12 / (2 * np.pi * FLICKER_POLE_HZ)
    matrix = pole_rate_psd(FLICKER_FIT_HZ, tau_ps, carrier_period_ps) / target[:, None]
    variance = nonnegative_fit(matrix, 1 - white_rate_psd(white_ps, carrier_period_ps) / target)
    return [(tau * 1e-3, float(np.sqrt(value))) for tau, value in zip(tau_ps, variance) if value > 0]


def spectrum_error_db(offsets, rate, white_ps, poles, carrier_period_ps, band=NOISE_BAND):
    """Largest difference (dB) between the model's DCO rate PSD and rate over band."""
    inside = (offsets >= band[0] * 0.999) & (offsets <= band[1] * 1.001)
    model = model_rate_psd(offsets[inside], carrier_period_ps, white_ps, poles)
    return float(np.max(np.abs(10 * np.log10(model / rate[inside]))))


def find(folder, names):
    for name in names:
        if (folder / name).exists():
            return folder / name
    return None


def corner_text(folder, vdd, temp, notes):
    """The corner file's text from the block runs in folder. The band table and the DTC curve must be there, and
    each other result taken from elsewhere adds a line to notes."""
    folder = Path(folder)
    lines = [f"reference_period_ps {REFERENCE_PERIOD_PS:g}"]

    path = find(folder, ["dco/dco_table.csv", "loop_dco/dco_table.csv"])
    if not path:
        raise ModelError(f"{folder} holds no DCO band table (dco/dco_table.csv)")
    table = read_band_table(path)
    lines += [f"band {band} {f0:.4f} {f128:.4f} {f255:.4f}" for band, (f0, f128, f255) in sorted(table.items())]

    path = find(folder, ["dtc/dtc_curve.csv"])
    if not path:
        raise ModelError(f"{folder} holds no DTC curve (dtc/dtc_curve.csv)")
    lines += [f"dtc {code} {delay:.3f}" for code, delay in enumerate(read_dtc_curve(path))]

    path = find(folder, ["divider_1000/divider.txt"])
    if path:
        lines.append(f"divider_latency_ps {divider_latency_ps(path, vdd):.2f}")
    else:
        notes.append("no divider run, so the divider latency is taken as 0")

    path = find(folder, ["bbpd/bbpd.txt"])
    if path:
        lines.append(f"bbpd_offset_ps {bbpd_offset_ps(path, vdd):.2f}")
    else:
        notes.append("no bbpd run, so the detector offset is taken as 0")

    path = find(folder, ["dco/dco_fine_step.csv"])
    if path:
        instant, tau = fit_fine_step(*zip(*read_rows(path, ["time_ns", "frequency_mhz"])))
        lines += [f"fine_step_instant {instant:.4f}", f"fine_step_tau_ns {tau:.2f}"]
    else:
        notes.append("no DCO fine-step run, so a fine step arrives at once")

    path = find(folder, ["dco/dco_drift.csv"])
    if path:
        low, high = fit_drift(read_rows(path, ["temp_c", "vdd_v", "frequency_mhz"]), temp)
    else:
        notes.append(f"no DCO drift run, so the drift range is taken as {DRIFT_FALLBACK_PCT[0]:g} to {DRIFT_FALLBACK_PCT[1]:g}%")
        low, high = DRIFT_FALLBACK_PCT
    lines.append(f"drift_range_pct {low:.3f} {high:.3f}")

    path = find(folder, ["noise_budget/noise_sources.csv", "noise_sources.csv"])
    noise = read_noise(path) if path else {}
    if not path:
        notes.append("no noise_sources.csv in this run, so the model's fixed noise figures are used")
    spectrum = find(folder, ["noise_budget/phase_noise.csv", "phase_noise.csv"])
    if path and not spectrum:
        notes.append("no phase_noise.csv beside noise_sources.csv, so the DCO's flicker takes a 1/f shape")
    for key, value in NOISE_FALLBACK.items():
        if path and key not in noise:
            notes.append(f"noise_sources.csv has no figure for {key}, so {value:g} ps is used")
        if key == "dco_flicker_ps" and path and spectrum:
            lines += dco_noise_lines(spectrum, noise.get("dco_white_ps", NOISE_FALLBACK["dco_white_ps"]))
        else:
            lines.append(f"{key} {noise.get(key, value):.4f}")
    return "\n".join(lines) + "\n"


def dco_noise_lines(path, white_ps):
    """Flicker pole lines of the corner file, fitted to the budget's free-running DCO spectrum."""
    from bench.noise_budget import CARRIER
    carrier_period_ps = 1e12 / CARRIER
    offsets, rate = budget_rate_psd(path, CARRIER)
    poles = flicker_poles(offsets, rate, white_ps, carrier_period_ps)
    error = spectrum_error_db(offsets, rate, white_ps, poles, carrier_period_ps)
    lines = [f"# DCO flicker fitted to {Path(path).name}, within {error:.2f} dB of it from 10 kHz to 50 MHz"]
    return lines + [f"dco_flicker_pole {tau:.6g} {rms:.6g}" for tau, rms in poles]


def measured_corner_text(folder, vdd, temp):
    """The corner file's text with every block result taken from the runs in folder, or an error naming those
    missing."""
    notes = []
    text = corner_text(folder, vdd, temp, notes)
    if notes:
        raise ModelError(f"block results missing in {folder}: " + "; ".join(notes))
    return text


# Model runs

def read_corner(path):
    """Bands {band: (f0, f128, f255)} and DTC delays of a corner file, for presets."""
    bands, delays = {}, {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"can't read {path}: {error}") from None
    for number, line in enumerate(lines, 1):
        tokens = line.split("#")[0].split()
        try:
            if tokens[:1] == ["band"]:
                values = [float(token) for token in tokens[2:]]
                bands[int(tokens[1])] = (values[0], values[1], values[-1]) if len(values) == 3 else \
                    (values[0], values[0] + (values[1] - values[0]) * 128 / 255, values[1])
            elif tokens[:1] == ["dtc"]:
                delays[int(tokens[1])] = float(tokens[2])
        except (ValueError, IndexError):
            raise ModelError(f"{path}:{number}: can't read '{line}'") from None
    if sorted(bands) != list(range(BANDS)) or sorted(delays) != list(range(CODES)):
        raise ModelError(f"{path} lacks bands or DTC codes")
    return bands, np.array([delays[code] for code in range(CODES)])


def preset_for(bands, channel):
    table = {band: {0: f0 * 1e6, 128: f128 * 1e6, 255: f255 * 1e6} for band, (f0, f128, f255) in bands.items()}
    return dco.preset_for(table, channel * 1e8)


def k_in_use(delays, channel):
    """Tref/LSB with the LSB fitted over the codes that a channel uses, 0 to k/N.frac, found by iteration."""
    lsb = (delays[0] - delays[-1]) / (CODES - 1)
    if not lsb > 0:
        raise ModelError("the DTC delay does not fall with the code")
    for _ in range(20):
        top = int(min(CODES - 1, max(8, round(REFERENCE_PERIOD_PS / channel / lsb))))
        lsb = -np.polyfit(np.arange(top + 1), delays[:top + 1], 1)[0]
        if not lsb > 0:
            raise ModelError("the DTC delay does not fall over the codes in use")
    return REFERENCE_PERIOD_PS / lsb


def run_text(**keys):
    drift = keys.pop("drift", [])
    lines = [f"{key} {value}" for key, value in keys.items()]
    lines += [f"drift {cycle} {value}" for cycle, value in drift]
    return "\n".join(lines) + "\n"


def loop_keys(bands, delays, channel, k_error=0.0, **changes):
    band, fine = preset_for(bands, channel)
    keys = {"channel": channel, "preset_band": band, "preset_fine": fine,
            "preset_k": int(round(k_in_use(delays, channel) * (1 + k_error))),
            "phase_error_ps": 0, "step_ps": 0, "step_cycle": 1, "cycles": LMS_CYCLES, "seed": SEED}
    keys.update(changes)
    return keys


def run_model(corner, run, folder, name, edges=False, model=MODEL, check=True):
    """Run the model on a corner file and a run file (a path, or the run's text); return its figures."""
    folder, corner, model = Path(folder).resolve(), Path(corner).resolve(), Path(model).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not isinstance(run, Path):
        (folder / f"{name}.run").write_text(run)
        run = folder / f"{name}.run"
    run = Path(run).resolve()
    args = [str(model), f"+corner={corner}", f"+run={run}", f"+csv={folder / name}.csv"]
    if edges:
        args.append(f"+edges={folder / name}.edges")
    if not Path(model).exists():
        raise ModelError(f"{model} is missing: run make model")
    done = subprocess.run(args, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    figures = {}
    for line in done.stdout.splitlines():
        key, equals, value = line.partition(" = ")
        if equals:
            try:
                figures[key.strip()] = float(value)
            except ValueError:
                raise ModelError(f"{name}: can't read '{line}'; see {folder / name}.log") from None
    if check and done.returncode != 0:
        raise ModelStopped(f"{name}: the model stopped with {done.returncode}; see {folder / name}.log")
    figures["returncode"] = done.returncode
    return figures


def lms_figures(corner, bands, delays, folder, seeds=SEEDS):
    """One row a run over the LMS channels, k preset 40% high and low, and the seeds: the gain error, settling time
    and lock time."""
    rows = []
    length = LMS_CYCLES * REFERENCE_PERIOD_PS * 1e-6
    for channel in LMS_CHANNELS:
        for sign in (1, -1):
            for seed in seeds:
                name = f"lms_{channel:g}_{'high' if sign > 0 else 'low'}_seed{seed}".replace(".", "p")
                keys = loop_keys(bands, delays, channel, sign * LMS_PRESET_ERROR, seed=seed)
                figures = run_model(corner, run_text(**keys), folder, name)
                row = {"run": name, "channel": channel, "seed": seed,
                       "gain_error_pct": figure(figures, "lms_gain_error_pct", name),
                       "settle_us": reached(figures, "lms_settle_us", name, length, "LMS settling"),
                       "lock_time_us": reached(figures, "lock_time_us", name, length, "lock")}
                print(f"* model {name}: N.frac {channel:g}, seed {seed}, gain error {row['gain_error_pct']:.3g}%, "
                      f"settled at {row['settle_us']:.3g} us, first lock at {row['lock_time_us']:.3g} us")
                rows.append(row)
    return rows


def cold_start(corner, folder, channel=DEFAULT_CHANNEL, cycles=LOCK_CYCLES, name="cold_start", seed=SEED):
    band, fine, k = RESET_PRESETS
    keys = {"channel": channel, "presets": 0, "preset_band": band, "preset_fine": fine, "preset_k": k,
            "phase_error_ps": 0, "step_ps": 0, "step_cycle": 1, "cycles": cycles, "seed": seed}
    return run_model(corner, run_text(**keys), folder, name)


def cold_start_figures(corner, delays, folder, channels=COLD_START_CHANNELS, seeds=SEEDS):
    """One row a start from reset over the channels and seeds: the logic's k at the end against the curve's k over
    the codes that the channel uses, the lock time and the error before calibration.

    k is read from the logic rather than from the ramps, because on an integer channel the residue stands still
    and the ramps tell nothing of k.
    """
    rows = []
    length = COLD_START_CYCLES * REFERENCE_PERIOD_PS * 1e-6
    for channel in channels:
        k_curve = k_in_use(delays, channel)
        for seed in seeds:
            name = f"cold_{channel:g}_seed{seed}".replace(".", "p")
            figures = cold_start(corner, folder, channel, COLD_START_CYCLES, name, seed)
            k_end = figure(figures, "k_register_end", name)
            # nan before calibration means that the run never checked a ramp, which a short run can show
            if "lms_precal_error_pct" not in figures:
                raise ModelError(f"{name}: the model printed no lms_precal_error_pct")
            row = {"run": name, "channel": channel, "seed": seed,
                   "gain_error_pct": 100 * (k_end - k_curve) / k_curve,
                   "lock_time_us": reached(figures, "lock_time_us", name, length, "lock"),
                   "precal_error_pct": figures["lms_precal_error_pct"]}
            print(f"* model {name}: N.frac {channel:g}, seed {seed}, k {k_end:.0f} at the end against {k_curve:.1f} "
                  f"({row['gain_error_pct']:.3g}%), first lock at {row['lock_time_us']:.3g} us")
            rows.append(row)
    return rows


def preset_release_figures(corner, bands, delays, folder, channels=PRESET_RELEASE_CHANNELS, seeds=SEEDS):
    """One row a preset start over the channels and seeds, with the presets of the channel and the divider released
    as the sequencer releases it: the lock time and whether the loop left tracking."""
    rows = []
    length = LOCK_CYCLES * REFERENCE_PERIOD_PS * 1e-6
    for channel in channels:
        for seed in seeds:
            name = f"release_{channel:g}_seed{seed}".replace(".", "p")
            keys = loop_keys(bands, delays, channel, seed=seed, cycles=LOCK_CYCLES, preset_release=1)
            figures = run_model(corner, run_text(**keys), folder, name)
            row = {"run": name, "channel": channel, "seed": seed,
                   "lock_time_us": reached(figures, "lock_time_us", name, length, "lock"),
                   "reacquisitions": figure(figures, "reacquisitions", name)}
            print(f"* model {name}: N.frac {channel:g}, seed {seed}, first lock at {row['lock_time_us']:.3g} us, "
                  f"{row['reacquisitions']:g} returns from tracking")
            rows.append(row)
    return rows


def figure(figures, key, name):
    """A figure of a model run, which must be there and be a number."""
    value = figures.get(key)
    if value is None:
        raise ModelError(f"{name}: the model printed no {key}")
    if not isinstance(value, float) or math.isnan(value):
        raise ModelError(f"{name}: {key} is {value}, not a figure")
    return value


def reached(figures, key, name, length, what):
    """A time figure of a run, or the run's length with a note where the model prints -1 (never reached)."""
    value = figure(figures, key, name)
    if value == -1:
        print(f"* model {name}: {what} was not reached within the run, so its length {length:g} us stands in")
        return length
    if value < 0:
        raise ModelError(f"{name}: {key} is {value}, not a time")
    return value


def pick_worst(rows, key, what, unit, magnitude=False):
    """The largest figure (or magnitude) under key over the rows, printed with its run; returns it and its row.
    Ties go to the first row."""
    worst = None
    for row in rows:
        value = row.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
            raise ModelError(f"{what}: run {row.get('run', '?')} has {value!r} for {key}, not a figure")
        size = abs(value) if magnitude else float(value)
        if worst is None or size > worst[0]:
            worst = (size, row)
    if worst is None:
        raise ModelError(f"{what}: no runs")
    size, row = worst
    print(f"* model worst {what}: {row[key]:.4g} {unit} in {row['run']} (N.frac {row['channel']:g}, seed {row['seed']}), "
          f"over {len(rows)} runs")
    return size, row


def read_edges(path):
    try:
        edges = np.loadtxt(path, ndmin=1) * 1e-12
    except (OSError, ValueError) as error:
        raise ModelError(f"can't read {path}: {error}") from None
    if edges.size < 1000 or np.any(np.diff(edges) <= 0):
        raise ModelError(f"{path}: too few output edges, or not in rising order")
    return edges


def spur_channels():
    """[(channel, cycles of edges)] of the spur sweep, in rising order."""
    found = {channel: SPUR_CYCLES for channel in SPUR_CHANNELS}
    for integer in SPUR_INTEGERS:
        for offset in SPUR_OFFSETS:
            for channel in (integer - offset, integer + offset):
                if SPUR_RANGE[0] <= channel <= SPUR_RANGE[1]:
                    found[channel] = SPUR_CYCLES if offset * SPUR_CYCLES >= 8 else SPUR_LONG_CYCLES
    return sorted(found.items())


def worst_spur(rows):
    """The row (channel, seed, tone dBc, other dBc) with the worst line, and that line in dBc."""
    if not rows:
        raise ModelError("the spur sweep has no runs")
    for row in rows:
        if len(row) != 4 or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in row):
            raise ModelError(f"a spur run gave no figures: {row}")
    worst = max(rows, key=lambda row: max(row[2], row[3]))
    return worst, max(worst[2], worst[3])


def spur_runs(corner, bands, delays, folder, seeds=SPUR_SEEDS):
    """(channel, seed, fractional tone dBc, worst other line dBc) of every channel of the sweep and seed, each
    channel entered by a channel change from SPUR_APPROACH further from its integer with LMS running."""
    from bench import spectrum
    rows = []
    for channel, cycles in spur_channels():
        near = round(channel)
        start = channel + SPUR_APPROACH if channel > near else channel - SPUR_APPROACH
        offset = abs(channel - near) / (REFERENCE_PERIOD_PS * 1e-12)
        for seed in seeds:
            name = f"spur_{channel:.8g}_seed{seed}".replace(".", "p")
            keys = loop_keys(bands, delays, start, cycles=SPUR_WRITE_CYCLE + SPUR_SETTLE_CYCLES + cycles,
                             write_cycle=SPUR_WRITE_CYCLE, write_channel=channel, seed=seed,
                             edges_from=SPUR_WRITE_CYCLE + SPUR_SETTLE_CYCLES,
                             measure_from=SPUR_WRITE_CYCLE + SPUR_SETTLE_CYCLES)
            figures = run_model(corner, run_text(**keys), folder, name, edges=True)
            edges = Path(folder) / f"{name}.edges"
            tone, other = spectrum.spur_lines(read_edges(edges), offset, lowest=offset / 2, highest=SPUR_HIGHEST)
            edges.unlink()
            print(f"* model {name}: fractional tone {tone:.3g} dBc, other lines up to {other:.3g} dBc, "
                  f"lock at end {figures['lock_at_end']:g}")
            rows.append((channel, seed, tone, other))
    return rows


def spur_figures(corner, bands, delays, folder, seeds=SPUR_SEEDS):
    """Worst line of each run of the spur sweep (dBc), with the worst fractional tone and the worst other line
    printed apart."""
    rows = spur_runs(corner, bands, delays, folder, seeds)
    for index, what in ((2, "fractional tone"), (3, "other line")):
        channel, seed, *levels = max(rows, key=lambda row: row[index])
        print(f"* model: worst {what} {levels[index - 2]:.3g} dBc at N.frac = {channel:.8g}, seed {seed}")
    (channel, seed, _tone, _other), worst = worst_spur(rows)
    print(f"* model: spur_worst_dbc {worst:.3g} dBc at N.frac = {channel:.8g}, seed {seed}, over {len(rows)} runs")
    return [max(tone, other) for _channel, _seed, tone, other in rows]


JITTER_CHANNEL = 9.95
JITTER_SEEDS = (1, 2, 3, 4)
JITTER_SETTLE_CYCLES = 2048
JITTER_CYCLES = 65536
NOISE_KEYS = tuple(NOISE_FALLBACK) + ("dco_flicker_pole",)


def seed_jitter(values):
    """Rms jitter over seeds, each an rms over its own run, in the same unit."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ModelError(f"the jitter of a seed is missing or not a number: {values.tolist()}")
    return float(np.sqrt(np.mean(values ** 2)))


def corner_noise(path):
    """White period jitter (ps) and flicker poles [(tau_ns, rms_ps)] of a corner file."""
    white, poles = None, []
    for line in Path(path).read_text().splitlines():
        tokens = line.split("#")[0].split()
        if tokens[:1] == ["dco_white_ps"]:
            white = float(tokens[1])
        elif tokens[:1] == ["dco_flicker_pole"]:
            poles.append((float(tokens[1]), float(tokens[2])))
    return white, poles


def jitter_figures(corner, bands, delays, folder):
    """Jitter from 10 kHz to 50 MHz on the model's own output edges at JITTER_CHANNEL: the rms over seeded runs
    (an estimate), and the noiseless model's, which is the deterministic part."""
    from bench import spectrum
    from bench.noise_budget import CARRIER
    folder = Path(folder)

    def run(corner_path, seed, name):
        keys = loop_keys(bands, delays, JITTER_CHANNEL, cycles=JITTER_SETTLE_CYCLES + JITTER_CYCLES, seed=seed,
                         edges_from=JITTER_SETTLE_CYCLES, measure_from=JITTER_SETTLE_CYCLES)
        figures = run_model(corner_path, run_text(**keys), folder, name, edges=True)
        edges = folder / f"{name}.edges"
        value = spectrum.edge_jitter(read_edges(edges)) * 1e12
        edges.unlink()
        print(f"* model {name}: {value:.3g} ps from 10 kHz to 50 MHz over {JITTER_CYCLES} cycles, "
              f"lock losses {figures['lock_losses']:g}, lock at end {figures['lock_at_end']:g}")
        return value

    random = [run(corner, seed, f"jitter_seed{seed}") for seed in JITTER_SEEDS]
    quiet = folder / "corner_noiseless.txt"
    quiet.write_text("".join(line + "\n" for line in Path(corner).read_text().splitlines()
                             if not line.startswith(NOISE_KEYS)))
    figures = {"jitter_rms_ps": seed_jitter(random), "jitter_seed_spread_ps": max(random) - min(random),
               "jitter_deterministic_ps": run(quiet, SEED, "jitter_noiseless")}
    print(f"* model: jitter_rms_ps is an estimate, the rms over seeds {', '.join(map(str, JITTER_SEEDS))} of the "
          f"model's output edges at N.frac = {JITTER_CHANNEL} with its seeded noise; jitter_deterministic_ps is the "
          "same run without noise, the limit cycle, and is not random jitter")

    spectrum_path = find(folder.parent, ["noise_budget/phase_noise.csv"])
    white, poles = corner_noise(corner)
    if spectrum_path and poles:
        offsets, rate = budget_rate_psd(spectrum_path, CARRIER)
        figures["model_dco_spectrum_error_db"] = spectrum_error_db(offsets, rate, white, poles, 1e12 / CARRIER)
    else:
        print("* model: no budget spectrum or no flicker poles, so the DCO spectrum is not compared with the budget's")
    return figures


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def band_table_difference_pct(bands, reference):
    """Largest difference of two band tables at fine codes 0, 128 and 255, in percent of the reference."""
    if not reference or sorted(bands) != sorted(reference):
        raise ModelError(f"the band tables hold bands {sorted(bands)} and {sorted(reference)}")
    return max(abs(value - against) / against * 100 for band in reference
               for value, against in zip(bands[band], reference[band]))


def check_logic_corner(bands, path=LOGIC_CORNER, limit_pct=LOGIC_CORNER_BAND_LIMIT_PCT):
    """The band table difference of the logic bench's corner file from a band table measured at tt, or an error
    when it is over the limit, because the logic would then be judged on another DCO."""
    difference = band_table_difference_pct(read_corner(path)[0], bands)
    if difference > limit_pct:
        raise ModelError(f"the band table of {shown_path(path)} is up to {difference:.2f}% off the one measured "
                         f"at tt, against {limit_pct:g}%: run make logic-corner")
    return difference


def measure(session):
    spent = cpu_seconds()
    folder = session.run_folder("model")
    (folder / "corner.txt").write_text(measured_corner_text(session.folder, session.vdd, session.temp))
    corner = folder / "corner.txt"
    bands, delays = read_corner(corner)
    figures = {}
    if session.corner == "tt":
        figures["logic_corner_band_error_pct"] = check_logic_corner(bands)

    lms = lms_figures(corner, bands, delays, folder)
    starts = cold_start_figures(corner, delays, folder)
    figures["lms_gain_error_pct"] = pick_worst(lms + starts, "gain_error_pct", "LMS gain error", "%", magnitude=True)[0]
    figures["lms_settle_us"] = pick_worst(lms, "settle_us", "LMS settling", "us")[0]
    releases = preset_release_figures(corner, bands, delays, folder)
    figures["preset_release_lock_us"] = pick_worst(releases, "lock_time_us", "lock time of a released preset start",
                                                   "us")[0]
    figures["lock_time_us"] = pick_worst(lms + starts + releases, "lock_time_us", "lock time", "us")[0]
    figures["lms_precal_error_pct"] = next(row["precal_error_pct"] for row in starts
                                           if row["channel"] == DEFAULT_CHANNEL and row["seed"] == SEED)
    sys.stdout.flush()
    figures["spur_worst_dbc"] = max(spur_figures(corner, bands, delays, folder))
    figures.update(jitter_figures(corner, bands, delays, folder))
    figures["model_cpu_s"] = cpu_seconds() - spent
    return figures


# The loop bench's settling sequence on the model

def settling_edges(session, folder=None, presets=None, latency=None):
    """Per-cycle edge errors (s) of the loop's settling sequence on the model, with its corner file written
    from the block runs in folder (by default the session's own), and the presets (band, fine, k) it used.

    presets and latency (s, DCO edge to divided edge) replace those the corner file would take from the
    block runs. NaN marks a cycle without a DTC trip near its reference edge.
    """
    folder = Path(folder or session.folder)
    notes = []
    out = session.run_folder("model_settling")
    text = corner_text(folder, session.vdd, session.temp, notes)

    # The settling run is a noiseless transient whose DCO steps at once, so the model's is too
    quiet = tuple(NOISE_FALLBACK) + ("fine_step_instant", "fine_step_tau_ns")
    lines = [line for line in text.splitlines() if not line.startswith(quiet)]
    if latency is not None:
        lines = [line for line in lines if not line.startswith("divider_latency_ps")]
        lines.append(f"divider_latency_ps {latency * 1e12:.2f}")
    (out / "corner.txt").write_text("".join(line + "\n" for line in lines))
    for note in notes:
        print(f"* model settling: {note}")
    bands, delays = read_corner(out / "corner.txt")
    keys = {}
    for line in SETTLING_RUN.read_text().splitlines():
        tokens = line.split("#")[0].split()
        if tokens:
            keys[tokens[0]] = tokens[1]
    band, fine = preset_for(bands, float(keys["channel"]))
    k = int(round(k_in_use(delays, float(keys["channel"]))))
    if presets is not None:
        band, fine, k = presets
    # LMS is off in the settling run, so that k stays at the preset through the step
    keys.update(preset_band=band, preset_fine=fine, preset_k=k, seed=SEED, lms=0)
    figures = run_model(out / "corner.txt", run_text(**keys), out, "settling")
    data = np.genfromtxt(out / "settling.csv", delimiter=",", names=True)
    if data.size != int(keys["cycles"]) or figures["cycles"] != data.size:
        raise ModelError(f"the settling run wrote {data.size} cycles, expected {keys['cycles']}")
    return data["edge_error_ps"] * 1e-12, (band, fine, k)


# Corner file for the logic bench, and the channel sweep

def write_logic_corner(folder, target, run_name):
    text = measured_corner_text(folder, 1.8, 27.0)
    header = [f"# Generated by `python3 -m bench.model logic-corner` (make logic-corner) from the tt block run {run_name}.",
              "# Rerun that target to refresh it, rather than editing it."]
    Path(target).write_text("\n".join(header) + "\n" + text)


SWEEP_STEP = 0.125
LOCK_LIMIT_US = 10.0


def sweep_targets(bands, low=8.0, high=10.0):
    """Channels from low to high in eighth-band steps, the band step taken near each channel."""
    middles = np.array([bands[band][1] for band in range(BANDS)])
    channels = [low]
    while channels[-1] < high:
        frequency = channels[-1] * 100
        index = int(np.clip(np.searchsorted(middles, frequency), 1, BANDS - 1))
        channels.append(channels[-1] + SWEEP_STEP * (middles[index] - middles[index - 1]) / 100)
    channels[-1] = high
    return channels


def sweep_verdicts(rows):
    """(held, late, misses) of sweep rows (corner, channel, lock time in us, lock at end, cycles in the window):
    held locked and stayed in the window for 100 cycles, late held but locked after the limit, misses the rest and late."""
    held = [row for row in rows if row[2] >= 0 and row[3] == 1 and row[4] >= 100]
    late = [row for row in held if row[2] > LOCK_LIMIT_US]
    return held, late, [row for row in rows if row not in held] + late


def sweep_summary(rows):
    """{corner: (channels, mean lock time, latest lock time)} over the channels that declared lock, in us."""
    summary = {}
    for corner in dict.fromkeys(row[0] for row in rows):
        times = [row[2] for row in rows if row[0] == corner and row[2] >= 0]
        count = sum(row[0] == corner for row in rows)
        summary[corner] = (count, float(np.mean(times)) if times else math.nan, max(times) if times else math.nan)
    return summary


def shown_path(path):
    """A run folder as the sweep's note names it: relative to the project when it is inside it."""
    path = Path(path)
    if path.is_absolute() and path.is_relative_to(ROOT):
        return path.relative_to(ROOT)
    return path


def channel_sweep(runs, target, work):
    """Cold starts over the channels at each corner, from the block runs in runs; returns the misses."""
    rows, corners = [], []
    for run in runs:
        corner_name = Path(run).name
        notes = []
        corner = Path(work) / corner_name / "corner.txt"
        corner.parent.mkdir(parents=True, exist_ok=True)
        corner.write_text(corner_text(run, 1.8, 27.0, notes))
        for note in notes:
            print(f"* {corner_name}: {note}")
        corners.append((corner_name, run, notes))
        bands, _ = read_corner(corner)
        for index, channel in enumerate(sweep_targets(bands)):
            figures = cold_start(corner, Path(work) / corner_name, channel=round(channel, 5), name=f"channel_{index}")
            rows.append((corner_name, channel, figures["lock_time_us"], figures["lock_at_end"], figures["locked_cycles"]))
    held, late, misses = sweep_verdicts(rows)
    lines = ["# Model channel sweep",
             "",
             "Generated by `make channel-sweep` (`python3 -m bench.model channel-sweep`), which starts the model from reset",
             "at each channel from 8.0 to 10.0 in eighth-band steps, with corner files written from these block runs:",
             ""]
    for name, path, notes in corners:
        lines.append(f"- {name}: `{shown_path(path)}`"
                     + (f", where {'; '.join(notes)}" if notes else ""))
    lines += ["", f"{len(held)} of {len(rows)} channels locked and held lock to the end of "
              f"{LOCK_CYCLES} cycles, with at least 100 cycles in the ±100 ps window before the end, and "
              f"{len(late)} of those declared lock later than the specification's {LOCK_LIMIT_US:g} us. A lock time of "
              "−1 means that lock was never declared.", "",
              "| Corner | Channels | Mean lock time (us) | Latest lock (us) |", "|---|---|---|---|"]
    lines += [f"| {name} | {count} | {mean:.3g} | {latest:.3g} |" for name, (count, mean, latest) in sweep_summary(rows).items()]
    lines += ["",
              "| Corner | Channel | Lock time (us) | Lock at end | Cycles in the window at the end |", "|---|---|---|---|---|"]
    lines += [f"| {name} | {channel:.5f} | {time:.3g} | {int(end)} | {int(locked)} |"
              for name, channel, time, end, locked in rows]
    Path(target).write_text("\n".join(lines) + "\n")
    return misses


def main(argv):
    if len(argv) == 4 and argv[1] == "logic-corner":
        try:
            write_logic_corner(Path(argv[2]), Path(argv[3]), argv[2])
        except ModelError as error:
            print(f"logic-corner failed: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) >= 4 and argv[1] == "channel-sweep":
        misses = channel_sweep(argv[3:], Path(argv[2]), ROOT / "build" / "model" / "channel_sweep")
        print(f"channel_sweep_misses = {len(misses)}")
        return 0
    print("usage: python3 -m bench.model logic-corner BLOCK_RUN OUT | channel-sweep OUT BLOCK_RUN...", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Writes doc/datasheet.md from a sign-off run folder, the plan's budgets, the noise budget and the crossings.

usage: python3 doc/datasheet.py LABEL [--run FOLDER] [--dtc-run REPORT] [--out FILE] [--readme README]
"""

import argparse
import csv
import json
import math
import os
import re
import shlex
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "laitro.toml"
RUN = ROOT / "build" / "signoff" / "laitro"
DTC_RUN = ROOT / "build" / "signoff" / "dtc" / "report.json"
OUT = ROOT / "doc" / "datasheet.md"
README = ROOT / "README.md"
CROSSINGS = ROOT / "doc" / "crossings.csv"
NETLISTS = [ROOT / "build" / "netlist", ROOT / "spice"]
STDCELL_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"^(met|missed|measured|not measured)( on the [a-z ]+?)?( \((stretch|pending|out of reach)\))?$")
SAMPLE = re.compile(r"^(?P<corner>\S+) sample (?P<sample>\d+)$")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")

# The specification's operating range
CONDITIONS = [
    ("Supply (vdda, vccd)", "1.71 to 1.89 V, 1.8 V nominal"),
    ("Temperature", "-40 to 125 °C"),
    ("Reference (ref_in)", "100 MHz"),
    ("Output (clk_out)", "0.8 to 1.0 GHz into 0.5 pF"),
    ("Channel word", "N.frac from 8.0 to 10.0 in 4.16 fixed point, steps of 1.53 kHz"),
]

# The plan's budgets and design figures that the benches print beside the rows: label, bench, figure, least,
# greatest, limit text, source
PLAN = [
    ("DCO start error from 50 ns on (%)", "blocks", "dco_start_error_pct", None, 0.2, "plan: 0.2", "schematic, DCO bench"),
    ("DCO error 50 ns after a 38-LSB step (% of the step)", "blocks", "dco_fine_step_error_pct", None, 2, "plan: 2",
     "schematic, DCO bench"),
    ("DCO gain near 1 GHz (MHz per LSB)", "blocks", "dco_kdco_mhz_per_lsb", 0.4, 0.5, "plan: 0.4 to 0.5",
     "schematic, DCO bench"),
    ("Bias settling with its loads (us)", "blocks", "bias_settle_us", None, 0.5, "plan: 0.5", "schematic, bias bench"),
    ("DTC INL over the codes in use (LSB)", "blocks", "dtc_inl_used_lsb", None, 1, "plan: 1", "DTC bench"),
    ("DTC LSB (ps)", "blocks", "dtc_lsb_ps", 5.5, 8, "plan: 5.5 to 8", "DTC bench"),
    ("DTC delay at code 0 (ps)", "blocks", "dtc_t0_ps", None, 2000, "plan: 2000", "DTC bench"),
    ("DTC ramp from code 0 (ps)", "blocks", "dtc_ramp_ps", 1560, None, "plan: at least 1560", "DTC bench"),
    ("DTC start of the top code in use (share of the ramp)", "blocks", "dtc_top_start", None, 0.8, "plan: 0.8",
     "DTC bench"),
    ("DTC memory, code 0 after 255 against after 0 (ps)", "blocks", "dtc_memory_ps", -2, 2, "plan: 2", "DTC bench"),
    ("Divider count errors, moduli 8 to 15", "blocks", "divider_count_errors", None, 0, "plan: 0",
     "schematic, divider bench"),
    ("Divider retiming margin (% of the DCO period)", "blocks", "divider_retime_margin_pct", 25, None,
     "plan: at least 25", "schematic, divider bench"),
    ("Wrong decisions in the DTC-plus-BBPD sweep", "blocks", "phase_sweep_wrong_decisions", None, 0, "plan: 0",
     "phase sweep"),
    ("Clock buffer duty cycle, least (%)", "blocks", "clkbuf_duty_pct_min", 45, None, "plan: 45 to 55",
     "schematic, buffer bench"),
    ("Clock buffer duty cycle, greatest (%)", "blocks", "clkbuf_duty_pct_max", None, 55, "plan: 45 to 55",
     "schematic, buffer bench"),
    ("Transistor run start, against its +10 ps aim (ps)", "loop", "loop_transistor_start_error_ps", -20, 20,
     "plan: 20", "schematic, transistor run"),
    ("Latest lock of a preset start with the divider released as the sequencer releases it, part of the lock row (us)",
     "blocks", "preset_release_lock_us", None, None, "printed", "model"),
    ("Detector lock point in the settling run (ps)", "loop", "loop_detector_lock_point_ps", None, None, "printed",
     "schematic, settling run"),
]

# The plan's power budget at 1.0 GHz and tt, with the bench figure that measures each block
POWER = [
    ("DCO, near 1 GHz", "dco_power_mw", 4.0),
    ("Clock buffer into 0.5 pF", "clkbuf_power_mw", 3.0),
    ("DTC at 100 MHz", "dtc_power_mw", 3.0),
    ("Divider at 1 GHz", "divider_power_mw", 1.0),
    ("Bias", "bias_power_mw", 0.5),
    ("BBPD", "bbpd_power_mw", 0.2),
    ("PFD", "pfd_power_mw", 0.1),
    ("Reference buffer", "refbuf_power_mw", 0.1),
]

# The plan's jitter budget (ps rms, 10 kHz to 50 MHz) against the noise budget's shares, by source
JITTER = [
    ("DCO phase noise inside the loop", ["dco"], 6.0),
    ("Bang-bang quantization", ["bang_bang_quantization"], 4.0),
    ("DTC noise and quantization", ["dtc", "dtc_quantization"], 2.2),
    ("LMS and modulator residue", [], 2.0),
    ("Reference", ["reference"], 0.5),
    ("Detector", ["detector"], None),
]

# Analog blocks of the top level and the cells whose layout would make them measured
BLOCKS = {
    "xdco": "DCO", "xbuf": "Clock buffer", "xdtc": "DTC", "xdiv": "Divider", "xbias": "Bias",
    "xbbpd": "BBPD", "xpfd": "PFD", "xref": "Reference buffer",
}
ANALOG_TOP = "laitro_analog"
# An assumed ratio of a drawn block's area to its device area, for wells, guard rings, spacing and wiring. The
# area table prints the drawn DTC's estimate beside its measured area, so the ratio can be checked there.
AREA_FACTOR = 3.0
# Diffusion beside each gate (um), and the spacing that a MIM plate needs to its neighbour (um)
DIFFUSION = 0.29
MIM_SPACING = 1.2
LOGIC_AREA = ["area_um2", "logic_area_um2", "design_area_um2", "core_area_um2", "die_area_um2"]

PLOTS = [
    ("DCO tuning curves at tt, ss and ff", "plots/dco_tuning.png", "doc/plots/dco_tuning.py"),
    ("Lock from reset on the model at tt, ss and ff", "plots/lock_from_reset.png", "doc/plots/lock_from_reset.py"),
    ("Edge error of the settling run at tt, ss and ff", "lock_transient.png", "doc/plots/lock_transient.py"),
    ("Phase noise by source at tt, an estimate", "phase_noise.png", "doc/plots/phase_noise.py"),
    ("The DTC's layout", "plots/dtc_layout.png", "doc/plots/dtc_layout.py"),
]


class DatasheetError(Exception):
    pass


# Inputs

def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"can't read {path}: {error}") from None


def read_config(path=CONFIG, root=ROOT):
    """Rows, corners and drawn cells of a configuration and the files it includes."""
    config = read_toml(path)
    includes = config.get("include", [])
    parts = [config] + [read_toml(Path(root) / name) for name in ([includes] if isinstance(includes, str) else includes)]
    rows = [row for part in parts for row in part.get("spec", [])]
    corners = [corner for part in parts for corner in part.get("corner", [])]
    if not rows or not corners:
        raise DatasheetError(f"{path} and its includes hold no rows or no corners")
    for row in rows:
        missing = {"name", "figure", "about"} - set(row)
        if missing or "." not in row["figure"]:
            raise DatasheetError(f"row {row.get('name', '?')} lacks {', '.join(sorted(missing)) or 'a BENCH.FIGURE'}")
    cells = [cell for part in parts for cell in part.get("cell", [])]
    drawn = {cell["name"] for cell in cells if cell.get("layout")}
    if any(part.get("library", {}).get("layout") for part in parts):
        drawn |= set(parts[0].get("library", {}).get("cells", []))
    return rows, corners, drawn


def markdown_rows(lines, what):
    """The cells of a markdown table's lines, header first, without the separator line."""
    table = []
    for number, line in enumerate(lines):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{what}: line {number + 1} is not a table line: {line!r}")
        cells = [cell.strip() for cell in line[1:-1].split("|")]
        if number == 1:
            if not all(re.fullmatch(r":?-+:?", cell) for cell in cells):
                raise DatasheetError(f"{what}: the second line must separate the header")
            continue
        table.append(cells)
    if len(table) < 1:
        raise DatasheetError(f"{what}: no table")
    width = len(table[0])
    for cells in table:
        if len(cells) != width:
            raise DatasheetError(f"{what}: a line has {len(cells)} cells against the header's {width}")
    return table


def read_status(path, rows):
    """{row name: status} from signoff's spec/table.md, whose rows are named by their 'about' text."""
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error}") from None
    table = markdown_rows(lines, str(path))
    if table[0] != TABLE_HEADER:
        raise DatasheetError(f"{path}: expected the columns {', '.join(TABLE_HEADER)}")
    by_about = {row["about"]: row for row in rows}
    found = {}
    for cells in table[1:]:
        row = by_about.get(cells[0])
        if row is None:
            raise DatasheetError(f"{path}: no row of the specification reads {cells[0]!r}")
        if not STATUS.match(cells[7]):
            raise DatasheetError(f"{path}: row {row['name']} has the status {cells[7]!r}")
        if cells[3] != row.get("unit", ""):
            raise DatasheetError(f"{path}: row {row['name']} is in {cells[3]!r}, not {row.get('unit', '')!r}")
        for cell in (cells[2], cells[5], cells[6]):
            if cell:
                number(cell, f"{path}: row {row['name']}")
        found[row["name"]] = cells[7]
    missing = [row["name"] for row in rows if row["name"] not in found]
    if missing:
        raise DatasheetError(f"{path} lacks the rows {', '.join(missing)}")
    return found


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{what}: {text!r} is not a finite number")
    return value


def read_values(path, rows, corners):
    """{(row name, corner): [(value, netlist), ...]} from signoff's spec/values.csv, samples of a corner together."""
    names = {row["name"]: row for row in rows}
    corner_names = {corner["name"] for corner in corners}
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: expected the header {','.join(VALUES_HEADER)}")
    found = {}
    for number_, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}: line {number_} has {len(line)} fields")
        name, where, value, unit, netlist = line
        row = names.get(name)
        if row is None:
            raise DatasheetError(f"{path}: line {number_} names no row of the specification ({name!r})")
        sample = SAMPLE.match(where)
        corner = sample.group("corner") if sample else where
        if corner not in corner_names:
            raise DatasheetError(f"{path}: line {number_} is at {where!r}, no corner of the configuration")
        if unit != row.get("unit", ""):
            raise DatasheetError(f"{path}: line {number_} is in {unit!r}, not {row.get('unit', '')!r}")
        if netlist not in ("configured", "schematic", "extracted", "layout"):
            raise DatasheetError(f"{path}: line {number_} has the netlist {netlist!r}")
        found.setdefault((name, corner), []).append((number(value, f"{path}: line {number_}"), netlist))
    return found


def read_figures(path):
    """{name: value} of the 'name = number' lines of a bench's log; other lines are the bench's own messages."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error}") from None
    figures = {}
    for line in text.splitlines():
        found = FIGURE_LINE.match(line.strip())
        if found:
            if found.group(1) in figures:
                raise DatasheetError(f"{path}: {found.group(1)} is printed twice")
            figures[found.group(1)] = number(found.group(2), f"{path}: {found.group(1)}")
    if not figures:
        raise DatasheetError(f"{path}: no figures")
    return figures


def bench_figures(run, bench, corners):
    """{corner: figures} of one bench in a run folder, from each corner's command.log."""
    return {corner: read_figures(Path(run) / "spec" / bench / corner / "command.log") for corner in corners}


def read_crossings(path=CROSSINGS):
    """(corners in order, {(block, figure): {corner: value}}, {block: commits}, failures) from doc/crossings.csv."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error}") from None
    header = ["block", "corner", "commit", "name", "value", "failure"]
    if not lines or lines[0] != header:
        raise DatasheetError(f"{path}: expected the header {','.join(header)}")
    corners, values, commits, failures = [], {}, {}, []
    for index, line in enumerate(lines[1:], start=2):
        if len(line) != len(header):
            raise DatasheetError(f"{path}: line {index} has {len(line)} fields")
        block, corner, commit, name, value, failure = line
        if not block or not corner or not commit:
            raise DatasheetError(f"{path}: line {index} lacks its block, corner or commit")
        if corner not in corners:
            corners.append(corner)
        commits.setdefault(block, set()).add(commit)
        if name:
            values.setdefault((block, name), {})[corner] = number(value, f"{path}: line {index}")
        elif failure:
            failures.append((block, corner, failure))
        else:
            raise DatasheetError(f"{path}: line {index} holds neither a figure nor a failure")
    return corners, values, commits, failures


def readme_tables(path=README):
    """{section heading: its first table's lines} of the README."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error}") from None
    tables, section, index = {}, None, 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("## "):
            section = line[3:].strip()
        elif line.startswith("|") and section and section not in tables:
            end = index
            while end < len(lines) and lines[end].startswith("|"):
                end += 1
            tables[section] = (index, end, lines[index:end])
            index = end
            continue
        index += 1
    return tables


def readme_intro(path=README):
    """The README's first paragraph, which says what the IP is."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error}") from None
    paragraphs = [part.strip() for part in text.split("\n\n")]
    if len(paragraphs) < 2 or not paragraphs[0].startswith("# "):
        raise DatasheetError(f"{path} does not begin with a title and a paragraph")
    return " ".join(paragraphs[1].split())


def read_dtc_area(path):
    """The drawn DTC's area (um2) from the DTC configuration's report.json, or None when there is no such run."""
    if not Path(path).exists():
        return None
    try:
        report = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"can't read {path}: {error}") from None
    found = [report.get("figures", {})] + [check.get("figures", {}) for check in report.get("checks", {}).values()]
    for figures in found:
        if "dtc.area_um2" in figures:
            return number(str(figures["dtc.area_um2"]), f"{path}: dtc.area_um2")
    raise DatasheetError(f"{path} has no figure dtc.area_um2")


# Area estimate from the netlists

def subcircuits(folders):
    """{name: [(instance, model or subcircuit, parameters)]} of every .subckt in the .spice files of the folders."""
    found = {}
    for folder in folders:
        for path in sorted(Path(folder).glob("*.spice")):
            lines = []
            for line in path.read_text().splitlines():
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:]
                else:
                    lines.append(line)
            current = None
            for line in lines:
                words = line.split()
                if not words:
                    continue
                keyword = words[0].lower()
                if keyword == ".subckt":
                    current = found.setdefault(words[1], [])
                elif keyword == ".ends":
                    current = None
                elif current is not None and keyword[0] in "xc":
                    try:
                        tokens = shlex.split(line)
                    except ValueError:
                        raise DatasheetError(f"{path}: can't read {line!r}") from None
                    parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
                    plain = [token for token in tokens[1:] if "=" not in token]
                    current.append((words[0].lower(), plain[-1] if keyword[0] == "x" else None, parameters))
    return found


def micro(text):
    return number(str(text).strip("'"), "a device size")


def device_area(model, parameters, cells):
    """Area (um2) of one device: gate and diffusion of a MOSFET, a MIM plate with its spacing, a resistor's body,
    or a standard cell's outline."""
    if model.startswith("sky130_fd_sc_hd__"):
        if model not in cells:
            raise DatasheetError(f"no LEF size for {model}")
        return cells[model]
    width, length = micro(parameters.get("W", 0)), micro(parameters.get("L", 0))
    if "cap_mim" in model:
        return (width + MIM_SPACING) * (length + MIM_SPACING)
    if "fet" in model:
        return width * (length + 2 * DIFFUSION)
    if "res_" in model:
        return width * length
    raise DatasheetError(f"no area rule for {model}")


def cell_areas(lef):
    """{cell: area in um2} from a LEF's SIZE lines."""
    try:
        text = Path(lef).read_text()
    except OSError as error:
        raise DatasheetError(f"can't read {lef}: {error}") from None
    found = {}
    for name, width, height in re.findall(r"MACRO (\S+).*?SIZE ([\d.]+) BY ([\d.]+)", text, re.S):
        found[name] = float(width) * float(height)
    return found


def flat_area(name, circuits, cells, seen=()):
    """Device area (um2) of a subcircuit with everything below it, each instance counted m times."""
    if name in seen:
        raise DatasheetError(f"{name} contains itself")
    total = 0.0
    for _instance, model, parameters in circuits[name]:
        if model is None:
            continue
        count = micro(parameters.get("m", 1))
        if model in circuits:
            total += count * flat_area(model, circuits, cells, seen + (name,))
        else:
            total += count * device_area(model, parameters, cells)
    return total


def estimated_areas(folders, lef):
    """{block: device area (um2)} of each analog block of the top level."""
    circuits = subcircuits(folders)
    if ANALOG_TOP not in circuits:
        raise DatasheetError(f"no subcircuit {ANALOG_TOP} in {', '.join(str(folder) for folder in folders)}")
    cells = cell_areas(lef)
    areas = {}
    for instance, model, _parameters in circuits[ANALOG_TOP]:
        if instance in BLOCKS:
            if model not in circuits:
                raise DatasheetError(f"{instance} of {ANALOG_TOP} is a {model}, which no netlist defines")
            areas[BLOCKS[instance]] = flat_area(model, circuits, cells)
    missing = [block for block in BLOCKS.values() if block not in areas]
    if missing:
        raise DatasheetError(f"the top level lacks {', '.join(missing)}")
    return areas


# Tables

def shown(value):
    """A figure with three significant digits, whole numbers from 1000 up."""
    if value is None:
        return ""
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.3g}"


def misses(value, row):
    """Whether value lies outside the row's min or max."""
    return ("min" in row and not value >= row["min"]) or ("max" in row and not value <= row["max"])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {shown(row['min'])}")
    if "max" in row:
        parts.append(f"at most {shown(row['max'])}")
    text = " and ".join(parts) or "printed"
    if row.get("stretch") and parts:
        text = f"stretch: {text}"
    if row.get("corners") and len(row["corners"]) == 1:
        text += f" ({row['corners'][0]})"
    return text


def row_label(row):
    about = re.sub(r"\s*\([^()]*\)\s*$", "", row["about"]).strip()
    return f"{about} ({row['unit']})" if row.get("unit") else about


def described_bench(row):
    found = re.search(r"\(([^()]*)\)\s*$", row["about"])
    if not found:
        return ""
    words = [part.strip() for part in found.group(1).split(",")]
    return ", ".join(word for word in words[1:] if word)


def source(row, netlists, drawn):
    """Whether a row's figures come from the model, the schematic, the extracted layout or the logic."""
    bench = row["figure"].split(".")[0]
    about = row["about"]
    if bench == "logic":
        return "logic, Icarus reset test" if "Icarus" in about else "model with the real logic"
    if bench == "flow":
        return "routed logic"
    if "(model estimate" in about:
        return "model estimate, noise budget"
    if "(model and schematic" in about:
        kind = "model and schematic"
    elif "(model" in about:
        return "model"
    else:
        kind = None
    figure = row["figure"].split(".")[1]
    cell = "dtc" if figure.startswith("dtc_") else "dco_stage" if figure.startswith("dco_") else None
    # signoff calls a run of kind models "schematic" while any cell is, so a drawn cell's own rows are named here
    if netlists & {"extracted", "layout"} or (cell is not None and cell in drawn):
        circuit = "extracted"
    elif not drawn or cell is not None:
        circuit = "schematic"
    else:
        circuit = "schematic with the extracted " + ", ".join(sorted(drawn))
    kind = kind or circuit
    bench_text = described_bench(row) if kind != "model and schematic" else ""
    return f"{kind}, {bench_text}" if bench_text else kind


def row_cells(row, values, corners, status, drawn):
    """The results table's cells of one row: label, limit, a value a corner, status and source."""
    cells, netlists = [], set()
    for corner in corners:
        found = values.get((row["name"], corner), [])
        netlists |= {netlist for _value, netlist in found}
        if not found:
            cells.append("")
        elif len(found) == 1:
            cells.append(shown(found[0][0]))
        else:
            numbers = [value for value, _netlist in found]
            worst = max(numbers) if "max" in row else min(numbers)
            cells.append(f"{shown(worst)} (worst of {len(found)})")
    label = row_label(row)
    if row.get("samples"):
        label += f", {row['samples']} mismatch samples"
    return [label, limit_text(row)] + cells + [status, source(row, netlists, drawn)]


def plan_cells(entry, figures, corners):
    label, bench, name, least, greatest, limit, where = entry
    cells, values = [], []
    for corner in corners:
        found = figures.get(bench, {}).get(corner, {})
        if name not in found:
            raise DatasheetError(f"the {bench} bench printed no {name} at {corner}")
        values.append(found[name])
        cells.append(shown(found[name]))
    if least is None and greatest is None:
        status = "printed"
    else:
        inside = all((least is None or value >= least) and (greatest is None or value <= greatest) for value in values)
        status = "within plan" if inside else "outside plan"
    return [label, limit] + cells + [status, where]


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(cells) + " |" for cells in lines]
    return text


def results_table(rows, values, status, figures, corners, drawn):
    lines = [row_cells(row, values, corners, status[row["name"]], drawn) for row in rows]
    lines += [plan_cells(entry, figures, corners) for entry in PLAN]
    return table(["Row or figure", "Limit", *corners, "Status", "From"], lines)


def power_table(figures, corners):
    lines, totals = [], [0.0] * len(corners)
    for label, name, budget in POWER:
        cells = []
        for index, corner in enumerate(corners):
            value = figures["blocks"][corner].get(name)
            if value is None:
                raise DatasheetError(f"the blocks bench printed no {name} at {corner}")
            totals[index] += value
            cells.append(f"{value:.2f}")
        lines.append([label, f"{budget:.1f}"] + cells)
    lines.append(["Sum of the block benches", f"{sum(budget for *_rest, budget in POWER):.1f}"]
                 + [f"{total:.2f}" for total in totals])
    loop = []
    for corner in corners:
        value = figures["loop"][corner].get("analog_power_mw")
        if value is None:
            raise DatasheetError(f"the loop bench printed no analog_power_mw at {corner}")
        loop.append(f"{value:.2f}")
    lines.append(["Closed loop on transistors, all blocks", "12 (limit, tt)"] + loop)
    return table(["Block", "Budget (mW)", *(f"{corner} (mW)" for corner in corners)], lines)


def area_table(estimates, dtc_area, logic_area):
    lines, total = [], 0.0
    for block, area in estimates.items():
        if block == "DTC" and dtc_area is not None:
            lines.append([block, f"{dtc_area:,.0f}", f"measured, drawn in Magic (device estimate {AREA_FACTOR * area:,.0f})"])
            total += dtc_area
        else:
            lines.append([block, f"{AREA_FACTOR * area:,.0f}", "estimate from the schematic"])
            total += AREA_FACTOR * area
    if logic_area is not None:
        name, value = logic_area
        lines.append(["Logic", f"{value:,.0f}", f"measured, routed ({name})"])
        total += value
    else:
        lines.append(["Logic", "", "not routed in this run"])
    lines.append(["Total", f"{total:,.0f}", "" if logic_area is not None else "without the logic"])
    return table(["Block", "Area (um²)", "How"], lines)


def jitter_table(tt):
    # noise_share_dco_GROUP_ps splits the DCO's share by device group, which the DCO line already holds
    shares = {key[len("noise_share_"):-len("_ps")]: value for key, value in tt.items()
              if key.startswith("noise_share_") and key.endswith("_ps")}
    shares = {name: value for name, value in shares.items() if not name.startswith("dco_")}
    if not shares or "jitter_rms_ps" not in tt:
        raise DatasheetError("the blocks bench at tt printed no jitter_rms_ps or no noise_share_*_ps")
    lines, used = [], set()
    for label, names, budget in JITTER:
        found = [shares[name] for name in names if name in shares]
        used |= set(names)
        estimate = f"{math.sqrt(sum(value ** 2 for value in found)):.2f}" if found else "not modelled"
        lines.append([label, "" if budget is None else f"{budget:g}", estimate])
    for name in sorted(set(shares) - used):
        lines.append([name.replace("_", " "), "", f"{shares[name]:.2f}"])
    lines.append(["Total, root sum of squares of the budget", "7.8", f"{tt['noise_linear_jitter_ps']:.2f} (linearised)"
                   if "noise_linear_jitter_ps" in tt else ""])
    lines.append(["Seeded run of the loop (the row)", "20", f"{tt['jitter_rms_ps']:.2f}"])
    if "noise_limit_cycle_ps" in tt:
        lines.append(["Noiseless limit cycle, deterministic", "", f"{tt['noise_limit_cycle_ps']:.2f}"])
    return table(["Source", "Budget (ps rms)", "Estimate at tt (ps rms)"], lines)


def crossings_table(rows, crossings):
    corners, values, commits, failures = crossings
    figures = {row["figure"].split(".", 1)[1]: row for row in rows if row["figure"].startswith("blocks.")}
    plan = {entry[2]: entry for entry in PLAN if entry[1] == "blocks"}
    lines = []
    missed = []
    for (block, name), found in values.items():
        if name in figures:
            label, limit = row_label(figures[name]), limit_text(figures[name])
        elif name in plan:
            label, limit = plan[name][0], plan[name][5]
        else:
            continue
        cells = []
        for corner in corners:
            value = found.get(corner)
            binding = name in figures and not figures[name].get("stretch")
            if value is not None and binding and misses(value, figures[name]):
                missed.append(f"At {corner}, {label} reads {shown(value)} against {limit}.")
                cells.append(f"{shown(value)} (missed)")
            else:
                cells.append(shown(value))
        lines.append([label, limit] + cells + [block])
    if not lines:
        raise DatasheetError("the crossings hold no figure of a row or of the plan")
    text = table(["Row or figure", "Limit", *corners, "Block"], lines)
    text += [""] + (missed or ["Every row of the specification in this table holds at every crossing."])
    text += [""] + [f"The {block} runs were made on commit {', '.join(sorted(found))}."
                    for block, found in sorted(commits.items())]
    if failures:
        text += [""] + [f"At {corner} the {block} bench failed: {failure.rstrip('.')}." for block, corner, failure in failures]
    return text


def corner_table(corners):
    lines = []
    for corner in corners:
        passives = corner.get("res", "typical")
        lines.append([corner["name"], corner.get("process", ""), f"{corner['vdd']:g} V", f"{corner['temp']:g} °C",
                      passives])
    return table(["Corner", "Process", "Supply", "Temperature", "Passives"], lines)


# Document

def build(label, run=RUN, config=CONFIG, root=ROOT, readme=README, crossings=CROSSINGS, dtc_run=DTC_RUN,
          netlists=None, lef=None):
    """The datasheet's text and its results table's lines."""
    rows, corners, drawn = read_config(config, root)
    corner_names = [corner["name"] for corner in corners]
    spec = Path(run) / "spec"
    status = read_status(spec / "table.md", rows)
    values = read_values(spec / "values.csv", rows, corners)
    benches = sorted({entry[1] for entry in PLAN} | {"blocks", "loop"})
    figures = {bench: bench_figures(run, bench, corner_names) for bench in benches}
    logic_area = None
    flow_log = spec / "flow" / corner_names[0] / "command.log"
    if flow_log.exists():
        flow = read_figures(flow_log)
        names = [name for name in LOGIC_AREA if name in flow]
        if not names:
            raise DatasheetError(f"{flow_log} has none of {', '.join(LOGIC_AREA)}")
        logic_area = (names[0], flow[names[0]])
    if lef is None:
        lef = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELL_LEF
    estimates = estimated_areas(netlists or [Path(root) / "build" / "netlist", Path(root) / "spice"], lef)
    tables = readme_tables(readme)
    for section in ("Ports", "Registers"):
        if section not in tables:
            raise DatasheetError(f"{readme} has no table under '## {section}'")
    results = results_table(rows, values, status, figures, corner_names, drawn)

    text = [
        "# Laitro datasheet",
        "",
        f"Generated by `python3 doc/datasheet.py {label}` from the sign-off run {label}. Do not edit by hand.",
        "",
        readme_intro(readme),
        "",
        "## Operating conditions",
        "",
        *table(["Condition", "Range"], CONDITIONS),
        "",
        "Every row is held at three corners of process, supply and temperature, in which the passives follow the "
        "transistors.",
        "",
        *corner_table(corners),
        "",
        "## Ports",
        "",
        *tables["Ports"][2],
        "",
        "## Registers",
        "",
        *tables["Registers"][2],
        "",
        "## Results",
        "",
        f"Every figure comes from the sign-off run {label} (`signoff run`). \"Model\" figures come from the "
        "real-number model fitted to the block benches of the same run, \"schematic\" ones from transistor benches on "
        "the schematics, and \"extracted\" ones from the drawn layout's extracted netlist. Limits that begin with "
        "\"plan\" are the plan's budgets, which the benches print beside the rows of the specification.",
        "",
        *results,
        "",
        "## Power",
        "",
        "Each block's bench measures its own supply power. The plan's budget holds at 1.0 GHz and tt.",
        "",
        *power_table(figures, corner_names),
        "",
        "## Area",
        "",
        f"Blocks that are not drawn yet are estimated from their schematics: the gate and diffusion of every "
        f"transistor, each MIM plate with {MIM_SPACING:g} um of spacing, each resistor's body and each standard cell's "
        f"outline, times {AREA_FACTOR:g} for wells, guard rings, spacing and wiring.",
        "",
        *area_table(estimates, read_dtc_area(dtc_run), logic_area),
        "",
        "## Jitter",
        "",
        "The noise budget's figures are estimates, because ngspice has no periodic noise analysis and its devices are "
        "silent in a transient. The shares come from the loop linearised at the detector's gain, and the row's figure "
        "from a seeded run of the loop.",
        "",
        *jitter_table(figures["blocks"][corner_names[0]]),
        "",
        "## Crossings",
        "",
        "Each block's shortest bench ran once at the crossings of the specification's ranges, outside CI "
        "(`make crossings`, doc/crossings.md). The benches simulate the drawn DTC's extracted netlist and the other "
        "blocks' schematics.",
        "",
        *crossings_table(rows, read_crossings(crossings)),
        "",
        "## Plots",
        "",
    ]
    for caption, image, script in PLOTS:
        if (Path(root) / "doc" / image).exists():
            text += [f"![{caption}]({image})", "", f"Drawn by `{script}`.", ""]
        else:
            text += [f"{caption}: not drawn yet.", ""]
    return "\n".join(text).rstrip() + "\n", results


def replace_readme_table(path, results):
    """The README with the first table under '## Results' replaced by the datasheet's."""
    found = readme_tables(path)
    if "Results" not in found:
        raise DatasheetError(f"{path} has no table under '## Results'")
    start, end, _old = found["Results"]
    lines = Path(path).read_text().splitlines()
    return "\n".join(lines[:start] + results + lines[end:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the datasheet from a sign-off run folder.")
    parser.add_argument("label", help="the run's name, for example the commit of the CI run")
    parser.add_argument("--run", default=RUN, type=Path, help="the run folder of signoff/laitro.toml")
    parser.add_argument("--dtc-run", default=DTC_RUN, type=Path, help="report.json of the DTC's own configuration")
    parser.add_argument("--out", default=OUT, type=Path)
    parser.add_argument("--readme", type=Path, help="also write the results table into this README")
    args = parser.parse_args(argv)
    try:
        text, results = build(args.label, run=args.run, dtc_run=args.dtc_run)
        readme = replace_readme_table(args.readme, results) if args.readme else None
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    if readme is not None:
        args.readme.write_text(readme)
    return 0


if __name__ == "__main__":
    sys.exit(main())

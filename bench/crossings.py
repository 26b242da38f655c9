"""Each block's bench once at the crossings, judged against its rows, into doc/crossings.csv and .md."""

import argparse
import csv
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bench.session import ROOT

CROSSINGS = {
    "ss_cold": "ss, -40 C, 1.71 V, passives high",
    "ff_hot": "ff, 125 C, 1.71 V, passives low",
    "tt_passives_high": "tt, 27 C, 1.8 V, passives high",
    "tt_passives_low": "tt, 27 C, 1.8 V, passives low",
    "ss_passives_low": "ss, 125 C, 1.71 V, passives low",
    "ff_passives_high": "ff, -40 C, 1.89 V, passives high",
}
BLOCKS = ["dco", "bias", "dtc", "divider", "detectors", "buffers", "phase_sweep"]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
LIMITS = ROOT / "signoff" / "laitro.limits.toml"


def figures(text):
    """The 'name = number' lines of a bench's output, in order; any other 'name = ' line is garbled."""
    found = {}
    for line in text.splitlines():
        if " = " not in line or line.startswith(("*", " ")):
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise ValueError(f"unreadable figure line: {line!r}")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ValueError(f"figure {match.group(1)} is not a number: {match.group(2)!r}") from None
    return found


def configuration(corner):
    """A private copy of the project's configuration with the crossings as corners, one a worker."""
    worker = f"crossings_{corner}"
    subprocess.run(["make", "-s", "work-config", f"WORKER={worker}"], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    return worker


def run_block(worker, corner, block):
    """(figures, failure) of one block's bench at one crossing, in a run folder of its own."""
    out = ROOT / "build" / "work" / "crossings" / corner / block
    done = subprocess.run(["signoff", "sim", f"build/work/{worker}.toml", "blocks", "--corner", corner,
                           "--out", str(out)], cwd=ROOT, env={**os.environ, "LAITRO_BLOCKS": block},
                          capture_output=True, text=True)
    log = out / "spec" / "blocks" / corner / "command.log"
    if not log.exists():
        return {}, f"signoff wrote no command log (exit {done.returncode})"
    text = log.read_text(errors="replace")
    failure = next((line for line in text.splitlines() if line.startswith("bench failed")), None)
    try:
        found = figures(text)
    except ValueError as error:
        return {}, str(error)
    if failure is None and not found:
        last = [line for line in text.splitlines() if line.strip()]
        failure = "the bench printed no figure" + (f", and its log ends: {last[-1].strip()}" if last else "")
    return found, failure


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise SystemExit("make crossings names the commit it ran on, and git gave none")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return done.stdout.strip() + (" with uncommitted changes" if dirty else "")


# Results file: one row a figure, or one row a failed block run with an empty name
FIELDS = ["block", "corner", "commit", "name", "value", "failure"]


def rows_of(results, revision):
    rows = []
    for corner, blocks in results.items():
        for block, (found, failure) in blocks.items():
            failure = (failure or "").replace(f"{ROOT}/", "")
            rows += [{"block": block, "corner": corner, "commit": revision, "name": name, "value": f"{value:.6g}",
                      "failure": ""} for name, value in found.items()]
            if failure:
                rows.append({"block": block, "corner": corner, "commit": revision, "name": "", "value": "",
                             "failure": failure})
    return rows


def read_rows(path):
    if not Path(path).exists():
        return []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != FIELDS:
            raise ValueError(f"{path} does not have the columns {FIELDS}")
        return list(reader)


def merged(old, new):
    """The old rows with every block and crossing that the new rows hold replaced by them."""
    replaced = {(row["block"], row["corner"]) for row in new}
    return [row for row in old if (row["block"], row["corner"]) not in replaced] + new


def limits(path=LIMITS):
    """{figure: (least, greatest)} of the specification's binding rows on the block benches' figures."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"can't read the limits in {path}: {error}") from None
    found = {}
    for row in rows:
        bench, _, name = row.get("figure", "").partition(".")
        # rows held at tt alone and stretch rows gate nothing at a crossing
        if bench == "blocks" and not row.get("stretch") and not row.get("corners"):
            found[name] = (row.get("min"), row.get("max"))
    return found


def verdict(value, bounds):
    """'' for a figure within its row, or how it misses: 'under 1000' or 'over 800'."""
    least, greatest = bounds
    if least is not None and not value >= least:
        return f"under {least:g}"
    if greatest is not None and not value <= greatest:
        return f"over {greatest:g}"
    return ""


def misses(rows, bounds):
    """(block, corner, name, value, verdict) of every figure that misses its row."""
    found = []
    for row in rows:
        if row["name"] in bounds:
            value = float(row["value"])
            if said := verdict(value, bounds[row["name"]]):
                found.append((row["block"], row["corner"], row["name"], value, said))
    return found


def limit_text(bounds):
    least, greatest = bounds
    return " and ".join(([f"at least {least:.4g}"] if least is not None else []) +
                        ([f"at most {greatest:.4g}"] if greatest is not None else []))


def table(rows, bounds):
    lines = ["# Block benches at the crossings", "",
             "Generated by `make crossings` (bench/crossings.py) from doc/crossings.csv, which holds one run of each",
             "block's bench at each crossing, outside CI. The benches simulate the drawn DTC's extracted netlist and",
             "the other blocks' schematics. A figure that misses its row of the specification is marked. Do not edit",
             "by hand.", ""]
    corners = [corner for corner in CROSSINGS if any(row["corner"] == corner for row in rows)]
    for block in BLOCKS:
        mine = [row for row in rows if row["block"] == block]
        if not mine:
            continue
        runs = {}
        for corner in corners:
            for revision in sorted({row["commit"] for row in mine if row["corner"] == corner}):
                runs.setdefault(revision, []).append(corner)
        if len(runs) == 1:
            said = f"Run on commit {next(iter(runs))}."
        else:
            said = "Run on commit " + " and ".join(f"{revision} at {', '.join(where)}"
                                                   for revision, where in runs.items()) + "."
        lines += [f"## {block}", "", said, "", "| Figure | Row | " + " | ".join(corners) + " |",
                  "|---|---|" + "---|" * len(corners)]
        names = []
        for row in mine:
            if row["name"] and row["name"] not in names:
                names.append(row["name"])
        for name in names:
            cells = []
            for corner in corners:
                value = next((float(row["value"]) for row in mine if row["name"] == name and row["corner"] == corner),
                             None)
                said = verdict(value, bounds[name]) if value is not None and name in bounds else ""
                cells.append("" if value is None else f"{value:.4g}" + (f" (missed, {said})" if said else ""))
            limit = limit_text(bounds[name]) if name in bounds else ""
            lines.append(f"| {name} | {limit} | " + " | ".join(cells) + " |")
        for row in mine:
            if row["failure"]:
                lines.append(f"\nAt {row['corner']} the bench failed: {row['failure']}")
        lines.append("")
    missed = misses(rows, bounds)
    lines += ["## Rows missed", ""]
    lines += [f"- {name} at {corner}: {value:.4g}, {said} ({block} bench)"
              for block, corner, name, value, said in missed]
    lines += ["Every figure that has a row meets it at every crossing."] if not missed else []
    lines += ["", "## Crossings", "", "| Name | Process, temperature, supply, passives |", "|---|---|"]
    lines += [f"| {corner} | {CROSSINGS[corner]} |" for corner in corners]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks", default=",".join(BLOCKS), help="blocks to run; the others keep their rows")
    parser.add_argument("--crossings", default=",".join(CROSSINGS), help="crossings to run; the others keep their rows")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="block runs at once")
    parser.add_argument("--results", default=str(ROOT / "doc" / "crossings.csv"))
    parser.add_argument("--output", default=str(ROOT / "doc" / "crossings.md"))
    args = parser.parse_args(argv)
    blocks = [block for block in args.blocks.split(",") if block]
    corners = [corner for corner in args.crossings.split(",") if corner]
    unknown = (set(blocks) - set(BLOCKS)) | (set(corners) - set(CROSSINGS))
    if unknown:
        print(f"unknown blocks or crossings: {sorted(unknown)}", file=sys.stderr)
        return 2
    bounds = limits()
    revision = commit()
    old = read_rows(args.results)
    workers = {corner: configuration(corner) for corner in corners}
    pairs = [(corner, block) for corner in corners for block in blocks]
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        found = list(pool.map(lambda pair: run_block(workers[pair[0]], *pair), pairs))
    results = {corner: {} for corner in corners}
    for (corner, block), result in zip(pairs, found):
        results[corner][block] = result
    new = rows_of(results, revision)
    rows = merged(old, new)
    with open(args.results, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    Path(args.output).write_text(table(rows, bounds))
    failed = [(corner, block) for corner in results for block in blocks if results[corner][block][1]]
    for corner, block in failed:
        print(f"{block} at {corner}: {results[corner][block][1]}")
    missed = misses(new, bounds)
    for block, corner, name, value, said in missed:
        print(f"{block} at {corner}: {name} = {value:.6g} misses its row, {said}")
    print(f"wrote {args.results} and {args.output}; {len(failed)} of {len(blocks) * len(results)} block runs failed, "
          f"{len(missed)} figures missed their rows")
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Reset test of the logic top in Icarus: counts the output bits left unknown after reset."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "bench" / "logic_reset_tb.sv"
TOP = "laitro_logic"
PORT = re.compile(r"^\s*(input|output)\s+logic\s*(\[(\d+):0\])?\s*(\w+)\s*,?\s*$")


class ResetTestError(Exception):
    pass


def ports(path, top=TOP):
    """(direction, width, name) of each port of the top module, from its ANSI header."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ResetTestError(f"can't read {path}: {error}") from None
    header = re.search(rf"\bmodule\s+{top}\b[^(]*\((.*?)\);", text, re.S)
    if not header:
        raise ResetTestError(f"{path} holds no module {top}")
    found = []
    for line in header.group(1).splitlines():
        if not line.strip() or line.strip().startswith("//"):
            continue
        match = PORT.match(line)
        if not match:
            raise ResetTestError(f"{path}: can't read the port line '{line.strip()}'")
        width = int(match.group(3)) + 1 if match.group(2) else 1
        found.append((match.group(1), width, match.group(4)))
    if not any(direction == "output" for direction, _, _ in found):
        raise ResetTestError(f"{path}: module {top} has no outputs")
    for name in ("clk", "rst_n"):
        if (("input", 1, name)) not in found:
            raise ResetTestError(f"{path}: module {top} has no one-bit input {name}")
    return found


def instance(found, top=TOP):
    """Declarations and the instance of the top for the testbench's include file."""
    lines = []
    for direction, width, name in found:
        if name in ("clk", "rst_n"):
            continue
        vector = f"[{width - 1}:0] " if width > 1 else ""
        start = " = '0" if direction == "input" else ""
        lines.append(f"logic {vector}{name}{start};")
    outputs = [name for direction, _, name in found if direction == "output"]
    lines.append(f"{top} dut ({', '.join(f'.{name}' for _, _, name in found)});")
    lines.append(f"wire [{sum(w for d, w, _ in found if d == 'output') - 1}:0] outputs = {{{', '.join(outputs)}}};")
    return "\n".join(lines) + "\n"


def run(rtl, folder, top=TOP):
    """Unknown output bits after reset, from Icarus on the SystemVerilog in rtl."""
    sources = sorted(Path(rtl).glob("*.sv"))
    top_file = Path(rtl) / f"{top}.sv"
    if not sources or not top_file.exists():
        raise ResetTestError(f"{rtl} holds no {top}.sv")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "logic_reset_dut.svh").write_text(instance(ports(top_file, top), top))
    binary = folder / "logic_reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-I", str(folder), str(TESTBENCH),
                               *map(str, sources)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ResetTestError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=120)
    (folder / "logic_reset.log").write_text(done.stdout + done.stderr)
    found = re.findall(r"^unknown_bits = (\d+)$", done.stdout, re.M)
    if done.returncode != 0 or len(found) != 1 or "reset test done" not in done.stdout:
        raise ResetTestError(f"the testbench exited with {done.returncode} and printed {len(found)} unknown_bits lines")
    return int(found[0])


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(ROOT / "rtl"))
    parser.add_argument("--top", default=TOP)
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_reset")) / "logic_reset"
    try:
        unknown = run(arguments.rtl, folder, arguments.top)
    except (ResetTestError, subprocess.TimeoutExpired, OSError) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

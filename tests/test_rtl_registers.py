"""APB register block: reset values, read-back, status and channel clamping."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tests" / "rtl" / "registers_tb.sv"
SYNCHRONISER = ROOT / "rtl" / "reset_synchroniser.sv"


def errors(tmp_path, source):
    binary = tmp_path / "registers.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(TESTBENCH), str(source), str(SYNCHRONISER)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    found = [line for line in done.stdout.splitlines() if line.startswith("register_errors = ")]
    assert done.returncode == 0 and len(found) == 1, done.stdout + done.stderr
    return int(found[0].split(" = ")[1])


def test_registers(tmp_path):
    assert errors(tmp_path, ROOT / "rtl" / "registers.sv") == 0


def test_clamp_at_the_wrong_end_is_caught(tmp_path):
    source = tmp_path / "registers.sv"
    text = (ROOT / "rtl" / "registers.sv").read_text()
    assert text.count("channel <= CHANNEL_HIGH[19:0];") == 1
    source.write_text(text.replace("channel <= CHANNEL_HIGH[19:0];", "channel <= CHANNEL_LOW[19:0];"))
    assert errors(tmp_path, source) >= 2

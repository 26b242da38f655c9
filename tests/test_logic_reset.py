"""The logic's Icarus reset test, on the real logic and on copies with known faults."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def reset_test(tmp_path, rtl=None):
    args = [sys.executable, "-m", "bench.logic_reset"] + (["--rtl", str(rtl)] if rtl else [])
    done = subprocess.run(args, cwd=ROOT, capture_output=True, text=True, timeout=300,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    found = [line for line in done.stdout.splitlines() if line.startswith("reset_unknown_outputs = ")]
    return done, (int(found[0].split(" = ")[1]) if len(found) == 1 else None)


def copy_with(tmp_path, name, old, new):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    path = rtl / name
    text = path.read_text()
    assert text.count(old) == 1, f"{name} no longer holds the text this test changes"
    path.write_text(text.replace(old, new))
    return rtl


def test_every_output_is_known_after_reset(tmp_path):
    done, unknown = reset_test(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert unknown == 0


def test_unreset_read_data_is_counted(tmp_path):
    rtl = copy_with(tmp_path, "registers.sv",
                    "  always_ff @(posedge clk or negedge reset_n) begin\n    if (!reset_n) begin\n"
                    "      prdata <= 32'd0;\n    end else if (read) begin",
                    "  always_ff @(posedge clk) begin\n    if (read) begin")
    done, unknown = reset_test(tmp_path, rtl)
    assert done.returncode == 0, done.stdout + done.stderr
    assert unknown == 32


def test_unreset_band_is_counted(tmp_path):
    rtl = copy_with(tmp_path, "sequencer.sv", "      band          <= 5'd16;\n", "")
    done, unknown = reset_test(tmp_path, rtl)
    assert done.returncode == 0, done.stdout + done.stderr
    assert 0 < unknown <= 5


def test_compile_error_fails(tmp_path):
    rtl = copy_with(tmp_path, "registers.sv", "  assign pready  = 1'b1;", "  assign pready  = 1'b1")
    done, unknown = reset_test(tmp_path, rtl)
    assert done.returncode != 0 and unknown is None
    assert "iverilog failed" in done.stderr


def test_missing_logic_fails(tmp_path):
    done, unknown = reset_test(tmp_path, tmp_path / "absent")
    assert done.returncode != 0 and unknown is None


def test_unreadable_port_line_fails(tmp_path):
    rtl = copy_with(tmp_path, "laitro_logic.sv", "  output logic        pready,", "  output wire pready,")
    done, unknown = reset_test(tmp_path, rtl)
    assert done.returncode != 0 and unknown is None
    assert "can't read the port line" in done.stderr

"""Known answers for the lock-from-reset plot's reader."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("lock_from_reset", ROOT / "doc" / "plots" / "lock_from_reset.py")
plot = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot)

HEADER = "cycle,edge_error_ps,early,dtc_code,modulus,band,fine,lock\n"
ROWS = "0,nan,0,0,0,16,128,0\n1,-250.5,1,12,1,20,140,0\n2,3.25,0,13,1,20,141,1\n3,-1.5,1,14,1,20,141,1\n"


def test_a_run_reads_in_reference_cycles(tmp_path):
    path = tmp_path / "run.csv"
    path.write_text(HEADER + ROWS)
    time, error, band, fine, lock = plot.read_run(path)
    assert time == pytest.approx([0, 0.01, 0.02, 0.03])
    assert np.isnan(error[0]) and error[1:] == pytest.approx([-250.5, 3.25, -1.5])
    assert list(band) == [16, 20, 20, 20] and list(fine) == [128, 140, 141, 141]
    assert plot.first_lock(time, lock) == pytest.approx(0.02)
    assert plot.first_lock(time, np.zeros(4)) is None


@pytest.mark.parametrize("text", [HEADER.replace("band", "bands") + ROWS, HEADER + ROWS.replace("1,-250.5", "4,-250.5"),
                                  HEADER + ROWS.replace("20,140,0", "20,,0"), HEADER])
def test_a_garbled_run_fails(tmp_path, text):
    path = tmp_path / "run.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        plot.read_run(path)


def test_a_missing_run_draws_nothing(tmp_path, capsys):
    out = tmp_path / "out.png"
    assert plot.main(["lock_from_reset.py", str(out), f"tt={tmp_path / 'none.csv'}"]) == 1
    assert not out.exists()
    assert plot.main(["lock_from_reset.py", str(out), str(tmp_path / "none.csv")]) == 1

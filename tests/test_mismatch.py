"""Known answers for the mismatch bench's carry steps."""

import numpy as np
import pytest

from bench import mismatch
from bench.measure import MeasureError

SEQUENCE = [0, 0, 0, 255, 0, 15, 16, 31, 32]


def test_sequence_pairs_every_upper_carry():
    pairs = list(zip(mismatch.SEQUENCE[5::2], mismatch.SEQUENCE[6::2]))
    assert pairs[0] == (15, 16) and pairs[-1] == (239, 240)
    assert len(pairs) == 15
    assert mismatch.SEQUENCE[:5] == [0, 0, 0, 255, 0]


@pytest.mark.parametrize("first, second", [(-7e-12, -12e-12), (-12e-12, -7e-12)])
def test_carry_steps_take_the_largest_pair_in_either_order(first, second):
    delays = [2e-9, 2e-9, 2e-9, 0.4e-9, 2e-9, 1.9e-9, 1.9e-9 + first, 1.8e-9, 1.8e-9 + second]
    # the jumps from 255 to 0 and from 16 to 31 are not steps between adjacent codes
    assert mismatch.carry_steps(delays, SEQUENCE) == pytest.approx(12e-12)


def test_carry_steps_refuse_garbled_input():
    delays = [2e-9] * 8 + [np.nan]
    with pytest.raises(MeasureError):
        mismatch.carry_steps(delays, SEQUENCE)
    with pytest.raises(MeasureError):
        mismatch.carry_steps([2e-9, 1e-9, 0.5e-9], [0, 255, 0])


def test_dco_part_sweeps_the_band_edges_alone(monkeypatch):
    asked = []
    delays = np.full(len(mismatch.SEQUENCE), 2e-9)
    monkeypatch.setattr(mismatch.dtc, "run_sequence", lambda session, name, sequence: (None, delays,
                                                                                       {"memory": 0.0, "step": 5e-12}))

    def sweep(session, name, bias=None, fines=mismatch.dco.FINE_CODES):
        asked.append(tuple(fines))
        table = {band: {0: 700e6 + 20e6 * band, 255: 760e6 + 20e6 * band} for band in range(32)}
        return table, []

    monkeypatch.setattr(mismatch.dco, "run_sweep", sweep)
    figures = mismatch.measure(None)
    assert asked == [(0, 255)]
    assert figures["dco_band_overlap"] == pytest.approx(40 / 60)
    assert figures["dco_fmin_mhz"] == pytest.approx(700)
    assert figures["dco_fmax_mhz"] == pytest.approx(760 + 20 * 31)

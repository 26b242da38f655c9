"""The model's spur sweep: its channels and the pick of its worst line."""

import math

import pytest

from bench import model as bench_model
from bench.model import ModelError


def test_sweep_channels_lie_near_each_integer_within_the_range():
    channels = dict(bench_model.spur_channels())
    for integer in (8, 9, 10):
        for offset in (1 / 1024, 1 / 512, 3 / 256):
            for channel in (integer - offset, integer + offset):
                assert (channel in channels) == (8.0 <= channel <= 10.0)
    assert channels[9 + 1 / 1024] == 16384 and channels[8 + 1 / 512] == 4096
    assert all(channel in channels for channel in bench_model.SPUR_CHANNELS)
    assert min(channels) > 8.0 and max(channels) < 10.0


@pytest.mark.parametrize("rows, expected", [
    ([(9.001, 1, -40.0, -35.0), (8.002, 2, -33.0, -45.0)], (8.002, -33.0)),
    ([(8.002, 2, -33.0, -45.0), (9.001, 1, -40.0, -35.0)], (8.002, -33.0)),
    ([(9.001, 1, -40.0, -31.0), (8.002, 2, -33.0, -45.0)], (9.001, -31.0)),
    ([(8.002, 2, -33.0, -45.0), (9.001, 1, -40.0, -31.0)], (9.001, -31.0)),
])
def test_worst_spur_in_either_order(rows, expected):
    row, worst = bench_model.worst_spur(rows)
    assert (row[0], worst) == expected


@pytest.mark.parametrize("rows", [
    [],
    [(9.001, 1, -40.0, math.nan)],
    [(9.001, 1, -40.0)],
    [(9.001, 1, "-40", -35.0)],
    [(9.001, 1, -40.0, -35.0), (8.002, 2, None, -30.0)],
])
def test_worst_spur_of_missing_or_garbled_runs_fails(rows):
    with pytest.raises(ModelError):
        bench_model.worst_spur(rows)

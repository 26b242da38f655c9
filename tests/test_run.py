import sys
import time
import types

import pytest

from bench import run
from bench.measure import MeasureError


class Wanted:
    def __init__(self, only=()):
        self.only = set(only)

    def wanted(self, name):
        return not self.only or name in self.only


@pytest.fixture
def blocks(monkeypatch):
    times = {}

    def block(name, seconds, fails=False):
        def measure(_session):
            times[name] = [time.monotonic()]
            time.sleep(seconds)
            times[name].append(time.monotonic())
            if fails:
                raise MeasureError(f"{name} failed")
            return {f"{name}_figure": seconds}
        monkeypatch.setitem(sys.modules, f"bench.{name}", types.SimpleNamespace(measure=measure))

    return block, times


def test_blocks_side_by_side_and_after_what_they_read(blocks):
    block, times = blocks
    block("first", 0.3)
    block("second", 0.05)
    block("reader", 0.01)
    found = run.run_blocks(Wanted(), ["first", "second", "reader"], {"reader": ["first"]})
    assert found == [{"first_figure": 0.3}, {"second_figure": 0.05}, {"reader_figure": 0.01}]
    assert times["second"][1] < times["first"][1]
    assert times["reader"][0] >= times["first"][1]


def test_unwanted_blocks_are_not_waited_for(blocks):
    block, times = blocks
    block("first", 0.01)
    block("reader", 0.01)
    assert run.run_blocks(Wanted({"reader"}), ["first", "reader"], {"reader": ["first"]}) == [{"reader_figure": 0.01}]
    assert "first" not in times


def test_a_failed_block_fails_the_run_and_what_reads_it(blocks):
    block, times = blocks
    block("first", 0.01, fails=True)
    block("reader", 0.01)
    with pytest.raises(MeasureError, match="first failed"):
        run.run_blocks(Wanted(), ["first", "reader"], {"reader": ["first"]})
    assert "reader" not in times


def test_every_block_that_reads_another_comes_after_it():
    for name, earlier in run.AFTER.items():
        assert all(run.BLOCKS.index(block) < run.BLOCKS.index(name) for block in earlier)

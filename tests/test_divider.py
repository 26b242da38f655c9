import numpy as np
import pytest

from bench import divider
from bench.measure import MeasureError

PERIOD = 1e-9
CLOCK = np.arange(200) * PERIOD + 0.5e-9


def out_after(indices, delay=0.15e-9):
    return CLOCK[np.asarray(indices)] + delay


def bit_waves(moduli_and_times, stop=250e-9, vdd=1.8):
    """Ideal modulus bits: (time, modulus) steps, the first at time 0."""
    time = np.linspace(0, stop, 250001)
    values = np.zeros_like(time, dtype=int)
    for start, modulus in moduli_and_times:
        values[time >= start] = modulus
    return time, [vdd * ((values >> bit) & 1) for bit in range(3)]


def ideal_divider(moduli, release, changes, period, delay, late=False):
    """Out edges of a divider that counts 8 + modulus, taking the modulus at each out edge (or one edge late)."""
    time, bits = bit_waves([(0.0, moduli[0])] + [(at, modulus) for at, modulus in changes], stop=400e-9)
    clock = release + period / 2 + np.arange(400) * period
    edges, index, taken = [], 8 + moduli[0], moduli[0]
    while index < len(clock) - 16 and len(edges) < len(moduli):
        edges.append(clock[index] + delay)
        now = divider.modulus_at(time, bits, 0.9, [edges[-1]])[0]
        index += 8 + (taken if late else now)
        taken = now
    return clock, np.array(edges), time, bits


def test_counts_known_periods():
    assert divider.period_counts(CLOCK, out_after([5, 15, 24, 36])) == [10, 9, 12]


def test_counts_with_late_out_edge():
    # a retiming delay near a whole period must not add an edge
    assert divider.period_counts(CLOCK, out_after([5, 13], delay=0.9e-9)) == [8]


def test_count_errors_catch_a_miscount_and_a_missing_period():
    assert divider.count_errors([10, 9, 12], [2, 1, 4], 3) == 0
    assert divider.count_errors([10, 18, 12], [2, 1, 4], 3) == 1
    assert divider.count_errors([10, 9], [2, 1], 4) == 2


def test_modulus_bit_order():
    time, bits = bit_waves([(0.0, 3), (50e-9, 6)])
    assert divider.modulus_at(time, bits, 0.9, [10e-9, 60e-9]) == [3, 6]


def test_modulus_refused_while_changing():
    time = np.array([0.0, 1e-9, 2e-9])
    ramp = np.array([0.0, 0.9, 1.8])
    with pytest.raises(MeasureError):
        divider.modulus_at(time, [ramp, ramp * 0, ramp * 0], 0.9, [1e-9])


def test_retime_margin_picks_the_worst_in_both_orders():
    clock = np.arange(5) * PERIOD
    assert divider.retime_margin([0.3e-9, 1.55e-9], clock, PERIOD) == pytest.approx(0.3)
    assert divider.retime_margin([0.45e-9, 1.8e-9], clock, PERIOD) == pytest.approx(0.2)


def test_retime_margin_needs_sampling_on_both_sides():
    with pytest.raises(MeasureError):
        divider.retime_margin([4.5e-9], np.arange(5) * PERIOD, PERIOD)


def test_reset_release():
    time = np.linspace(0, 40e-9, 40001)
    clock = np.arange(40) * PERIOD + 0.5e-9
    release = 10.0e-9
    first = clock[clock > release][10] + 0.15e-9
    out = np.where((time > first) & (time < first + PERIOD), 1.8, 0.0)
    assert divider.reset_release(time, out, clock, release, 11, 0.9, 2e-9) == 1
    assert divider.reset_release(time, out, clock, release, 10, 0.9, 2e-9) == 0
    glitch = out + np.where((time > 5e-9) & (time < 5.2e-9), 1.8, 0.0)
    assert divider.reset_release(time, glitch, clock, release, 11, 0.9, 2e-9) == 0


def test_plan_against_an_ideal_divider():
    period = 1 / 1.6e9
    moduli, release, changes, stop = divider.plan(period, 0.15e-9, 2)
    clock, edges, time, bits = ideal_divider(moduli, release, changes, period, 0.15e-9)
    counts = divider.period_counts(clock, edges)
    taken = divider.modulus_at(time, bits, 0.9, edges[:-1])
    assert divider.count_errors(counts, taken, len(moduli) - 1) == 0
    assert sorted(set(counts)) == list(range(8, 16))
    assert stop > edges[-1]


def test_plan_catches_a_modulus_taken_one_period_late():
    period = 1e-9
    moduli, release, changes, _ = divider.plan(period, 0.15e-9, 3)
    clock, edges, time, bits = ideal_divider(moduli, release, changes, period, 0.15e-9, late=True)
    counts = divider.period_counts(clock, edges)
    taken = divider.modulus_at(time, bits, 0.9, edges[:-1])
    assert divider.count_errors(counts, taken, len(moduli) - 1) > 3


def test_garbled_edges_fail():
    with pytest.raises(MeasureError):
        divider.period_counts(CLOCK[::-1], out_after([5, 15]))
    with pytest.raises(MeasureError):
        divider.period_counts(CLOCK, [np.nan, 2e-9])
    with pytest.raises(MeasureError):
        divider.period_counts([], out_after([5, 15]))
    with pytest.raises(MeasureError):
        divider.count_errors([10, 9], [2], 2)
    with pytest.raises(MeasureError):
        divider.retime_margin([], CLOCK, PERIOD)


@pytest.mark.parametrize("mhz", [1000, 1300, 1400, 1600])
def test_plan_changes_the_modulus_one_cycle_before_an_edge(mhz):
    period = 1e-6 / mhz
    moduli, release, changes, _ = divider.plan(period, 0.15e-9, 2)
    _, edges, _, _ = ideal_divider(moduli, release, changes, period, 0.15e-9)
    late = [time for time, _ in changes if np.any(np.isclose(edges - time, period, atol=1e-12))]
    assert late

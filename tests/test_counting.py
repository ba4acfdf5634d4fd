# ------------------------------------------------------------------------------
# test_counting.py    known-answer tests of the count and settle measurements
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches import counting
from benches.measure import MeasureError


def step_wave(times, levels, stop, points=20001, edge=10e-12):
    """Piecewise-constant wave with linear edges of the given width."""
    t = np.linspace(0, stop, points)
    v = np.full_like(t, float(levels[0]))
    for time, before, after in zip(times, levels[:-1], levels[1:]):
        ramp = np.clip((t - time) / edge, 0, 1)
        v = np.where(t >= time, before + (after - before) * ramp, v)
    return t, v


def test_last_change_known():
    # changes 0.3 ns and 0.5 ns after the first edge, none after the second
    t, v = step_wave([1.3e-9, 1.5e-9], [0, 1, 0], 5e-9)
    delays = counting.last_change(t, v, 0.5, [1e-9, 3e-9], 1e-9)
    assert delays[0] == pytest.approx(0.505e-9, abs=2e-12)
    assert np.isnan(delays[1])


def test_last_change_window_is_respected():
    t, v = step_wave([1.3e-9, 2.5e-9], [0, 1, 0], 5e-9)
    delays = counting.last_change(t, v, 0.5, [1e-9], 1e-9)
    assert delays[0] == pytest.approx(0.305e-9, abs=2e-12)
    with pytest.raises(MeasureError):
        counting.last_change(t, v, 0.5, [1e-9], 0)


def test_sample_word_lsb_first():
    t = np.linspace(0, 1, 11)
    high, low = np.ones(11), np.zeros(11)
    # bits 0 and 2 set: 5, not 20
    assert counting.sample_word(t, [high, low, high, low, low], 0.5, [0.5])[0] == 5
    words = counting.sample_word(t, [np.where(t > 0.5, 1.0, 0.0), high], 0.5, [0.2, 0.8])
    assert list(words) == [2, 3]


def test_sample_word_bad_input_fails():
    t = np.linspace(0, 1, 11)
    bad = np.ones(11)
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        counting.sample_word(t, [bad], 0.5, [0.5])
    with pytest.raises(MeasureError):
        counting.sample_word(t, [np.ones(5)], 0.5, [0.5])
    with pytest.raises(MeasureError):
        counting.sample_word(t, [np.ones(11)], 0.5, [1.5])
    with pytest.raises(MeasureError):
        counting.sample_word(t, [], 0.5, [0.5])


def test_expected_counts_known():
    ring = np.arange(0, 200) * 1.25e-9          # 800 MHz
    assert counting.expected_counts(ring, 0.1e-9, 10.1e-9) == (8, 8)
    assert counting.expected_counts(ring, 0.1e-9, 10.3e-9) == (8, 9)
    slow = np.arange(0, 200) * 2.2e-9           # 454.5 MHz
    assert counting.expected_counts(slow, 0.0, 10e-9) == (4, 5)
    with pytest.raises(MeasureError):
        counting.expected_counts(ring, 0.0, 2e-9)


def test_count_errors_modulo_and_both_orders():
    allowed = [(7, 8)] * 4
    assert counting.count_errors([28, 3, 11, 18, 26], allowed) == 0
    # one step of 6 and one of 9, placed first and last
    assert counting.count_errors([0, 6, 14, 21, 30], allowed) == 2
    assert counting.count_errors([0, 8, 15, 23, 32 % 32], allowed) == 1
    # a stale read repeats a word: a step of 0 and then a double step
    assert counting.count_errors([0, 8, 8, 23, 31], allowed) == 2


def test_count_errors_bad_input_fails():
    with pytest.raises(MeasureError):
        counting.count_errors([1, 2, 3], [(1, 1)])
    with pytest.raises(MeasureError):
        counting.count_errors([1], [])


def test_step_error_known():
    # a stale 16 then 9: the search sees a step of 25 against 7
    assert counting.step_error([(16, 9)], (7, 7)) == 18
    assert counting.step_error([(9, 16)], (7, 7)) == 0
    # a double step is 7 over, a step across the top of the word is inside
    assert counting.step_error([(2, 16)], (7, 7)) == 7
    assert counting.step_error([(28, 3)], (7, 8)) == 0
    assert counting.step_error([(28, 5)], (7, 8)) == 1
    # below the pair
    assert counting.step_error([(0, 5)], (7, 8)) == 2
    assert counting.step_error([(30, 0)], (7, 8)) == 5


def test_step_error_takes_the_worst_in_either_order():
    assert counting.step_error([(16, 9), (0, 7)], (7, 7)) == 18
    assert counting.step_error([(0, 7), (16, 9)], (7, 7)) == 18
    assert counting.step_error([(0, 5), (0, 11)], (7, 8)) == 3
    assert counting.step_error([(0, 11), (0, 5)], (7, 8)) == 3


def test_step_error_bad_input_fails():
    for reads, allowed in (([], (7, 7)), ([(16,)], (7, 7)), ([(16, 32)], (7, 7)), ([(16, -1)], (7, 7)),
                           ([(16, 9.5)], (7, 7)), ([(16, np.nan)], (7, 7)), ("garbled", (7, 7)),
                           ([(16, 9)], (8, 7)), ([(16, 9)], (7,)), ([(16, 9)], (7.5, 8)),
                           ([(16, 9)], (np.nan, 7)), ([(16, 9)], (7, 32)), ([(16, 9)], None)):
        with pytest.raises(MeasureError):
            counting.step_error(reads, allowed)


def test_slow_window_known():
    offsets = np.arange(-5, 5.5, 0.5)
    delays = np.full(offsets.size, 0.4)
    assert counting.slow_window(offsets, delays, 1.0) == 0.0
    delays[10] = 1.2                            # one slow point: one step wide
    assert counting.slow_window(offsets, delays, 1.0) == pytest.approx(0.5)
    delays[12] = np.inf                         # unresolved counts as slow
    assert counting.slow_window(offsets, delays, 1.0) == pytest.approx(1.5)
    delays[:3] = np.nan                         # no change is never slow
    assert counting.slow_window(offsets, delays, 1.0) == pytest.approx(1.5)
    # order of the points does not matter
    assert counting.slow_window(offsets[::-1], delays[::-1], 1.0) == pytest.approx(1.5)


def test_slow_window_bad_input_fails():
    with pytest.raises(MeasureError):
        counting.slow_window([0.0, 1.0], [1.0], 0.5)
    with pytest.raises(MeasureError):
        counting.slow_window([0.0], [1.0], 0.5)


# ---------------------------------------------------------------- counter schedule

def test_counter_edges_sweep_the_ring_phase():
    from benches import counter
    for period in (1 / 1000e6, 1 / 650e6, 1 / 420e6):
        edges, stop = counter.schedule(period)
        assert edges.size == counter.PHASES + 1 and edges[0] == pytest.approx(counter.LEAD)
        spacing = np.diff(edges)
        assert np.allclose(spacing, spacing[0]) and abs(spacing[0] - counter.REF_PERIOD) <= period / 2
        assert (spacing[0] / period) % 1 == pytest.approx(1 / counter.PHASES)
        assert stop >= edges[-1] + counter.TAIL_PERIODS * period
        assert stop >= edges[-1] + counter.READ_AFTER + max(counter.TREE_DELAYS)
    with pytest.raises(MeasureError):
        counter.schedule(0.0)


def test_ring_phases_known_and_gap():
    ring = np.arange(20) * 1.0e-9
    phases = counting.ring_phases(ring, [2.25e-9, 5.5e-9, 7.0e-9 + 1e-15])
    assert phases == pytest.approx([0.25, 0.5, 0.0], abs=1e-5)
    assert counting.phase_gap([0.0, 0.25, 0.5, 0.75]) == pytest.approx(0.25)
    # the gap round the cycle counts, in either order
    assert counting.phase_gap([0.07, 0.24, 0.12]) == pytest.approx(0.83)
    assert counting.phase_gap([0.24, 0.12, 0.07]) == pytest.approx(0.83)
    with pytest.raises(MeasureError):
        counting.ring_phases(ring, [25e-9])
    with pytest.raises(MeasureError):
        counting.ring_phases(ring, [-1e-9])
    with pytest.raises(MeasureError):
        counting.ring_phases(np.where(ring > 5e-9, np.nan, ring), [2.25e-9])
    with pytest.raises(MeasureError):
        counting.phase_gap([0.5])

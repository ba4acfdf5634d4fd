# ------------------------------------------------------------------------------
# test_counter.py    band chain of the counter bench
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches import counter
from benches.measure import MeasureError


def test_chain_known_answer():
    # 1 GHz then 500 MHz: spacings of 10.125 and 10.25 ns
    switches, groups, stop = counter.chain([1e9, 0.5e9])
    assert switches == pytest.approx([0, 87.5e-9])
    assert groups[0][0] == pytest.approx(2e-9)
    assert np.diff(groups[0]) == pytest.approx(np.full(8, 10.125e-9))
    # the second band waits a whole reference period after the last edge
    assert groups[1][0] == pytest.approx(93e-9)
    assert np.diff(groups[1]) == pytest.approx(np.full(8, 10.25e-9))
    assert stop == pytest.approx(182e-9)


def test_chain_order_follows_the_bands():
    switches, groups, _ = counter.chain([0.5e9, 1e9])
    assert np.diff(groups[0])[0] == pytest.approx(10.25e-9)
    assert np.diff(groups[1])[0] == pytest.approx(10.125e-9)
    assert switches[1] == pytest.approx(groups[0][-1] + 7e-9)


def test_chain_edges_cover_the_phases():
    _, groups, _ = counter.chain([0.9e9, 0.66e9, 0.5e9])
    for group, frequency in zip(groups, [0.9e9, 0.66e9, 0.5e9]):
        phases = np.mod((group[1:] - group[1]) * frequency, 1)
        assert np.sort(phases) == pytest.approx(np.arange(8) / 8, abs=1e-9)


def test_chain_bad_frequency_fails():
    with pytest.raises(MeasureError):
        counter.chain([1e9, 0.0])
    with pytest.raises(MeasureError):
        counter.chain([-1e9])

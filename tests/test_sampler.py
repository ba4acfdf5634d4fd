# ------------------------------------------------------------------------------
# test_sampler.py    decision boundary of the sampler bench
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches.measure import MeasureError
from benches.sampler import boundary


def test_boundary_rising_known():
    offsets = np.array([-30, -20, -10, 0, 10]) * 1e-12
    high = np.array([False, False, True, True, True])
    middle, spread = boundary(offsets, high, True)
    assert middle == pytest.approx(-15e-12)
    assert spread == pytest.approx(-10e-12)


def test_boundary_falling_and_order():
    offsets = np.array([10, -30, 0, -20, -10]) * 1e-12
    # before a falling crossing q is still 1
    high = np.array([False, True, False, True, False])
    middle, _ = boundary(offsets, high, False)
    assert middle == pytest.approx(-15e-12)
    # the same outcomes read as a rising crossing put the boundary the other way
    with pytest.raises(MeasureError):
        boundary(offsets[[1, 3]], high[[1, 3]], True)


def test_boundary_overlap_is_positive():
    offsets = np.array([-2, -1.5, -1, -0.5, 0]) * 1e-12
    high = np.array([False, True, False, True, True])
    middle, spread = boundary(offsets, high, True)
    assert spread == pytest.approx(0.5e-12)
    assert middle == pytest.approx(-1.25e-12)


def test_boundary_one_outcome_fails():
    offsets = np.array([-1, 0, 1]) * 1e-12
    with pytest.raises(MeasureError):
        boundary(offsets, np.ones(3, dtype=bool), True)
    with pytest.raises(MeasureError):
        boundary(offsets, np.zeros(3, dtype=bool), True)

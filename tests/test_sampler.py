# ------------------------------------------------------------------------------
# test_sampler.py    decision boundary of the sampler bench
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches.measure import MeasureError
from benches import sampler
from benches.sampler import COARSE, COARSE_STRIDE, boundary, inside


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


def _first():
    return np.concatenate([COARSE[:-1:COARSE_STRIDE], COARSE[-1:]])


def test_bracket_fills_the_points_between_rising():
    grid = _first()
    high = grid > -75e-12
    assert np.round(inside(grid, high, True) * 1e12).tolist() == [-70, -60, -50]


def test_bracket_falling_reads_the_other_sense():
    grid = _first()
    assert np.round(inside(grid, grid < 5e-12, False) * 1e12).tolist() == [10, 20, 30]


def test_bracket_at_the_end_is_padded_from_outside():
    grid = _first()
    filled = np.round(inside(grid, grid > 45e-12, True) * 1e12).tolist()
    assert filled == [20, 30, 50]


def test_bracket_with_one_outcome_fails():
    grid = _first()
    with pytest.raises(MeasureError):
        inside(grid, np.ones(grid.size, dtype=bool), True)
    with pytest.raises(MeasureError):
        inside(grid, np.zeros(grid.size, dtype=bool), False)


def test_idle_samplers_are_one_instance_of_six(tmp_path, monkeypatch):
    class Corner:
        vdd = 1.8
        dir = tmp_path
        def preamble(self, title):
            return "* %s\n" % title
    monkeypatch.setattr(sampler, "kit_cells", lambda cells, folder: folder / "kitcells.spice")
    lines = sampler.deck(Corner(), "0 0 1n 1.8", 5e-9).splitlines()
    on_reference = [line for line in lines if line.startswith("xs") and " ref " in line]
    assert len(on_reference) == 3
    idle = [line for line in on_reference if line.startswith("xsidle")]
    assert idle == ["xsidle vdd 0 ref qidle vdd 0 saff m=6"]

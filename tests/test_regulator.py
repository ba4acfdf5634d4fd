# ------------------------------------------------------------------------------
# test_regulator.py    dropout search of the regulator bench
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches import regulation, regulator


def curve(knee):
    """vreg flat at 1.485 V down to the knee, then following the supply."""
    def vreg(supply):
        return 1.485 - max(knee - supply, 0.0) * 0.8 - 1e-4 * (1.89 - supply)
    return vreg


def measured(vreg, log):
    def measure(supplies, name):
        log.append(list(supplies))
        return {supply: vreg(supply) for supply in supplies}
    return measure


def full_grid_edge(vreg):
    grid = [round(1.89 - 0.005 * k, 4) for k in range(99)]
    return regulation.dropout(np.array(grid), np.array([vreg(s) for s in grid]), 0.01)


@pytest.mark.parametrize("knee", [1.5372, 1.6031, 1.4410, 1.8712])
def test_dropout_search_matches_the_whole_grid(knee):
    log = []
    supplies, output = regulator.dropout_sweep(measured(curve(knee), log))
    edge = regulation.dropout(supplies, output, 0.01)
    assert edge == pytest.approx(full_grid_edge(curve(knee)), abs=1e-9)
    assert sum(len(batch) for batch in log) < 25


def test_dropout_search_keeps_the_slope_points_and_the_floor():
    log = []
    supplies, _ = regulator.dropout_sweep(measured(curve(1.55), log))
    assert {1.89, 1.885, 1.4} <= set(np.round(supplies, 4))


def test_dropout_search_with_a_missing_value_fails():
    def measure(supplies, name):
        return {supply: 1.485 for supply in supplies[1:]}
    with pytest.raises(regulation.RegulationError):
        regulator.dropout_sweep(measure)


def test_dropout_search_without_a_drop_fails_in_the_edge():
    supplies, output = regulator.dropout_sweep(measured(curve(1.0), []))
    with pytest.raises(regulation.RegulationError):
        regulation.dropout(supplies, output, 0.01)

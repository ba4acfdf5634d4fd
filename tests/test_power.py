# ------------------------------------------------------------------------------
# test_power.py    mean supply power of the power bench
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches.measure import MeasureError
from benches.power import mean_power


def test_mean_power_known_and_sign():
    t = np.linspace(0, 10e-9, 1001)
    # a source delivering 2 mA reads -2 mA in ngspice: 3.6 mW at 1.8 V
    assert mean_power(t, np.full(t.size, -2e-3), 1.8, 0, 10e-9) == pytest.approx(3.6)
    assert mean_power(t, np.full(t.size, 2e-3), 1.8, 0, 10e-9) == pytest.approx(-3.6)


def test_mean_power_window():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, -1e-3, -3e-3)
    assert mean_power(t, current, 1.0, 6e-9, 10e-9) == pytest.approx(3.0)
    assert mean_power(t, current, 1.0, 0, 4e-9) == pytest.approx(1.0)
    # a square wave averages to its mean over whole periods
    square = np.where((t // 1e-9) % 2 == 0, -1e-3, -3e-3)
    assert mean_power(t, square, 1.0, 0, 10e-9) == pytest.approx(2.0, rel=0.01)


def test_mean_power_empty_window_fails():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        mean_power(t, np.zeros(11), 1.8, 20e-9, 30e-9)

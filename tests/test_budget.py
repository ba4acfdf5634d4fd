# ------------------------------------------------------------------------------
# test_budget.py    known answers of the bang-bang loop equations
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import budget


def test_bang_bang_gain_known():
    assert budget.bang_bang_gain(1e-12) == pytest.approx(math.sqrt(2 / math.pi) * 1e12)
    assert budget.bang_bang_gain(2e-12) == pytest.approx(budget.bang_bang_gain(1e-12) / 2)


def test_bang_bang_gain_matches_a_dithered_sign():
    rng = np.random.default_rng(5)
    sigma, offset = 3e-12, 0.2e-12
    noise = rng.normal(0, sigma, 400000)
    mean = np.mean(np.sign(offset + noise))
    assert mean == pytest.approx(budget.bang_bang_gain(sigma) * offset, rel=0.05)
    assert np.mean(np.sign(-offset + noise)) < 0


def test_tdc_detector_limits():
    period = 1.25e-9
    gain, variance = budget.tdc_detector(2e-12, period)
    assert gain == pytest.approx(budget.bang_bang_gain(2e-12), rel=1e-6)
    assert variance == pytest.approx(1 - 2 / math.pi, rel=1e-4)
    # wide dither sees the eight levels: one unit for every T/16
    gain, variance = budget.tdc_detector(120e-12, period)
    assert gain == pytest.approx(16 / period, rel=0.01)
    assert variance == pytest.approx(1 / 3, rel=0.05)


def test_tdc_detector_matches_a_sampled_quantiser():
    rng = np.random.default_rng(3)
    period, sigma = 1.25e-9, 90e-12
    x = rng.normal(0, sigma, 400000)
    q = np.clip(2 * np.floor(x / (period / 8)) + 1, -7, 7)
    gain, variance = budget.tdc_detector(sigma, period)
    assert np.mean(q * x) / sigma ** 2 == pytest.approx(gain, rel=0.02)
    assert np.var(q - gain * x) == pytest.approx(variance, rel=0.03)


def test_dr3_rule_of_thumb():
    # 159 k / sigma MHz at 800 MHz with one code of proportional gain
    assert budget.dr3_bandwidth(1, 1e6, 1e-12, 800e6) / 1e6 == pytest.approx(158.7, rel=1e-3)


def test_closed_loop_approaches_first_order_estimate():
    # proportional only, no latency or regulator, gain far below f_ref
    estimate = budget.dr3_bandwidth(0.05, 0.5e6, 5e-12, 800e6)
    found = budget.closed_loop_bandwidth(budget.bang_bang_gain(5e-12), 0.05, 0.0, 0.5e6,
                                         800e6, 100e6, 0)
    assert found == pytest.approx(estimate, rel=0.05)


def test_regulator_and_latency_cost_margin():
    args = (budget.bang_bang_gain(3e-12), 0.1, 0.005, 0.6e6, 800e6, 100e6)
    bare = budget.phase_margin(*args, 0)
    late = budget.phase_margin(*args, 4)
    slow = budget.phase_margin(*args, 4, (10e6, 0.7))
    assert bare > late > slow


def test_second_order_3db_point():
    for zeta in (0.5, 1.2):
        assert abs(budget.second_order(30e6, 30e6, zeta)) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
        assert abs(budget.second_order(1e3, 30e6, zeta)) == pytest.approx(1.0, rel=1e-6)


def test_limit_cycle_known():
    peak, rms = budget.limit_cycle(1.0, 1e6, 800e6, 100e6, 4)
    assert peak == pytest.approx(62.5e-12)
    assert rms == pytest.approx(62.5e-12 / math.sqrt(3))


def test_ring_thermal_known():
    c = budget.ring_thermal_constant(1e-3, 26.85, 1.0, 0.5, eta=0.9)
    assert c == pytest.approx(8 / 2.7 * 1.380649e-23 * 300 / 1e-3 * 2, rel=1e-6)
    assert budget.period_jitter(c, 1e9) == pytest.approx(math.sqrt(c * 1e-9))
    assert budget.tracked_jitter(c, 2e6) == pytest.approx(math.sqrt(c / (4 * math.pi * 2e6)))


def test_root_sum_square():
    assert budget.root_sum_square(3, 4) == pytest.approx(5)
    assert budget.root_sum_square(4, 3) == pytest.approx(5)


def test_bad_input_fails():
    with pytest.raises(budget.BudgetError):
        budget.bang_bang_gain(0)
    with pytest.raises(budget.BudgetError):
        budget.bang_bang_gain(float("nan"))
    with pytest.raises(budget.BudgetError):
        budget.tdc_detector(1e-12, 0)
    with pytest.raises(budget.BudgetError):
        budget.root_sum_square(1, float("nan"))
    with pytest.raises(budget.BudgetError):
        budget.limit_cycle(-1, 1e6, 800e6, 100e6, 4)
    with pytest.raises(budget.BudgetError):
        budget.open_loop(1e6, 1e12, 0.1, -0.01, 1e6, 8e8, 1e8, 4)

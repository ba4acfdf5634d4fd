# ------------------------------------------------------------------------------
# test_plan_check.py    plan figures applied to a fitted model
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from model import fit, plan_check

FREQ = np.logspace(5, 9, 81)


def test_loop_jitter_of_the_plan_example():
    # white 21 nV/rtHz at 2.1 GHz/V in a first-order 3 MHz loop:
    # (T / 2 pi) sqrt(pi K^2 S / 2 f_L) = 6.35 ps at 800 MHz over all
    # frequencies, 2 % less between 10 kHz and 50 MHz
    density = np.full(FREQ.size, 21e-9)
    sigma = plan_check.loop_jitter(FREQ, density, 2.1e9)
    assert sigma == pytest.approx(6.22e-12, rel=0.01)
    assert plan_check.loop_jitter(FREQ, density, 1.05e9) == pytest.approx(sigma / 2, rel=1e-9)
    # four times the bandwidth halves it, less the part cut at 50 MHz
    wider = plan_check.loop_jitter(FREQ, density, 2.1e9, bandwidth_hz=12e6)
    assert wider == pytest.approx(0.47 * sigma, rel=0.02)


def test_compress_keeps_the_search_code_and_scales_the_slope():
    codes, table = fit.provisional_table()
    out = plan_check.compress_table(codes, table, 0.5)
    for band in (0, 10, 31):
        middle = fit.frequency(codes, table, band, fit.SEARCH_CODE)
        assert fit.frequency(codes, out, band, fit.SEARCH_CODE) == pytest.approx(middle)
        assert fit.dac_gain(codes, out, band, 300) == pytest.approx(
            0.5 * fit.dac_gain(codes, table, band, 300))
    assert out[31, 0] > table[31, 0] and out[0, -1] < table[0, -1]
    for bad in (0.0, -0.5, 1.5):
        with pytest.raises(plan_check.PlanError):
            plan_check.compress_table(codes, table, bad)


def test_plan_params_reach_the_plan_figures():
    codes, table = fit.provisional_table()
    density = np.full(FREQ.size, 80e-9)
    params = {"codes": codes, "table": 2 * table, "window_v": 0.4, "noise_freq": FREQ,
              "noise_density": density, "curve_path": "curve.txt"}
    out, notes = plan_check.plan_params(params)
    band, _ = plan_check.run.nearest_band(out, 800.0)
    assert fit.dac_gain(codes, out["table"], band, fit.SEARCH_CODE) == pytest.approx(
        plan_check.PLAN_GAIN_MHZ, rel=0.15)
    k_volt = fit.dac_gain(codes, out["table"], band, fit.SEARCH_CODE) * 1e6 / (0.4 / 512)
    scaled = plan_check.loop_jitter(FREQ, density * out["noise_scale"], k_volt)
    assert scaled <= plan_check.PLAN_CHAIN_PS * 1e-12 * 1.2
    assert out["curve_path"] is None and len(notes) == 3


def test_missing_block_results_fail(tmp_path):
    with pytest.raises(plan_check.PlanError):
        plan_check.read_sweep(tmp_path, 1.8)
    with pytest.raises(plan_check.PlanError):
        plan_check.corner_of("nowhere")

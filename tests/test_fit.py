# ------------------------------------------------------------------------------
# test_fit.py    known answers of the model fit
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import budget, fit


def linear_sweep():
    # band b: 900 - 10 b MHz at code 0, rising 0.5 MHz a code
    return {(b, c): 900.0 - 10 * b + 0.5 * c for b in range(fit.BANDS) for c in fit.TABLE_CODES}


def test_table_from_sweep_known():
    codes, table = fit.table_from_sweep(linear_sweep())
    assert list(codes) == list(fit.TABLE_CODES)
    assert table[3, 0] == pytest.approx(870.0)
    assert table[0, -1] == pytest.approx(900 + 0.5 * 511)
    assert fit.frequency(codes, table, 3, 200) == pytest.approx(970.0)
    assert fit.dac_gain(codes, table, 3, 200) == pytest.approx(0.5)


def test_table_from_sweep_fails_on_a_hole():
    points = linear_sweep()
    del points[(7, 256)]
    with pytest.raises(fit.FitError):
        fit.table_from_sweep(points)
    points = linear_sweep()
    points[(2, 0)] = float("nan")
    with pytest.raises(fit.FitError):
        fit.table_from_sweep(points)


def test_table_from_ends_rebuilds_a_common_shape():
    def f(b, c):
        low, high = 500.0 + 12 * (31 - b), 800.0 + 15 * (31 - b)
        return low + (high - low) * math.sqrt(c / 511.0)
    points = {(b, c): f(b, c) for b, c in fit.sweep_points()}
    codes, table = fit.table_from_ends(points)
    for b in (3, 13, 27):
        for i, c in enumerate(fit.TABLE_CODES):
            assert table[b, i] == pytest.approx(f(b, c), rel=1e-9)
    del points[(5, 511)]
    with pytest.raises(fit.FitError):
        fit.table_from_ends(points)


def test_frequency_falls_with_band_in_provisional_table():
    codes, table = fit.provisional_table()
    assert fit.frequency(codes, table, 0, 511) > fit.frequency(codes, table, 31, 511)
    assert fit.dac_gain(codes, table, 10, 300) > 0


def test_second_order_step_known():
    t = np.array([0.0, 1.0, 2.0])
    assert fit.second_order_step(t, 1.0, 1.0) == pytest.approx([0, 1 - 2 / math.e, 1 - 3 / math.e ** 2])
    assert fit.second_order_step(np.array([50.0]), 1.0, 0.5)[0] == pytest.approx(1.0, abs=1e-6)
    assert fit.second_order_step(np.array([100.0]), 1.0, 2.0)[0] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("bandwidth, zeta", [(30e6, 0.7), (60e6, 1.3)])
def test_fit_second_order_recovers(bandwidth, zeta):
    t = np.arange(0, 60e-9, 1e-9)
    omega = 2 * math.pi * bandwidth / budget.shape_3db(zeta)
    found_bw, found_zeta = fit.fit_second_order(t, fit.second_order_step(t, omega, zeta))
    assert found_bw == pytest.approx(bandwidth, rel=0.03)
    assert found_zeta == pytest.approx(zeta, abs=0.03)


def test_fit_second_order_rejects_garbage():
    t = np.arange(0, 60e-9, 1e-9)
    with pytest.raises(fit.FitError):
        fit.fit_second_order(t, np.zeros_like(t))
    y = fit.second_order_step(t, 1e8, 0.7)
    y[4] = float("nan")
    with pytest.raises(fit.FitError):
        fit.fit_second_order(t, y)


def test_settling_curve_tail_known():
    t = np.arange(0, 600e-9, 0.5e-9)
    s = 1 - 0.1 * np.exp(-t / 200e-9)
    times, levels, tau = fit.settling_curve(t, s, 0.0, 500e-9)
    assert times[0] == 0 and times[-1] == pytest.approx(500e-9)
    assert levels[-1] == pytest.approx(1 - 0.1 * math.exp(-2.5), rel=1e-4)
    assert tau == pytest.approx(200e-9, rel=0.15)
    with pytest.raises(fit.FitError):
        fit.settling_curve(t, s, 0.0, 900e-9)


def test_printed_value():
    log = "Circuit: x\nv(vdac) = 1.234500e+00\nv(vrefhi) = 1.4\n"
    assert fit.printed_value(log, "v(vdac)") == pytest.approx(1.2345)
    assert fit.printed_value(log, "v(vrefhi)") == pytest.approx(1.4)
    with pytest.raises(fit.FitError):
        fit.printed_value(log, "v(vreflo)")


def test_fit_step_record_known():
    t = np.arange(0, fit.STOP_TIME, 0.02e-9)
    settled = 1.2
    vdac = settled * (1 - np.exp(-np.maximum(t - fit.CHARGE_START, 0) / 30e-9))
    omega = 2 * math.pi * 30e6 / budget.shape_3db(0.8)
    vreg = 1.21 + 0.025 * fit.second_order_step(t - fit.STEP_TIME, omega, 0.8) * (t >= fit.STEP_TIME)
    vreg = vreg + 0.003 * np.sin(2 * math.pi * 800e6 * t)
    supply = np.full_like(t, -2e-3)
    found = fit.fit_step_record(t, vdac, vreg, supply, settled)
    assert found["reg_bw_mhz"] == pytest.approx(30, rel=0.05)
    assert found["reg_zeta"] == pytest.approx(0.8, abs=0.05)
    assert found["ring_power_mw"] == pytest.approx(1.21 * 2, rel=0.01)
    assert found["level_at_search"] == pytest.approx(1 - math.exp(-298 / 30), abs=1e-3)
    with pytest.raises(fit.FitError):
        fit.fit_step_record(t, vdac, np.full_like(t, 1.21), supply, settled)


def test_write_table_format(tmp_path):
    codes, table = fit.table_from_sweep(linear_sweep())
    path = tmp_path / "table.txt"
    fit.write_table(path, codes, table)
    lines = path.read_text().splitlines()
    assert lines[0] == "5"
    assert lines[1].split() == ["0", "128", "256", "384", "511"]
    assert len(lines) == 2 + fit.BANDS
    assert [float(w) for w in lines[2 + 4].split()] == pytest.approx([4] + list(table[4]))


def test_table_from_bands_copies_the_nearest():
    points = {(b, c): 900.0 - 10 * b + 0.5 * c for b in (9, 10, 11) for c in fit.TABLE_CODES}
    codes, table = fit.table_from_bands(points, (11, 9, 10))
    assert table[10, 0] == pytest.approx(800.0)
    assert table[0, 0] == pytest.approx(810.0)
    assert table[31, -1] == pytest.approx(790.0 + 0.5 * 511)
    del points[(10, 384)]
    with pytest.raises(fit.FitError):
        fit.table_from_bands(points, (9, 10, 11))

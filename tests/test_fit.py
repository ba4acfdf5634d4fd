# ------------------------------------------------------------------------------
# test_fit.py    known answers of the model fit
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from benches import running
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


# ---------------------------------------------------------------- band bank

A_PS = 1500.0
WEIGHTS_PS = (9.0, 17.5, 36.0, 71.0, 145.0)     # not quite binary, to catch a swapped bit


def bank_mhz(band, code):
    period = A_PS * (1.0 - 0.4 * code / 511.0) + sum(
        w for k, w in enumerate(WEIGHTS_PS) if band >> k & 1)
    return 1e6 / period


def bank_sweep(points):
    return {(b, c): bank_mhz(b, c) for b, c in points}


def test_bank_fit_recovers_a_known_bank():
    periods = {b: 1e6 / bank_mhz(b, 0) for b in fit.FIT_BANDS}
    a, weights = fit.bank_fit(periods)
    assert a == pytest.approx(A_PS, rel=1e-12)
    assert list(weights) == pytest.approx(WEIGHTS_PS, rel=1e-12)
    model = fit.bank_frequencies(bank_sweep(fit.sweep_points()), 511)
    assert list(model) == pytest.approx([bank_mhz(b, 511) for b in range(fit.BANDS)], rel=1e-12)


def test_bank_fit_fails_on_a_hole_or_garbage():
    points = bank_sweep(fit.sweep_points())
    with pytest.raises(fit.FitError):
        fit.bank_frequencies(points, 128)
    del points[(4, 0)]
    with pytest.raises(fit.FitError):
        fit.bank_frequencies(points, 0)
    points = bank_sweep(fit.sweep_points())
    points[(16, 511)] = float("nan")
    with pytest.raises(fit.FitError):
        fit.bank_frequencies(points, 511)
    with pytest.raises(fit.FitError):
        fit.bank_fit({b: 1.0 for b in (0, 1, 2, 3, 31)})
    with pytest.raises(fit.FitError):
        fit.bank_fit({0: 1.0, 1: -1.0, 2: 1.0, 4: 1.0, 8: 1.0, 16: 1.0})


def test_bank_check_reads_the_held_out_bands():
    points = bank_sweep(fit.sweep_points())
    points[(21, 0)] -= 2.0
    points[(13, 0)] = 1.0                                # swept, but not held out here
    rows = fit.bank_check(points, 0, check_bands=(7, 21, 24))
    assert [band for band, _, _ in rows] == [7, 21, 24]
    errors = {band: error for band, error, _ in rows}
    assert errors[21] == pytest.approx(2.0, rel=1e-9)
    assert errors[7] == pytest.approx(0.0, abs=1e-9)
    assert errors[24] == pytest.approx(0.0, abs=1e-9)
    step = (bank_mhz(20, 0) - bank_mhz(22, 0)) / 2
    assert rows[1][2] == pytest.approx(100 * 2.0 / step, rel=1e-9)
    assert {band for band, _, _ in fit.bank_check(points, 511)} == \
        set(range(fit.BANDS)) - set(fit.FIT_BANDS)
    with pytest.raises(fit.FitError):
        fit.bank_check(points, 0, check_bands=(7, 8))
    del points[(7, 511)]
    with pytest.raises(fit.FitError):
        fit.bank_check(points, 511)


def test_a_fit_band_moves_every_check():
    points = bank_sweep(fit.sweep_points())
    points[(16, 511)] += 5.0
    rows = fit.end_checks(points)
    assert all(abs(error) < 1e-9 for _, code, error, _ in rows if code == 0)
    assert all(abs(error) > 0.1 for band, code, error, _ in rows if code == 511 and band & 16)
    assert fit.worst_check(rows)[1] == 511


def test_worst_check_in_either_order():
    low, high = (7, 0, 0.1, 1.0), (21, 511, -0.4, -3.0)
    assert fit.worst_check([low, high]) == high
    assert fit.worst_check([high, low]) == high
    with pytest.raises(fit.FitError):
        fit.worst_check([])


class Sweeper:
    """Stand-in for the sweep: the known bank, with a record of what was asked."""

    def __init__(self, offset=None):
        self.measured, self.asked = {}, []
        self.offset = offset or {}

    def __call__(self, points, title):
        points = [p for p in points if p not in self.measured]
        self.asked.append(points)
        self.measured.update({p: bank_mhz(*p) + self.offset.get(p, 0.0) for p in points})


def test_near_bands_finds_the_band_of_the_target():
    sweeper = Sweeper()
    chosen, codes = fit.near_bands(sweeper, sweeper.measured, 800.0, lambda text: None)
    freqs = [bank_mhz(b, fit.SEARCH_CODE) for b in range(fit.BANDS)]
    best = int(np.argmin(np.abs(np.asarray(freqs) - 800.0)))
    assert best in chosen and best - 1 in chosen and best + 1 in chosen
    assert sweeper.asked[0] == [(b, fit.SEARCH_CODE) for b in fit.FIT_BANDS]
    assert codes == fit.NEAR_CODES and len(sweeper.asked) == 2
    codes, table = fit.table_from_bands(sweeper.measured, chosen, codes)
    assert fit.nearest_band(codes, table, 800.0) == best


def test_near_bands_grows_past_a_wrong_guess():
    offset = {(b, fit.SEARCH_CODE): 60.0 for b in fit.FIT_BANDS}
    sweeper = Sweeper(offset)
    lines = []
    chosen, codes = fit.near_bands(sweeper, sweeper.measured, 800.0, lines.append)
    codes, table = fit.table_from_bands(sweeper.measured, chosen, codes)
    best = fit.nearest_band(codes, table, 800.0)
    assert best - 1 in chosen and best + 1 in chosen
    assert len(sweeper.asked) > 2
    guess = int(lines[0].split()[2])
    assert guess != best


def test_near_bands_adds_a_dac_end_only_where_the_target_needs_it():
    # the inner codes read 200 MHz fast, so the target lies below code 128
    offset = {(b, c): 200.0 for b in range(fit.BANDS) for c in fit.NEAR_CODES}
    sweeper = Sweeper(offset)
    chosen, codes = fit.near_bands(sweeper, sweeper.measured, 800.0, lambda text: None)
    assert 0 in codes and 511 not in codes
    assert all((b, 0) in sweeper.measured for b in chosen)
    assert not any(c == 511 for _, c in sweeper.measured)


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


def test_tail_constant_known():
    t = np.arange(0, 12e-6, 10e-9)
    error = -1.8e-3 * np.exp(-t / 16e-6)
    assert fit.tail_constant(t, error, 3e-6) == pytest.approx(16e-6, rel=0.02)
    assert fit.tail_constant(t, -error, 3e-6) == pytest.approx(16e-6, rel=0.02)
    fast = 2e-3 * np.exp(-t / 0.5e-6)
    assert fit.tail_constant(t, fast, 0.0) == pytest.approx(0.5e-6, rel=0.02)


def test_tail_constant_refuses_garbage():
    t = np.arange(0, 12e-6, 10e-9)
    with pytest.raises(fit.FitError):
        fit.tail_constant(t, np.sin(2 * math.pi * t / 1e-6) * 1e-3, 3e-6)
    with pytest.raises(fit.FitError):
        fit.tail_constant(t, np.zeros_like(t), 3e-6)
    with pytest.raises(fit.FitError):
        fit.tail_constant(t, np.full_like(t, np.nan), 3e-6)
    with pytest.raises(fit.FitError):
        fit.tail_constant(t, np.ones_like(t), 20e-6)


def reference_records(high_error=-1.7e-3, low_error=-1.2e-3, tau_high=16e-6, tau_low=15e-6):
    """Tail run of references that start at half their level and settle to
    a fixed error by 200 ns, then decay with the filter's constant."""
    settled = (1.036, 0.895)
    t = np.concatenate([np.arange(0, 1e-6, 0.5e-9), np.arange(1e-6, fit.TAIL_STOP, 10e-9)])
    ramp = np.clip((t - fit.CHARGE_START) / 200e-9, 0, 1)
    high = settled[0] * (0.5 + 0.5 * ramp) + high_error * ramp * np.exp(-t / tau_high)
    low = settled[1] * (0.5 + 0.5 * ramp) + low_error * ramp * np.exp(-t / tau_low)
    return settled, t, high, low


def test_reference_record_known():
    settled, t, high, low = reference_records()
    window = settled[0] - settled[1]
    dac = settled[1] + fit.SEARCH_CODE / 512 * window
    curve = fit.fit_reference_record(settled, dac, t, high, low)
    assert curve["tau_high_ns"] == pytest.approx(16e3, rel=0.02)
    assert curve["tau_low_ns"] == pytest.approx(15e3, rel=0.02)
    assert curve["curve_ns"][0] == 0 and curve["curve_ns"][1] == pytest.approx(2.0)
    # at 11 us each reference keeps its own error; the code sets the mix
    for code, error in ((0, -1.2e-3 * math.exp(-11 / 15)), (511, None)):
        if error is None:
            share = 511 / 512
            error = -1.2e-3 * math.exp(-11 / 15) \
                + share * (-1.7e-3 * math.exp(-11 / 16) + 1.2e-3 * math.exp(-11 / 15))
        assert fit.dac_error(curve, code, 11e-6) == pytest.approx(error, rel=0.02)
    # early on the curve is the record itself, on both sides of the join
    for time in (100e-9, fit.CURVE_JOIN + 100e-9):
        assert fit.dac_error(curve, 0, time) == pytest.approx(
            np.interp(fit.CHARGE_START + time, t, low) - settled[1], abs=2e-6)
    share = fit.SEARCH_CODE / 512
    expect = 1 + (-1.2e-3 * math.exp(-0.302 / 15)
                  + share * (-1.7e-3 * math.exp(-0.302 / 16) + 1.2e-3 * math.exp(-0.302 / 15))) / dac
    assert curve["level_at_search"] == pytest.approx(expect, abs=1e-5)


def test_reference_record_swapped_references_move_the_ends():
    settled, t, high, low = reference_records()
    swapped = reference_records(high_error=-1.2e-3, low_error=-1.7e-3)
    dac = 0.97
    one = fit.fit_reference_record(settled, dac, t, high, low)
    two = fit.fit_reference_record(swapped[0], dac, *swapped[1:])
    assert fit.dac_error(one, 511, 11e-6) < fit.dac_error(two, 511, 11e-6)
    assert fit.dac_error(one, 0, 11e-6) > fit.dac_error(two, 0, 11e-6)


def test_reference_record_fails_on_short_or_bad_input():
    settled, t, high, low = reference_records()
    cut = t < 400e-9
    with pytest.raises(fit.FitError):
        fit.fit_reference_record(settled, 0.97, t[cut], high[cut], low[cut])
    cut = t < 11e-6
    with pytest.raises(fit.FitError):
        fit.fit_reference_record(settled, 0.97, t[cut], high[cut], low[cut])
    with pytest.raises(fit.FitError):
        fit.fit_reference_record((0.895, 1.036), 0.97, t, high, low)
    bad = high.copy()
    bad[50] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_reference_record(settled, 0.97, t, bad, low)
    late = t + 5e-9
    with pytest.raises(fit.FitError):
        fit.fit_reference_record(settled, 0.97, late, high, low)


def test_start_record_holds_the_last_error():
    settled, t, high, low = reference_records()
    window = settled[0] - settled[1]
    dac = settled[1] + fit.SEARCH_CODE / 512 * window
    cut = t <= fit.START_STOP
    curve = fit.start_record(settled, dac, t[cut], high[cut], low[cut])
    full = fit.fit_reference_record(settled, dac, t, high, low)
    assert curve["tau_high_ns"] == curve["tau_low_ns"] == fit.HELD_TAIL_NS
    assert curve["curve_ns"][-1] < fit.START_STOP * 1e9
    assert curve["level_at_search"] == pytest.approx(full["level_at_search"], abs=1e-9)
    # on the run both curves are the record; past it the error stays put
    for time in (300e-9, 1.5e-6):
        assert fit.dac_error(curve, 511, time) == pytest.approx(
            fit.dac_error(full, 511, time), abs=1e-7)
    last = -1.2e-3 * math.exp(-curve["curve_ns"][-1] / 15e3)
    assert fit.dac_error(curve, 0, 6e-6) == pytest.approx(last, rel=1e-3)
    assert fit.dac_error(curve, 0, 6e-6) < fit.dac_error(full, 0, 6e-6)


def test_start_record_fails_on_a_short_run():
    settled, t, high, low = reference_records()
    cut = t < 1.5e-6
    with pytest.raises(fit.FitError):
        fit.start_record(settled, 0.97, t[cut], high[cut], low[cut])
    with pytest.raises(fit.FitError):
        fit.start_record((0.895, 1.036), 0.97, t, high, low)


def test_write_curve_format(tmp_path):
    curve = {"curve_ns": np.array([0.0, 2.0, 4.0]), "curve_high": np.array([-1.0, -0.5, -0.01]),
             "curve_low": np.array([-1.0, -0.4, -0.02]), "tau_high_ns": 16000.0,
             "tau_low_ns": 15000.0}
    path = tmp_path / "curve.txt"
    fit.write_curve(path, curve)
    lines = path.read_text().splitlines()
    assert lines[0].split() == ["3", "16000", "15000"]
    assert [float(w) for w in lines[2].split()] == pytest.approx([2.0, -0.5, -0.4])
    assert len(lines) == 4


def test_fit_step_record_known():
    t = np.arange(0, fit.STOP_TIME, 0.02e-9)
    settled = 1.2
    omega = 2 * math.pi * 30e6 / budget.shape_3db(0.8)
    vreg = 1.21 + 0.025 * fit.second_order_step(t - fit.STEP_TIME, omega, 0.8) * (t >= fit.STEP_TIME)
    vreg = vreg + 0.003 * np.sin(2 * math.pi * 800e6 * t)
    supply = np.full_like(t, -2e-3)
    found = fit.fit_step_record(t, vreg, supply, settled)
    assert found["reg_bw_mhz"] == pytest.approx(30, rel=0.05)
    assert found["reg_zeta"] == pytest.approx(0.8, abs=0.05)
    assert found["ring_power_mw"] == pytest.approx(1.21 * 2, rel=0.01)
    with pytest.raises(fit.FitError):
        fit.fit_step_record(t, np.full_like(t, 1.21), supply, settled)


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


def fake_fit(monkeypatch, **options):
    asked, noise_flags, lines = [], [], []

    def regulator_step(corner, noise=True, tail=True):
        noise_flags.append((noise, tail))
        return {"vreg_v": 1.3}

    def sweep(corner, points, name, detail):
        asked.extend(points)
        detail.update({p: (1.3, 4.0) for p in points})
        return {p: bank_mhz(*p) for p in points}

    monkeypatch.setattr(fit, "regulator_step", regulator_step)
    params = fit.fit(None, sweep=sweep, log=lines.append, **options)
    return params, asked, noise_flags, lines


def test_fit_sweeps_every_band_end_and_reports_the_bank(monkeypatch):
    params, asked, noise_flags, lines = fake_fit(monkeypatch)
    assert sorted(asked) == sorted(fit.sweep_points())
    assert noise_flags == [(True, True)]
    assert len(params["bank_check"]) == 2 * len(fit.CHECK_BANDS)
    assert params["table"][13, 0] == pytest.approx(bank_mhz(13, 0))
    assert sum(line.startswith("bank:") for line in lines) == 2


def test_fit_near_a_word_sweeps_few_bands(monkeypatch):
    params, asked, noise_flags, _ = fake_fit(monkeypatch, near_mhz=800.0, noise=False,
                                             tail=False)
    assert noise_flags == [(False, False)]
    assert len(asked) == len(set(asked)) < 30
    band = fit.nearest_band(params["codes"], params["table"], 800.0)
    assert all((band, c) in params["sweep"] for c in fit.NEAR_CODES)
    assert {c for _, c in asked} == {fit.SEARCH_CODE} | set(fit.NEAR_CODES)
    assert params["table"][band, -1] == pytest.approx(bank_mhz(band, 384))


class StepCorner:
    name = "tt"
    vdd = 1.8

    def preamble(self, title):
        return "* %s\n" % title


def test_step_deck_starts_at_the_running_point(tmp_path):
    levels = {name: 0.9 for name in running.REGULATOR_NODES}
    ring = {name: 0.7 for name in running.RING_NODES}
    point = running.Point(levels, ring, 700e6, 4e-3, 1.3, 25e-12)
    text = fit.step_deck(StepCorner(), tmp_path, point)
    # the ring runs from time zero, no power-up sequence
    assert "vst start_s 0 0\n" in text and "ven bias_en_s 0 1.8\n" in text
    assert ".ic v(xldo.gate)=0.9" in text and ".ic v(xring.ph7b4)=0.7" in text
    # 272 to 304 sets bit 5 at the step and leaves the other bits
    assert "vd5 d5_s 0 pwl(0 0 %.6gp 0" % (fit.STEP_TIME * 1e12) in text
    assert "vd4 d4_s 0 1.8\n" in text and "vd8 d8_s 0 1.8\n" in text
    step = float(text.split("\ntran ")[1].split()[0])
    assert step * 700e6 * 50 == pytest.approx(1.0, rel=0.03)
    assert "wrdata %s v(vdac) v(vreg) i(vddl)" % (tmp_path / "step.txt") in text
    with pytest.raises(ValueError):
        fit.step_deck(StepCorner(), tmp_path, point._replace(ring={"ph0": 0.7}))

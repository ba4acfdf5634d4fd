# ------------------------------------------------------------------------------
# test_tuning.py    known-answer tests of the tuning bench helpers
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from benches import measure, tuning


class FakeCorner:
    name = "tt"
    vdd = 1.8

    def preamble(self, title):
        return "* %s\n" % title


def square(t, freq):
    return np.where((t * freq) % 1.0 < 0.5, 1.8, 0.0)


# ---------------------------------------------------------------- settled frequency

def test_settled_frequency_ignores_start():
    t = np.linspace(0, 40e-9, 40001)
    v = np.where(t < tuning.SETTLE, square(t, 300e6), square(t, 700e6))
    assert tuning.settled_frequency(t, v, 0.9) == pytest.approx(700e6, rel=2e-3)


def test_settled_frequency_fails_without_cycles():
    t = np.linspace(0, 40e-9, 4001)
    with pytest.raises(measure.MeasureError):
        tuning.settled_frequency(t, np.zeros_like(t), 0.9)
    with pytest.raises(measure.MeasureError):
        tuning.settled_frequency(t[t < 10e-9], square(t[t < 10e-9], 1e9), 0.9)
    v = square(t, 700e6)
    v[3000] = np.nan
    with pytest.raises(measure.MeasureError):
        tuning.settled_frequency(t, v, 0.9)


# ---------------------------------------------------------------- band step

def test_band_step_known_and_window():
    # every band spans the window, relative step 2 %, so the step is 2 % of 840
    f_low = 400 * 0.98 ** np.arange(4)
    f_high = 1200 * 0.98 ** np.arange(4)
    assert tuning.band_step_max(f_low, f_high) == pytest.approx(16.8)
    # a band that tops out at 700 MHz is judged at 700 MHz
    assert tuning.band_step_max([400, 392], [700, 686]) == pytest.approx(14.0)


def test_band_step_skips_bands_outside_window():
    # band 0 lies wholly above 840 MHz with a 10 % step to band 1
    f_low = [900, 810, 800]
    f_high = [1200, 1080, 1070]
    assert tuning.band_step_max(f_low, f_high) == pytest.approx(840 * 10 / 810)


def test_band_step_worst_in_both_orders():
    assert tuning.band_step_max([500, 490, 460], [1000, 980, 920]) == pytest.approx(840 * 30 / 490)
    assert tuning.band_step_max([500, 470, 460], [1000, 940, 920]) == pytest.approx(840 * 0.06)
    # the larger relative step of the two DAC ends counts
    assert tuning.band_step_max([500, 490], [1000, 950]) == pytest.approx(840 * 0.05)
    assert tuning.band_step_max([500, 475], [1000, 990]) == pytest.approx(840 * 0.05)


def test_band_step_fails_on_bad_input():
    with pytest.raises(measure.MeasureError):
        tuning.band_step_max([300, 290], [400, 390])
    with pytest.raises(measure.MeasureError):
        tuning.band_step_max([700, np.nan], [800, 790])
    with pytest.raises(measure.MeasureError):
        tuning.band_step_max([700], [800])
    with pytest.raises(measure.MeasureError):
        tuning.band_step_max([700, 690], [800])


# ---------------------------------------------------------------- fine ratio

def test_fine_ratio_known_and_both_orders():
    assert tuning.fine_ratio_min([400, 500], [800, 600]) == pytest.approx(1.2)
    assert tuning.fine_ratio_min([500, 400], [600, 800]) == pytest.approx(1.2)


def test_fine_ratio_fails_on_bad_input():
    with pytest.raises(measure.MeasureError):
        tuning.fine_ratio_min([400, 500], [800])
    with pytest.raises(measure.MeasureError):
        tuning.fine_ratio_min([0, 500], [800, 900])
    with pytest.raises(measure.MeasureError):
        tuning.fine_ratio_min([400, np.nan], [800, 900])


# ---------------------------------------------------------------- deck

def test_deck_sets_bits_lsb_first(tmp_path):
    text = tuning.deck(FakeCorner(), [(5, 258)], tmp_path)
    # band 5 = bits 0 and 2, code 258 = bits 1 and 8
    for k in range(5):
        level = 1.8 if k in (0, 2) else 0
        assert "alter vb%d dc=%g\n" % (k, level) in text
    for k in range(9):
        level = 1.8 if k in (1, 8) else 0
        assert "alter vd%d dc=%g\n" % (k, level) in text
    assert "point_b05_c258.txt" in text


def test_deck_step_gives_fifty_points_a_cycle():
    for band, code in ((0, 511), (31, 0), (16, 272)):
        stop, step = tuning._stop_and_step(band, code)
        assert stop > tuning.SETTLE + 5e-9
        bound = (650e6 + 1100e6 * code / 511) / (1 + 0.02 * band)
        assert step * bound * 50 == pytest.approx(1.0)


def test_sweep_rejects_points_outside_range():
    with pytest.raises(ValueError):
        tuning.sweep(FakeCorner(), [(32, 0)])
    with pytest.raises(ValueError):
        tuning.sweep(FakeCorner(), [(0, 512)])
    with pytest.raises(ValueError):
        tuning.sweep(FakeCorner(), [])


def test_stretch_lengthens_window_only():
    stop, step = tuning._stop_and_step(31, 0)
    long_stop, long_step = tuning._stop_and_step(31, 0, tuning.STRETCH)
    assert long_step == step
    assert long_stop - tuning.SETTLE == pytest.approx(tuning.STRETCH * (stop - tuning.SETTLE))

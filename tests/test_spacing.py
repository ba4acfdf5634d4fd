# ------------------------------------------------------------------------------
# test_spacing.py    band choice and decks of the spacing and power benches
# ------------------------------------------------------------------------------

import pytest

from benches.measure import MeasureError
from benches.running import REGULATOR_NODES, RING_NODES, LoadError
from benches.spacing import band_for, gap, nearest_band, window_deck


def test_band_for_known():
    # 1.0 ns at band 8 and 2.0 ns at band 24: 1.25 ns lies at band 12
    assert band_for((1.0e-9, 2.0e-9)) == 12
    # 800 MHz below band 8's period picks a lower band, not a higher one
    assert band_for((1.3e-9, 2.0e-9)) == 7


def test_band_for_clips_to_the_bank():
    assert band_for((1.5e-9, 2.0e-9)) == 0
    assert band_for((0.5e-9, 0.6e-9)) == 31


def test_band_for_bad_input_fails():
    with pytest.raises(MeasureError):
        band_for((2.0e-9, 1.0e-9))
    with pytest.raises(MeasureError):
        band_for((0.0, 1.0e-9))


# ---------------------------------------------------------------- settled band

def test_nearest_band_known():
    # 1.0 ns at band 0 and 3.2 % of it a band: 1.25 ns lies at band 7.8
    assert nearest_band(1.0e-9, 0) == 8
    assert nearest_band(1.0e-9 * (1 + 0.032 * 8), 8) == 8
    # a faster band 6 moves the choice up, a slower one down
    assert nearest_band(1.0e-9 * 1.192 * 0.9, 6) > 8 > nearest_band(1.0e-9 * 1.192 * 1.1, 6)


def test_nearest_band_clips_and_fails():
    assert nearest_band(2.0e-9, 0) == 0
    assert nearest_band(0.5e-9, 0) == 31
    with pytest.raises(MeasureError):
        nearest_band(0.0, 6)
    with pytest.raises(MeasureError):
        nearest_band(1.0e-9, 40)


def test_gap_grows_with_the_step():
    assert gap(0) == 0
    assert gap(1) == pytest.approx(4e-9) and gap(-1) == pytest.approx(4e-9)
    assert gap(3) == pytest.approx(8e-9)
    assert gap(30) == pytest.approx(20e-9)


class FakeCorner:
    name = "tt"
    vdd = 1.8

    def preamble(self, title):
        return "* %s\n" % title


def test_window_starts_at_the_running_point():
    levels = {name: 1.0 for name in REGULATOR_NODES}
    ring = {name: 0.5 for name in RING_NODES}
    text = window_deck(FakeCorner(), 5, levels, ring, 14e-9, 12.5e-12)
    assert "vst start_s 0 0\n" in text
    assert ".ic v(xldo.gate)=1" in text and ".ic v(xring.ph7b4)=0.5" in text
    assert "vb0 band0_s 0 1.8" in text and "vb1 band1_s 0 0" in text and "vb2 band2_s 0 1.8" in text
    assert "tran 1.25e-11 1.4e-08 0 1.25e-11" in text
    with pytest.raises(LoadError):
        window_deck(FakeCorner(), 5, levels, {"ph0": 0.5}, 14e-9, 12.5e-12)

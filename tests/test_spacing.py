# ------------------------------------------------------------------------------
# test_spacing.py    band choice of the spacing and power benches
# ------------------------------------------------------------------------------

import pytest

from benches.measure import MeasureError
from benches.spacing import band_for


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

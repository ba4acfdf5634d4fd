# ------------------------------------------------------------------------------
# test_spacing.py    window deck of the spacing bench
# ------------------------------------------------------------------------------

import pytest

from benches.running import REGULATOR_NODES, RING_NODES, LoadError
from benches.spacing import window_deck


class FakeCorner:
    name = "tt"
    vdd = 1.8

    def preamble(self, title):
        return "* %s\n" % title


def test_window_starts_at_the_running_point():
    levels = {name: 1.0 for name in REGULATOR_NODES}
    ring = {name: 0.5 for name in RING_NODES}
    text = window_deck(FakeCorner(), 5, 252, levels, ring, 14e-9, 12.5e-12)
    assert "vst start_s 0 0\n" in text
    assert ".ic v(xldo.gate)=1" in text and ".ic v(xring.ph7b4)=0.5" in text
    assert "vb0 band0_s 0 1.8" in text and "vb1 band1_s 0 0" in text and "vb2 band2_s 0 1.8" in text
    assert "vd2 d2_s 0 1.8" in text and "vd0 d0_s 0 0" in text and "vd8 d8_s 0 0" in text
    assert "tran 1.25e-11 1.4e-08 0 1.25e-11" in text
    with pytest.raises(LoadError):
        window_deck(FakeCorner(), 5, 252, levels, {"ph0": 0.5}, 14e-9, 12.5e-12)

# ------------------------------------------------------------------------------
# test_spice.py    reading values that ngspice prints
# ------------------------------------------------------------------------------

import pytest

from benches import spice


def test_printed_reads_value_and_fails_when_absent():
    log = ("Circuit: x\nv(vdac) = 1.234500e+00\nv(vrefhi) = 1.4\n"
           "snap3               =  7.500e-01 at=  8.000e-09\n")
    assert spice.printed(log, "v(vdac)") == pytest.approx(1.2345)
    assert spice.printed(log, "v(vrefhi)") == pytest.approx(1.4)
    assert spice.printed(log, "SNAP3") == pytest.approx(0.75)
    with pytest.raises(spice.SimError):
        spice.printed(log, "v(vreflo)")
    with pytest.raises(spice.SimError):
        spice.printed("v(vreg) = nan-ish\n", "v(vreg)")

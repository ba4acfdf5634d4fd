# ------------------------------------------------------------------------------
# test_spacing.py    band choice of the spacing and power benches
# ------------------------------------------------------------------------------

import pytest

from benches.measure import MeasureError
from benches.spacing import SEEDED, band_for, deck, operating_point
from benches.spice import SimError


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


# ---------------------------------------------------------------- operating point

class FakeCorner:
    name = "tt"
    vdd = 1.8

    def preamble(self, title):
        return "* %s\n" % title


def write_probe(path, times):
    # wrdata layout: a time and a value column for every node
    rows = []
    for n, time in enumerate(times):
        row = []
        for k in range(len(SEEDED)):
            row += [time, 0.1 * k + n]
        rows.append(" ".join("%.9g" % value for value in row))
    path.write_text("\n".join(rows) + "\n")


def test_operating_point_takes_the_first_row(tmp_path):
    write_probe(tmp_path / "operating.txt", [0.0, 1e-12, 2e-12])
    point = operating_point(tmp_path / "operating.txt")
    assert list(point) == SEEDED
    assert point["vrefhi"] == pytest.approx(0.0)
    assert point["vreg"] == pytest.approx(0.5)
    assert point["clk7"] == pytest.approx(0.1 * (len(SEEDED) - 1))


def test_operating_point_bad_input_fails(tmp_path):
    with pytest.raises(SimError):
        operating_point(tmp_path / "missing.txt")
    write_probe(tmp_path / "late.txt", [1e-12, 2e-12])
    with pytest.raises(MeasureError):
        operating_point(tmp_path / "late.txt")
    (tmp_path / "short.txt").write_text("0 1.2 0 0.4\n1e-12 1.2 1e-12 0.4\n")
    with pytest.raises(SimError):
        operating_point(tmp_path / "short.txt")


def test_nodeset_and_operating_file_only_where_asked():
    runs = [(8, 16e-9, 16e-12, "probe8.txt"), (24, 16e-9, 16e-12, "probe24.txt")]
    probe = deck(FakeCorner(), runs, operating="operating.txt")
    assert probe.count("wrdata operating.txt v(vrefhi)") == 1
    assert probe.index("wrdata operating.txt") < probe.index("tran", probe.index("probe8.txt"))
    assert ".nodeset" not in probe
    run = deck(FakeCorner(), runs[:1], {"vreg": 1.39, "ph0": 0.2})
    assert ".nodeset v(ph0)=0.2" in run and ".nodeset v(vreg)=1.39" in run
    assert "operating.txt" not in run

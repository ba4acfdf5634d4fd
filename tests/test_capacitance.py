# ------------------------------------------------------------------------------
# test_capacitance.py    wiring load read from the extracted ring
# ------------------------------------------------------------------------------

import os

import pytest

from layout.capacitance import ExtractError, capacitors, main, node_loads, plate_loads, spread, value

CASE = os.path.join(os.path.dirname(__file__), "cases", "ring_extracted.spice")
F = 1e-15


def loads():
    with open(CASE) as handle:
        return node_loads(capacitors(handle.read()))


def test_values_and_suffixes():
    assert value("10f") == pytest.approx(10e-15)
    assert value("1.5e-15") == pytest.approx(1.5e-15)
    assert value("2p") == pytest.approx(2e-12)


def test_garbled_value_fails():
    with pytest.raises(ExtractError):
        value("ten")
    with pytest.raises(ExtractError):
        value("-1f")


def test_known_loads():
    load = loads()
    # ph0: 10 to vss and 1 to ph1's plate, 2 to ph1, 3 to its own plate
    assert load["ph0"]["other"] == pytest.approx(11 * F)
    assert load["ph0"]["phases"] == pytest.approx(2 * F)
    assert load["ph0"]["bank"] == pytest.approx(3 * F)
    assert load["ph0"]["total"] == pytest.approx(16 * F)
    # either terminal order counts, and the other subcircuit is not read
    assert load["ph1"]["total"] == pytest.approx(13 * F)
    assert load["ph3"]["other"] == pytest.approx(13 * F)
    assert load["ph5"]["total"] == pytest.approx(15.5 * F)
    assert load["ph6"]["bank"] == pytest.approx(4 * F)


def test_known_plate_loads():
    with open(CASE) as handle:
        plates = plate_loads(capacitors(handle.read()))
    # every plate has bit + 1 fF to vss; ph0b4 has 3 to ph0, ph1b4 1 to ph0,
    # and ph6b0 4 to ph6 written with the node second
    assert plates["ph0", 4]["own"] == pytest.approx(3 * F)
    assert plates["ph0", 4]["other"] == pytest.approx(5 * F)
    assert plates["ph1", 4]["own"] == pytest.approx(0)
    assert plates["ph1", 4]["other"] == pytest.approx(6 * F)
    assert plates["ph6", 0]["own"] == pytest.approx(4 * F)
    assert plates["ph6", 0]["other"] == pytest.approx(1 * F)
    assert plates["ph3", 2]["other"] == pytest.approx(3 * F)


def test_missing_plate_fails():
    with open(CASE) as handle:
        text = handle.read().replace("Cb32 ph3b2 vss 3e-15\n", "")
    with pytest.raises(ExtractError, match="ph3b2"):
        plate_loads(capacitors(text))


def test_spread_both_orders():
    load = loads()
    share, high, low = spread(load)
    totals = [entry["total"] for entry in load.values()]
    assert (high, low) == ("ph6", "ph2")
    assert share == pytest.approx((20 - 12) / (sum(totals) / 8 / F))
    load["ph2"]["total"], load["ph6"]["total"] = load["ph6"]["total"], load["ph2"]["total"]
    assert spread(load)[1:] == ("ph2", "ph6")


def test_missing_node_fails():
    with open(CASE) as handle:
        text = handle.read().replace("C7 ph7 vss 17e-15\n", "")
    with pytest.raises(ExtractError):
        node_loads(capacitors(text))


def test_capacitor_without_value_fails():
    with pytest.raises(ExtractError):
        capacitors(".subckt ring ph0 vss\nC0 ph0 vss\n.ends ring\n")


def test_no_ring_subcircuit_fails():
    with pytest.raises(ExtractError):
        capacitors(".subckt other ph0 vss\nC0 ph0 vss 1f\n.ends other\n")


def test_main_missing_or_garbled_file_fails(tmp_path, capsys):
    assert main(["capacitance", str(tmp_path / "none.spice")]) == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt ring ph0 vss\nC0 ph0 vss lots\n.ends ring\n")
    assert main(["capacitance", str(garbled)]) == 1
    assert main(["capacitance", CASE]) == 0
    out = capsys.readouterr().out
    assert "spread_pct" in out
    assert "b4          0.38      5.12" in out

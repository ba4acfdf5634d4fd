# ------------------------------------------------------------------------------
# test_registers.py    register table against the RTL address package
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from model import registers

ROOT = Path(__file__).resolve().parent.parent
LINE = re.compile(r"localparam\s+logic\s*\[3:0\]\s+A_(\w+)\s*=\s*4'h([0-9A-Fa-f])\s*;")


def package_addresses(text):
    """Addresses named in the SystemVerilog package text; none found is an error."""
    found = {name: int(value, 16) for name, value in LINE.findall(text)}
    if not found:
        raise ValueError("no register addresses in the package")
    return found


def test_table_matches_the_package():
    text = (ROOT / "rtl" / "address_map.sv").read_text()
    assert package_addresses(text) == registers.ADDRESS


def test_addresses_are_distinct_and_fit_the_bus():
    values = list(registers.ADDRESS.values())
    assert len(set(values)) == len(values)
    assert all(0 <= v < 16 for v in values)


def test_a_changed_address_is_seen():
    text = (ROOT / "rtl" / "address_map.sv").read_text()
    moved = text.replace("A_KP_TRK  = 4'h8", "A_KP_TRK  = 4'h9")
    assert package_addresses(moved) != registers.ADDRESS


def test_garbled_package_fails():
    with pytest.raises(ValueError):
        package_addresses("package address_map;\nendpackage\n")


@pytest.mark.parametrize("path", ["rtl/regs.sv", "tb/logic_tb.sv", "model/bench/model_bench.sv"])
def test_no_private_address_copies(path):
    text = (ROOT / path).read_text()
    assert "import address_map::*;" in text
    assert not LINE.search(text)


# ---------------------------------------------------------------- start-up waits

WAIT = re.compile(r"(wait_charge|wait_start|wait_ring)\s*<=\s*5'd(\d+)\s*;")


def reset_waits(text):
    """Reset values of the start-up waits in regs.sv; a missing one is an error."""
    found = {name: int(value) for name, value in WAIT.findall(text)}
    if set(found) != {"wait_charge", "wait_start", "wait_ring"}:
        raise ValueError("start-up waits missing from the register reset")
    return found


def test_start_up_waits_match_the_reset():
    found = reset_waits((ROOT / "rtl" / "regs.sv").read_text())
    assert found == {"wait_charge": registers.WAIT_CHARGE, "wait_start": registers.WAIT_START,
                     "wait_ring": registers.WAIT_RING}
    assert registers.CHARGE_S == pytest.approx(110e-9)
    assert registers.START_HOLD_S == pytest.approx(50e-9)


def test_changed_or_missing_wait_is_seen():
    text = (ROOT / "rtl" / "regs.sv").read_text()
    moved = text.replace("wait_start      <= 5'd4;", "wait_start      <= 5'd9;")
    assert reset_waits(moved)["wait_start"] == 9
    with pytest.raises(ValueError):
        reset_waits(text.replace("wait_ring       <= 5'd11;", ""))


# ---------------------------------------------------------------- operating point

CODE = re.compile(r"(search_code|delta)\s*<=\s*9'd(\d+)\s*;")


def reset_codes(text):
    """Reset values of the search code and delta in regs.sv; a missing one is an error."""
    found = {name: int(value) for name, value in CODE.findall(text)}
    if set(found) != {"search_code", "delta"}:
        raise ValueError("search code or delta missing from the register reset")
    return found


def test_operating_point_matches_the_reset():
    found = reset_codes((ROOT / "rtl" / "regs.sv").read_text())
    assert found == {"search_code": registers.SEARCH_CODE, "delta": registers.DELTA}
    assert registers.FINE_START_CODE == registers.SEARCH_CODE - registers.DELTA


def test_changed_or_missing_code_is_seen():
    text = (ROOT / "rtl" / "regs.sv").read_text()
    moved = text.replace("search_code     <= 9'd272;", "search_code     <= 9'd300;")
    assert reset_codes(moved)["search_code"] == 300
    with pytest.raises(ValueError):
        reset_codes(text.replace("delta           <= 9'd20;", ""))


# ---------------------------------------------------------------- search start

SETTLE = re.compile(r"localparam\s+logic\s*\[2:0\]\s+SETTLE_START\s*=\s*3'd(\d+)\s*;")


def search_discards(text):
    """Count samples discarded after the search's go, from band_search.sv."""
    found = SETTLE.findall(text)
    if len(found) != 1:
        raise ValueError("SETTLE_START missing from the band search, or given twice")
    return int(found[0])


def test_search_discards_match_the_rtl():
    text = (ROOT / "rtl" / "band_search.sv").read_text()
    assert search_discards(text) == registers.SEARCH_DISCARDS
    assert "settle_length <= SETTLE_START;" in text


def test_changed_or_missing_discards_are_seen():
    text = (ROOT / "rtl" / "band_search.sv").read_text()
    line = "SETTLE_START = 3'd%d;" % registers.SEARCH_DISCARDS
    assert line in text
    assert search_discards(text.replace(line, "SETTLE_START = 3'd6;")) == 6
    with pytest.raises(ValueError):
        search_discards(text.replace(line, ""))

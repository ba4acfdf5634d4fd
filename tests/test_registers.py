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

# ------------------------------------------------------------------------------
# test_merge.py    parallel fingers of the extracted ring
# ------------------------------------------------------------------------------

import os

import pytest

from layout.merge import MergeError, main, merge

CASE = os.path.join(os.path.dirname(__file__), "cases", "ring_fingers.spice")


def merged():
    with open(CASE) as handle:
        return [line.split() for line in merge(handle.read()).splitlines()]


def instance(lines, *words):
    found = [line for line in lines if line and line[0].startswith("X") and all(w in line for w in words)]
    assert len(found) == 1
    return dict(word.split("=") for word in found[0] if "=" in word), found[0]


def test_fingers_in_both_orientations_merge():
    values, line = instance(merged(), "sky130_fd_pr__pfet_01v8", "w=10")
    assert values["m"] == values["mult"] == "4"
    # drain and source taken the same way round: the two outer columns lie on vreg
    assert line[1:5] == ["ph0", "ph3", "vreg", "vreg"]
    assert float(values["ad"]) == pytest.approx(1.45)
    assert float(values["as"]) == pytest.approx((3 + 1.45 + 1.45 + 3) / 4)
    assert float(values["ps"]) == pytest.approx((20.6 + 10.29 + 10.29 + 20.6) / 4)
    assert float(values["pd"]) == pytest.approx(10.29)


def test_other_sizes_and_units_stay_apart():
    lines = merged()
    assert instance(lines, "w=8")[0]["m"] == "1"
    assert instance(lines, "sky130_fd_pr__cap_mim_m3_1")[0]["m"] == "2"
    assert instance(lines, "sky130_fd_pr__nfet_01v8")[0]["m"] == "1"
    assert ["C0", "ph0", "vss", "10f"] in lines
    assert sum(1 for line in lines if line and line[0].startswith("X")) == 4


def test_garbled_instance_fails():
    with pytest.raises(MergeError):
        merge(".subckt ring a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=0.7\n.ends ring\n")
    with pytest.raises(MergeError):
        merge(".subckt ring a b\nX0 a b a b sky130_fd_pr__nfet_01v8 ad=x as=1 pd=1 ps=1 w=1 l=1\n.ends ring\n")
    with pytest.raises(MergeError):
        merge(".subckt ring a b\nX0 a b sky130_fd_pr__res_generic_po w=1 l=1\n.ends ring\n")


def test_empty_netlist_fails():
    with pytest.raises(MergeError):
        merge(".subckt ring a b\nC0 a b 1f\n.ends ring\n")


def test_main_missing_file_fails(tmp_path):
    assert main(["merge", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
    assert main(["merge", CASE, str(tmp_path / "out.spice")]) == 0
    assert "m=4" in (tmp_path / "out.spice").read_text()

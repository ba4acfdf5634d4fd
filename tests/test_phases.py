# ------------------------------------------------------------------------------
# test_phases.py    deck pieces of the ring core and its loads
# ------------------------------------------------------------------------------

import pytest

from benches import phases


def cards(lines, prefix):
    return [line for line in lines if line.split()[:1] and line.split()[0].startswith(prefix)]


# ---------------------------------------------------------------- drivers

def test_level_source_constant_and_steps():
    assert phases.level_source("en", "bias_en", 1.8, [(0, 1)]) == [
        "ven bias_en_s 0 1.8", "ren bias_en_s bias_en 1000"]
    source = phases.level_source("st", "start", 1.8, [(0, 1), (2e-9, 0)], edge=80e-12)[0]
    assert source == "vst start_s 0 pwl(0 1.8 2000p 1.8 2080p 0)"


def test_level_source_needs_a_step_at_zero():
    with pytest.raises(ValueError):
        phases.level_source("en", "bias_en", 1.8, [(1e-9, 1)])
    with pytest.raises(ValueError):
        phases.level_source("en", "bias_en", 1.8, [])


def test_controls_words_lsb_first():
    lines = phases.controls(1.8, code=258, band=5)
    high = {line.split()[0] for line in lines if line.startswith("v") and line.endswith(" 1.8")}
    assert high == {"ven", "vle", "vd1", "vd8", "vb0", "vb2"}
    assert "vch charge_s 0 0" in lines


def test_controls_steps_and_omissions():
    lines = phases.controls(1.8, code=[(0, 1), (4e-7, 2)], regulator=None, start=None)
    assert cards(lines, "vle") == [] and cards(lines, "vst") == [] and cards(lines, "vb") == []
    assert cards(lines, "vd0")[0].endswith("pwl(0 1.8 400000p 1.8 400100p 0)")
    assert cards(lines, "vd1")[0].endswith("pwl(0 0 400000p 0 400100p 1.8)")


def test_supplies_name_rails_and_ac():
    assert phases.supplies(1.8, rails=["vddl", "aux"])[1:4] == [
        "vdd vdd 0 1.8", "vddl vddl 0 1.8", "vaux aux 0 1.8"]
    assert "vdd vdd 0 dc 1.8 ac 1" in phases.supplies(1.8, ac=True)


# ---------------------------------------------------------------- blocks

def test_blocks_cut_and_rails():
    lines = phases.blocks(upto="dac", rails={"dac": "vdd_dac"})
    assert [line.split()[0] for line in lines if line.startswith("x")] == ["xbias", "xdac"]
    assert " vdd_dac 0 dac" in cards(lines, "xdac")[0]
    whole = phases.blocks(ring_probe=True)
    assert len(cards(whole, "xbuf")) == 8
    assert cards(whole, "xring")[0].startswith("xring vreg_ring 0 start band0")
    assert cards(whole, "vring") == ["vring vreg vreg_ring 0"]
    with pytest.raises(ValueError):
        phases.blocks(upto="saff")


# ---------------------------------------------------------------- loads

def gate_width(lines, net, device):
    total = 0.0
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[2] == net and words[5] == device:
            total += float(next(w for w in words if w.startswith("w="))[2:])
    return total


def test_dummy_loads_match_on_every_phase():
    lines = phases.loads()
    for k in range(8):
        assert "cspine%d clk%d 0 60f" % (k, k) in lines
        assert gate_width(lines, "clk%d" % k, "sky130_fd_pr__nfet_01v8") == pytest.approx(5.0)
        assert gate_width(lines, "clk%d" % k, "sky130_fd_pr__pfet_01v8") == pytest.approx(1.0)


def test_real_blocks_replace_their_dummies():
    lines = phases.loads(samplers="real", counter="real", ref="refclk", outputs="tdc_q",
                         output_wire=None)
    assert cards(lines, "xsaff3") == ["xsaff3 clk3 clk7 refclk tdc_q3 vdd 0 saff"]
    assert cards(lines, "xsaff4") == ["xsaff4 clk4 clk0 refclk tdc_q4 vdd 0 saff"]
    assert cards(lines, "xcount")[0].startswith("xcount clk0 refclk cnt_en cnt0")
    assert cards(lines, "xsi") == [] and cards(lines, "ctdc_q") == []
    assert cards(lines, "xcin0") == [] and len(cards(lines, "xcin")) == 7
    assert len(cards(phases.loads(samplers="real"), "cq")) == 8


def test_loads_reject_unknown_modes():
    with pytest.raises(ValueError):
        phases.loads(samplers="ideal")
    with pytest.raises(ValueError):
        phases.loads(counter="none")


def test_held_levels_invert_the_dac_bits():
    levels = phases.held_levels(1.8, code=5)
    assert levels["xdac.e0"] == 0 and levels["xdac.e2"] == 0
    assert levels["xdac.e1"] == 1.8 and levels["xdac.e8"] == 1.8
    assert len(levels) == 9
    with pytest.raises(ValueError):
        phases.held_levels(1.8, code=512)
    with pytest.raises(ValueError):
        phases.held_levels(1.8, code=-1)


def test_held_levels_of_ring_reference_and_enables():
    levels = phases.held_levels(1.8, ring_held=True, reference_low=True, enabled=True)
    assert [levels["clk%d" % k] for k in range(8)] == [0, 0, 0, 0, 1.8, 1.8, 1.8, 0]
    assert levels["xbuf4.mid"] == 0 and levels["xbuf7.mid"] == 1.8
    assert levels["refpad"] == 0 and levels["refclk"] == 0 and levels["xrefbuf.mid"] == 1.8
    assert levels["xbias.tdone"] == 1.8 and levels["xbias.gear"] == 0 and levels["xldo.enb"] == 0
    assert phases.held_levels(1.8) == {}


def test_held_counter_holds_ones_with_its_clocks_low():
    levels = phases.held_levels(1.62, counter=True)
    assert all(levels["cnt%d" % k] == 1.62 and levels["xcount.q%d" % k] == 1.62 for k in range(5))
    assert all(levels["xcount.r%d_qb" % k] == 0 for k in range(5))
    # x follows the inverse of each stage's data: low toggle data and reference, high s1 and q
    assert levels["xcount.b0_x"] == 1.62 and levels["xcount.s1_x"] == 1.62
    assert levels["xcount.s2_x"] == 0 and levels["xcount.r3_x"] == 0
    assert levels["xcount.ck"] == 0 and levels["xcount.gclk"] == 0 and levels["xcount.enb"] == 1.62
    assert "xcount.r0_a" not in levels
    samplers = phases.held_levels(1.8, samplers=True)
    assert samplers["xsaff7.set"] == 0 and samplers["xsaff0.sn"] == 1.8
    assert not any(node.endswith((".q", ".qb")) for node in samplers)


def test_counter_state_holds_its_words():
    levels = phases.counter_state(1.8, count=0, capture=16, synchroniser=(1, 1, 1))
    assert [levels["cnt%d" % k] for k in range(5)] == [0, 0, 0, 0, 1.8]
    assert [levels["xcount.r%d_qb" % k] for k in range(5)] == [1.8, 1.8, 1.8, 1.8, 0]
    assert all(levels["xcount.q%d" % k] == 0 and levels["xcount.b%d_qb" % k] == 1.8 for k in range(5))
    assert [levels["xcount.s%d" % k] for k in (1, 2, 3)] == [1.8] * 3
    assert [levels["xcount.s%d_qb" % k] for k in (1, 2, 3)] == [0] * 3
    assert levels["xcount.s3n"] == 0 and levels["xcount.gclk"] == 0
    # each synchroniser stage's data is the stage before, the first the reference
    levels = phases.counter_state(1.8, synchroniser=(0, 1, 0), reference=1)
    assert [levels["xcount.s%d_x" % k] for k in (1, 2, 3)] == [0, 1.8, 0]
    assert levels["xcount.s3n"] == 1.8 and levels["xcount.s2_qb"] == 0


def test_counter_state_counts_up_by_one():
    for count in range(32):
        levels = phases.counter_state(1.8, count=count)
        data = sum(int(levels["xcount.b%d_x" % k] == 0) << k for k in range(5))
        assert data == (count + 1) % 32
        assert sum(int(levels["xcount.q%d" % k] > 0) << k for k in range(5)) == count
    # 5: carry into bit 2 off, so only the stack node under q2 is known low
    levels = phases.counter_state(1.8, count=5)
    assert levels["xcount.c2b"] == 1.8 and levels["xcount.c3"] == 0
    assert levels["xcount.c3_1"] == 0
    assert not any(node in levels for node in ("xcount.c2_0", "xcount.c3_0", "xcount.c4_0", "xcount.c4_2"))


def test_counter_held_is_the_state_of_ones():
    assert phases.counter_held(1.8) == phases.counter_state(1.8, count=31, capture=31, synchroniser=(1, 1, 1))
    assert len(phases.counter_held(1.8)) == 99


def test_counter_state_bad_words_fail():
    for arguments in ({"count": 32}, {"capture": -1}, {"synchroniser": (1, 1)},
                      {"synchroniser": (1, 2, 1)}, {"reference": 0.5}):
        with pytest.raises(ValueError):
            phases.counter_state(1.8, **arguments)


def test_nodeset_cards_in_node_order():
    assert phases.nodeset_cards({"vdac": 0.9683, "cnt0": 1.8}) == [
        ".nodeset v(cnt0)=1.8", ".nodeset v(vdac)=0.9683"]

# ------------------------------------------------------------------------------
# test_dac_linearity.py    operating-point states of the DAC bench
# ------------------------------------------------------------------------------

import pytest

from benches import dac_linearity, spice

STATE = """state at code {code}
charge = 0.000000000e+00
d0 = 0.000000000e+00
vrefhi = {high}
vreflo = 8.952512213e-01
xbias.wx = 1.481004768e+00
xldo.vfb = 8.994450000e-01
xdac.n7 = 8.952510000e-01
vreg = 1.284920000e+00
"""


class FakeCorner:
    vdd = 1.8

    def preamble(self, title):
        return "* %s\n" % title


def log(*codes):
    return "Note: op\n" + "".join(STATE.format(code=code, high=1.03 + code * 1e-6) for code in codes)


def test_states_by_anchor_keep_bias_and_regulator_nodes_only():
    states = dac_linearity.start_states(log(32, 96), [32, 96])
    assert sorted(states) == [32, 96]
    names = dict(states[96])
    assert names["vrefhi"] == pytest.approx(1.030096)
    assert names["xbias.wx"] == pytest.approx(1.481004768)
    assert "xldo.vfb" in names and "vreg" in names
    assert "xdac.n7" not in names and "d0" not in names and "charge" not in names


def test_states_missing_an_anchor_fail():
    with pytest.raises(spice.SimError):
        dac_linearity.start_states(log(32), [32, 96])


def test_states_without_references_fail():
    text = log(32).replace("vrefhi", "vrefhx")
    with pytest.raises(spice.SimError):
        dac_linearity.start_states(text, [32])


def test_sweep_deck_sets_every_state_node_and_walks_the_codes(tmp_path):
    class Corner:
        vdd = 1.8
        def preamble(self, title):
            return "* %s\n" % title
    state = dac_linearity.start_states(log(32), [32])[32]
    deck = dac_linearity.sweep_deck(Corner(), state, list(range(0, 64)), tmp_path / "levels.log")
    assert deck.count(".nodeset") == len(state)
    assert ".nodeset v(xdac" not in deck
    assert deck.count("\nop\n") == 64
    # code 63 sets the six low bits, none above
    assert "alter vd5 dc = 1.8000" in deck and "alter vd6 dc = 1.8000" not in deck


def test_sweep_deck_without_a_state_fails(tmp_path):
    with pytest.raises(spice.SimError):
        dac_linearity.sweep_deck(FakeCorner(), [], list(range(64, 128)), tmp_path / "levels.log")


def test_driver_guess_follows_each_bit_in_its_own_polarity():
    lines = dac_linearity.driver_guess(0b10, 1.8).splitlines()
    assert len(lines) == 18
    n0, p0, n1, p1 = lines[0], lines[1], lines[2], lines[3]
    # bit 0 low: the inverter output sits at vdd
    assert n0 == "alter @m.xdac.xi0n.msky130_fd_pr__nfet_01v8[ic] = [ 1.8000 0.0000 0 ]"
    assert p0 == "alter @m.xdac.xi0p.msky130_fd_pr__pfet_01v8[ic] = [ 0.0000 -1.8000 0 ]"
    # bit 1 high: the output sits at ground
    assert n1 == "alter @m.xdac.xi1n.msky130_fd_pr__nfet_01v8[ic] = [ 0.0000 1.8000 0 ]"
    assert p1 == "alter @m.xdac.xi1p.msky130_fd_pr__pfet_01v8[ic] = [ -1.8000 0.0000 0 ]"


def test_driver_guess_after_a_carry_sets_only_the_changed_bits():
    lines = dac_linearity.driver_guess(128, 1.8, previous=127).splitlines()
    assert len(lines) == 16
    assert not any("xi8" in line for line in lines)
    assert dac_linearity.driver_guess(5, 1.8, previous=5) == ""


def test_sweep_deck_guesses_the_drivers_and_drops_each_plot(tmp_path):
    state = dac_linearity.start_states(log(32), [32])[32]
    deck = dac_linearity.sweep_deck(FakeCorner(), state, list(range(0, 4)), tmp_path / "levels.log")
    points = deck.split(".control\n")[1].split("\nop\n")
    assert len(points) == 5
    # the first point sets every driver, the second only bit 0
    assert points[0].count("[ic]") == 18 and points[1].count("[ic]") == 2
    assert deck.count("destroy all") == 4


def test_carry_deck_starts_from_the_anchor_and_the_first_code(tmp_path):
    state = dac_linearity.start_states(log(256), [256])[256]
    deck = dac_linearity.carry_deck(FakeCorner(), tmp_path / "carry.dat", state)
    assert deck.count(".nodeset") == len(state)
    control = deck.split(".control\n")[1]
    guess = control.split("\ntran ")[0]
    # code 127: bits 0 to 6 high, so their inverters' n devices are on
    assert "xi6n.msky130_fd_pr__nfet_01v8[ic] = [ 0.0000 1.8000 0 ]" in guess
    assert "xi7n.msky130_fd_pr__nfet_01v8[ic] = [ 1.8000 0.0000 0 ]" in guess

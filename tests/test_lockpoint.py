# ------------------------------------------------------------------------------
# test_lockpoint.py    band and code choice of the lock point
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches import lockpoint
from benches.measure import MeasureError


def bank(band, base=1.0e-9, slope=0.032):
    """Frequency of a ring whose period is linear in the band code."""
    return 1 / (base * (1 + slope * band))


# ---------------------------------------------------------------- band

def test_band_position_known():
    # 1.0 ns at band 0 and 1.1 ns at band 10: 1.25 ns lies at band 25
    assert lockpoint.band_position([0, 10], [1e9, 1 / 1.1e-9]) == pytest.approx(25)
    assert lockpoint.band_position([4, 5], [bank(4), bank(5)], bank(7.5)) == pytest.approx(7.5)


def test_search_band_is_the_last_one_at_or_above_target():
    bands, f = [4, 5], [bank(4), bank(5)]
    assert lockpoint.search_band(bands, f, bank(7.5)) == 7
    assert lockpoint.search_band(bands, f, bank(7.0)) == 7
    assert lockpoint.search_band(bands, f, bank(6.99)) == 6
    # a faster target moves the band down, never up
    assert lockpoint.search_band(bands, f, bank(2.2)) == 2


def test_search_band_order_of_the_bands_does_not_matter():
    assert lockpoint.search_band([5, 4], [bank(5), bank(4)], bank(7.5)) == 7


def test_search_band_factor_of_two():
    # the same ring twice as fast reaches the target far up the bank
    f = [bank(4), bank(5)]
    assert lockpoint.search_band([4, 5], np.multiply(f, 2), 2 * bank(7.5)) == 7
    with pytest.raises(MeasureError):
        lockpoint.search_band([4, 5], np.multiply(f, 2), bank(7.5))


def test_search_band_outside_the_bank_fails():
    f = [bank(4), bank(5)]
    with pytest.raises(MeasureError):
        lockpoint.search_band([4, 5], f, bank(-1))
    with pytest.raises(MeasureError):
        lockpoint.search_band([4, 5], f, bank(31.5))


def test_period_falling_with_the_band_fails():
    with pytest.raises(MeasureError):
        lockpoint.search_band([4, 5], [bank(5), bank(4)], bank(7))


@pytest.mark.parametrize("bands, f", [([4], [1e9]), ([4, 5], [1e9]), ([4, 5], [1e9, np.nan]),
                                      ([4, 5], [1e9, 0.0]), ([4, 4], [1e9, 0.9e9])])
def test_garbled_band_input_fails(bands, f):
    with pytest.raises(MeasureError):
        lockpoint.search_band(bands, f, 8e8)


def test_band_frequency_known():
    assert lockpoint.band_frequency([4, 5], [bank(4), bank(5)], 9) == pytest.approx(bank(9))
    assert lockpoint.band_frequency([5, 4], [bank(5), bank(4)], 5) == pytest.approx(bank(5))
    with pytest.raises(MeasureError):
        lockpoint.band_frequency([4, 4], [bank(4), bank(4)], 5)


def test_first_band_known():
    # 1.0 ns at band 0 and 3.2 % a band: 1.25 ns lies at band 7.8
    assert lockpoint.first_band(1e9, 0, 800e6) == 7
    assert lockpoint.first_band(bank(6), 6, 800e6) == 7
    # a faster reading moves the guess up, a slower one down
    assert lockpoint.first_band(bank(6) * 1.05, 6, 800e6) > 7 > lockpoint.first_band(bank(6) * 0.95, 6, 800e6)
    with pytest.raises(MeasureError):
        lockpoint.first_band(0.0, 6)
    with pytest.raises(MeasureError):
        lockpoint.first_band(1e9, 40)


# ---------------------------------------------------------------- code

def test_next_code_from_one_point_takes_the_gain():
    # 13 MHz fast at 0.65 MHz a code: 20 codes down
    assert lockpoint.next_code([272], [813e6], 800e6, 0.65e6) == 252
    assert lockpoint.next_code([272], [787e6], 800e6, 0.65e6) == 292


def test_next_code_from_two_points_takes_the_secant():
    # 0.5 MHz a code through 272 and 252
    assert lockpoint.next_code([272, 252], [813e6, 803e6], 800e6) == 246
    assert lockpoint.next_code([252, 272], [803e6, 813e6], 800e6) == 246
    # a gain twice as large moves the code half as far
    assert lockpoint.next_code([272, 252], [823e6, 803e6], 800e6) == 249


def test_next_code_clips_to_the_dac():
    assert lockpoint.next_code([10], [900e6], 800e6, 0.65e6) == 0
    assert lockpoint.next_code([500], [700e6], 800e6, 0.65e6) == 511


def test_next_code_wrong_sign_fails():
    with pytest.raises(MeasureError):
        lockpoint.next_code([272, 252], [803e6, 813e6], 800e6)
    with pytest.raises(MeasureError):
        lockpoint.next_code([272], [813e6], 800e6, -0.65e6)


@pytest.mark.parametrize("codes, f", [([], []), ([272, 252], [813e6]), ([272], [np.nan]),
                                      ([272, 272], [813e6, 803e6])])
def test_garbled_code_input_fails(codes, f):
    with pytest.raises(MeasureError):
        lockpoint.next_code(codes, f, 800e6)


# ---------------------------------------------------------------- checks

def test_missed_within_one_percent():
    assert not lockpoint.missed(807.9e6, 800e6)
    assert not lockpoint.missed(792.1e6, 800e6)
    assert lockpoint.missed(808.1e6, 800e6)
    assert lockpoint.missed(791.9e6, 800e6)
    assert lockpoint.missed(400e6, 800e6)
    with pytest.raises(MeasureError):
        lockpoint.missed(np.nan)
    with pytest.raises(MeasureError):
        lockpoint.missed(-800e6)


def test_shifted_follows_the_period_line():
    assert lockpoint.shifted(bank(4), 4, 6) == pytest.approx(bank(6))
    assert lockpoint.shifted(bank(6), 6, 4) == pytest.approx(bank(4))
    # a higher band is slower, and a steeper line moves it further
    assert lockpoint.shifted(bank(4), 4, 6, 0.064) < lockpoint.shifted(bank(4), 4, 6) < bank(4)
    for frequency, slope in ((0.0, 0.032), (np.nan, 0.032), (1e9, 0.0)):
        with pytest.raises(MeasureError):
            lockpoint.shifted(frequency, 4, 6, slope)


def test_gap_grows_with_the_step():
    assert lockpoint.gap(0) == 0
    assert lockpoint.gap(1) == pytest.approx(4e-9) and lockpoint.gap(-1) == pytest.approx(4e-9)
    assert lockpoint.gap(3) == pytest.approx(8e-9)
    assert lockpoint.gap(30) == pytest.approx(20e-9)


# ---------------------------------------------------------------- search on a model ring

class Ring:
    """Ring whose period is linear in the band and whose frequency rises
    by gain a code, seen through fake load runs."""

    def __init__(self, base=1.0e-9, gain=0.6e6):
        self.base, self.gain = base, gain
        self.runs = []

    def frequency(self, band, code):
        return bank(band, self.base) + self.gain * (code - lockpoint.SEARCH_CODE)

    def run(self, corner, bands, code, folder, name, stop, step, levels, ring):
        self.runs.append((name, [band for _, band in bands], code))
        t = np.arange(0, stop, step / 4)
        band = np.zeros(t.size)
        for time, value in bands:
            band[t >= time] = value
        phase = np.cumsum(self.frequency(band, code)) * (step / 4)
        clock = 0.9 + 0.9 * np.sin(2 * np.pi * phase)
        return {"ph0": 0.5}, t, np.full(t.size, 1.4), np.full(t.size, -4e-3), clock


class Corner:
    name = "tt"
    process = "tt"
    vdd = 1.8


@pytest.mark.parametrize("base, gain", [(1.0e-9, 0.6e6), (0.97e-9, 0.7e6), (1.03e-9, 0.5e6)])
def test_find_locks_on_the_search_band(monkeypatch, base, gain):
    ring = Ring(base, gain)
    monkeypatch.setattr(lockpoint, "_run", ring.run)
    monkeypatch.setattr(lockpoint, "regulator_levels",
                        lambda corner, code, folder, name, amps, volts, guide=None: {"code": code})
    point = lockpoint.find(Corner(), "folder")
    expected = max(b for b in range(32) if ring.frequency(b, lockpoint.SEARCH_CODE) >= lockpoint.TARGET)
    assert point.band == expected
    assert abs(point.frequency / lockpoint.TARGET - 1) < lockpoint.TOLERANCE
    assert abs(ring.frequency(point.band, point.code) / lockpoint.TARGET - 1) < lockpoint.TOLERANCE
    assert point.point.levels == {"code": point.code}
    assert ring.runs[1][0] == "lock_search" and ring.runs[-1][1] == [point.band]


def test_find_fails_where_no_code_reaches_the_target(monkeypatch):
    ring = Ring(1.0e-9, 0.01e6)
    monkeypatch.setattr(lockpoint, "_run", ring.run)
    monkeypatch.setattr(lockpoint, "regulator_levels", lambda *args: {})
    with pytest.raises(MeasureError):
        lockpoint.find(Corner(), "folder")


def test_find_takes_the_benchs_own_code_run(monkeypatch):
    ring = Ring(1.0e-9, 0.6e6)
    monkeypatch.setattr(lockpoint, "_run", ring.run)
    monkeypatch.setattr(lockpoint, "regulator_levels",
                        lambda corner, code, folder, name, amps, volts, guide=None: {"code": code})
    seen = []

    def window(band, code, levels, ring_nodes, wait):
        seen.append((band, code, levels["code"], wait))
        return lockpoint.CodeRun(ring.frequency(band, code), 4e-3, 1.4, {"ph0": 0.6}, "window %d" % len(seen))

    point = lockpoint.find(Corner(), "folder", window)
    assert [name for name, _, _ in ring.runs] == ["lock_first", "lock_search"]
    assert all(levels == code for _, code, levels, _ in seen)
    assert point.result == "window %d" % len(seen) and point.code == seen[-1][1]
    assert point.point.ring == {"ph0": 0.6}
    # the search ends on the chosen band here, so the first window needs no wait
    assert seen[0][3] == 0


class DeckCorner(Corner):
    def preamble(self, title):
        return "* %s\n" % title


def test_regulator_levels_guided_by_an_earlier_point(monkeypatch):
    decks = []
    names = lockpoint.running.REGULATOR_NODES + lockpoint.running.GUIDED_NODES
    log = "".join("v(%s) = %g\n" % (name, 0.5 + 0.1 * k) for k, name in enumerate(names))
    monkeypatch.setattr(lockpoint.spice, "run", lambda text, name, folder, timeout: decks.append(text) or log)
    guide = {name: 0.7 for name in names}
    levels = lockpoint.regulator_levels(DeckCorner(), 260, "folder", "op", 4e-3, 1.4, guide)
    assert levels["vreg"] == pytest.approx(0.5) and levels["vdac"] == pytest.approx(0.5 + 0.1 * (len(names) - 1))
    assert ".nodeset v(xldo.gate)=0.7" in decks[0] and ".nodeset v(vdac)=0.7" in decks[0]
    # vreg keeps the node set of the load's own level
    assert ".nodeset v(vreg)=1.4" in decks[0] and ".nodeset v(vreg)=0.7" not in decks[0]
    assert decks[0].index(".nodeset v(vdac)") < decks[0].index(".control")


def test_regulator_levels_garbled_or_off_fail(monkeypatch):
    names = lockpoint.running.REGULATOR_NODES + lockpoint.running.GUIDED_NODES
    guide = {name: 0.7 for name in names}
    monkeypatch.setattr(lockpoint.spice, "run", lambda *args, **kwargs: "v(vreg) = 1.39\n")
    with pytest.raises(lockpoint.spice.SimError):
        lockpoint.regulator_levels(DeckCorner(), 260, "folder", "op", 4e-3, 1.4, guide)
    log = "".join("v(%s) = %g\n" % (name, 2.5) for name in names)
    monkeypatch.setattr(lockpoint.spice, "run", lambda *args, **kwargs: log)
    with pytest.raises(lockpoint.spice.SimError):
        lockpoint.regulator_levels(DeckCorner(), 260, "folder", "op", 4e-3, 1.4, guide)


# ---------------------------------------------------------------- lock point from the plan

PLAN = lockpoint.PLAN["tt"]


def fake_window(ring, seen):
    def window(band, code, levels, ring_nodes, wait):
        seen.append((band, code, wait))
        return lockpoint.CodeRun(ring.frequency(band, code), 0.0, 0.0, {"ph0": 0.6}, "window %d" % len(seen))
    return window


def fake_levels(corner, code, folder, name, amps, volts, guide=None):
    return {"code": code}


class PlanRing(Ring):
    """Ring whose bands follow the tt plan, with band 7 at f7 at the search code."""

    def __init__(self, f7, gain=PLAN.gain):
        super().__init__(gain=gain)
        self.f7 = f7

    def frequency(self, band, code):
        at_search = np.vectorize(lambda b: lockpoint.plan_frequency(self.f7, PLAN, int(b)))(np.asarray(band))
        return at_search + self.gain * (code - lockpoint.SEARCH_CODE)


def search_band(ring):
    return max(b for b in range(32) if ring.frequency(b, lockpoint.SEARCH_CODE) >= lockpoint.TARGET)


def plan_search(monkeypatch, ring, window=True, bias=0.0):
    seen = []
    monkeypatch.setattr(lockpoint, "FIRST_BIAS", bias)
    monkeypatch.setattr(lockpoint, "_run", ring.run)
    monkeypatch.setattr(lockpoint, "regulator_levels", fake_levels)
    point = lockpoint.find_from_plan(Corner(), "folder", fake_window(ring, seen) if window else None)
    return point, seen


@pytest.mark.parametrize("f7", [770e6, 790e6, 805e6, 835e6, 865e6])
def test_find_from_plan_locks_on_the_search_band_in_one_window(monkeypatch, f7):
    ring = PlanRing(f7)
    point, seen = plan_search(monkeypatch, ring)
    assert point.band == search_band(ring)
    assert abs(ring.frequency(point.band, point.code) / lockpoint.TARGET - 1) < lockpoint.ACCEPT
    assert point.code <= lockpoint.SEARCH_CODE
    assert [name for name, _, _ in ring.runs] == ["lock_first"]
    assert ring.runs[0][1:] == ([PLAN.band], PLAN.code)
    assert len(seen) == 1 and point.result == "window 1"
    # the first window waits for the band to move off the planned one
    assert seen[0][2] == lockpoint.gap(point.band - PLAN.band)


def test_find_from_plan_without_a_plan_takes_the_full_search(monkeypatch):
    ring, seen = Ring(), []
    monkeypatch.setattr(lockpoint, "_run", ring.run)
    monkeypatch.setattr(lockpoint, "regulator_levels", fake_levels)
    corner = Corner()
    corner.process = "sf"
    lockpoint.find_from_plan(corner, "folder", fake_window(ring, seen))
    assert [name for name, _, _ in ring.runs] == ["lock_first", "lock_search"]


def test_find_from_plan_fails_where_no_code_reaches_the_target(monkeypatch):
    # bands 7 and 8 run at 811 and 790 MHz whatever the code
    ring = Ring(1 / (811e6 * (1 + 0.032 * 7)), 0.01e6)
    monkeypatch.setattr(lockpoint, "_run", ring.run)
    monkeypatch.setattr(lockpoint, "regulator_levels", lambda *args: {})
    with pytest.raises(MeasureError):
        lockpoint.find_from_plan(Corner(), "folder", fake_window(ring, []))


def test_below_search_keeps_the_band_only_at_or_above_the_target():
    assert lockpoint.below_search(799.9e6, 4) and not lockpoint.below_search(800.1e6, 4)
    assert not lockpoint.below_search(800e6, 4)
    # band 0 has no band below it
    assert not lockpoint.below_search(700e6, 0)


def test_a_band_a_hair_short_at_the_search_code_gives_way(monkeypatch):
    # band 6 needs code 272.4, which rounds to the search code itself
    ring = TableRing({7: 780e6, 6: 799.8e6, 5: 820e6}, gain=PLAN.gain)
    point, seen = plan_search(monkeypatch, ring)
    assert [(band, code) for band, code, _ in seen][0] == (6, lockpoint.SEARCH_CODE)
    assert point.band == 5 == search_band(ring)


class TableRing(Ring):
    """Ring with the given frequencies at the search code on some bands."""

    def __init__(self, table, base=1.0e-9, gain=0.6e6):
        super().__init__(base, gain)
        self.table = table

    def frequency(self, band, code):
        band = np.asarray(band)
        at_search = np.vectorize(lambda b: self.table.get(int(b), bank(b, self.base)))(band)
        return at_search + self.gain * (code - lockpoint.SEARCH_CODE)


def test_a_band_just_short_of_the_target_is_tried_and_gives_way(monkeypatch):
    # the plan puts band 8 at 799.2 MHz, within the margin, but it runs at 797 MHz
    ring = TableRing({7: 812e6, 8: 797e6}, gain=PLAN.gain)
    point, seen = plan_search(monkeypatch, ring)
    assert [(band, code) for band, code, _ in seen][0] == (8, lockpoint.SEARCH_CODE)
    assert abs(ring.frequency(8, lockpoint.SEARCH_CODE) / lockpoint.TARGET - 1) < lockpoint.ACCEPT
    assert point.band == 7 == search_band(ring) and len(seen) == 2
    # back on band 7, band 8's reading at the search code sets the code
    assert abs(point.frequency / lockpoint.TARGET - 1) < lockpoint.ACCEPT


def test_step_back_stops_on_the_first_run_that_needs_a_code_above_the_search_code(monkeypatch):
    # a 2.8 % slow first window would be corrected on its own band, but it
    # needs a code above the search code, so the band below follows at once
    ring = TableRing({7: 840e6, 8: 812e6, 9: 793e6}, gain=PLAN.gain)
    point, seen = plan_search(monkeypatch, ring, bias=-0.01)
    assert [band for band, _, _ in seen] == [9, 8]
    assert point.band == 8 == search_band(ring)


def test_a_reading_taken_too_slow_steps_up_to_the_band_that_reaches_the_target(monkeypatch):
    # the first run is taken 2 % low, so the plan picks band 6 where band 7 is the search band
    ring = PlanRing(806e6)
    point, seen = plan_search(monkeypatch, ring, bias=0.02)
    assert [band for band, _, _ in seen] == [6, 7]
    assert point.band == 7 == search_band(ring)
    assert abs(point.frequency / lockpoint.TARGET - 1) < lockpoint.ACCEPT


def test_a_step_up_that_falls_short_returns_to_the_band_below(monkeypatch):
    # band 6 reads as if band 7 reached 805 MHz, but band 7 runs at 799 MHz
    ring = TableRing({6: 825e6, 7: 799e6}, gain=PLAN.gain)
    point, seen = plan_search(monkeypatch, ring, bias=0.01)
    assert [band for band, _, _ in seen][:2] == [6, 7]
    assert point.band == 6 == search_band(ring)
    # band 6's first window was left 1.8 % fast for the step up, so it is corrected
    assert len(seen) == 3 and seen[2][0] == 6 and point.result == "window 3"
    assert abs(point.frequency / lockpoint.TARGET - 1) < lockpoint.ACCEPT


def test_a_step_up_that_falls_short_keeps_the_band_below_within_its_limit(monkeypatch):
    ring = TableRing({6: 822.5e6, 7: 799.5e6}, gain=PLAN.gain)
    point, seen = plan_search(monkeypatch, ring, bias=0.005)
    assert [band for band, _, _ in seen] == [6, 7]
    # band 6's own window stands, without a run of its own again
    assert point.band == 6 and point.result == "window 1"


def test_a_ring_far_above_its_reading_steps_up_several_bands_at_once(monkeypatch):
    # the first run is taken 5 % low, so the plan picks band 5 where band 7 is the search band
    ring = PlanRing(806e6)
    point, seen = plan_search(monkeypatch, ring, bias=0.05)
    assert [band for band, _, _ in seen] == [5, 7]
    assert point.band == 7 == search_band(ring)
    assert abs(point.frequency / lockpoint.TARGET - 1) < lockpoint.ACCEPT


def test_a_ring_far_below_its_reading_steps_down_several_bands_at_once(monkeypatch):
    ring = PlanRing(806e6)
    point, seen = plan_search(monkeypatch, ring, bias=-0.05)
    assert seen[0][0] == 9 and seen[1][0] == 7 and len(seen) == 2
    assert point.band == 7 == search_band(ring)


def test_no_band_reaching_the_target_at_band_0_fails(monkeypatch):
    ring = PlanRing(500e6)
    with pytest.raises(MeasureError):
        plan_search(monkeypatch, ring)


def test_repeated_code_and_load_take_the_regulator_levels_found_before(monkeypatch):
    calls = []

    def levels(corner, code, folder, name, amps, volts, guide=None):
        calls.append(code)
        return {"code": code}

    ring, seen = PlanRing(805e6), []
    monkeypatch.setattr(lockpoint, "regulator_levels", levels)
    found = {(262, 4e-3, 1.4): {"code": "earlier"}}
    checked = lockpoint._check_runs(Corner(), "folder", fake_window(ring, seen), 7, 7, 805.6e6, PLAN.gain,
                                    {}, {}, 4e-3, 1.4, regulators=found)
    assert seen[0][1] == 262 and calls == [] and checked.levels == {"code": "earlier"}
    lockpoint._check_runs(Corner(), "folder", fake_window(ring, seen), 7, 7, 805.6e6, PLAN.gain,
                          {}, {}, 4e-3, 1.5, regulators=found)
    assert calls == [262] and (262, 4e-3, 1.5) in found


# ---------------------------------------------------------------- the plan's bands

def test_plan_frequency_takes_the_step_above_the_planned_band():
    assert lockpoint.plan_frequency(820e6, PLAN, PLAN.band) == pytest.approx(820e6)
    assert lockpoint.plan_frequency(820e6, PLAN, 8) == pytest.approx(820e6 / 1.016)
    above = lockpoint.plan_frequency(820e6, PLAN, 9)
    assert above == pytest.approx(820e6 / 1.016 * (1 + 0.029 * 8) / (1 + 0.029 * 9))
    assert lockpoint.plan_frequency(820e6, PLAN, 5) == pytest.approx(820e6 * (1 + 0.029 * 7) / (1 + 0.029 * 5))


def test_band_step_is_the_plan_step_at_the_planned_band_only():
    assert lockpoint.band_step(PLAN, 7) == pytest.approx(0.016)
    assert lockpoint.band_step(PLAN, 6) == pytest.approx(0.029 / (1 + 0.029 * 6))
    assert lockpoint.band_step(PLAN, 8) == pytest.approx(0.029 / (1 + 0.029 * 8))


def test_plan_band_known_and_within_its_margin():
    # 816 MHz puts band 8 at 803.1 MHz, 812 MHz at 799.2 MHz within the margin, 810 MHz not
    assert lockpoint.plan_band(816e6, PLAN) == 8
    assert lockpoint.plan_band(812e6, PLAN) == 8
    assert lockpoint.plan_band(810e6, PLAN) == 7
    assert lockpoint.plan_band(810e6, PLAN, margin=0.0) == 7
    assert lockpoint.plan_band(812e6, PLAN, margin=0.0) == 7
    # a slow reading moves down the band line, a fast one up it
    assert lockpoint.plan_band(790e6, PLAN) == 6
    assert lockpoint.plan_band(2 * 790e6, PLAN) > 20


def test_plan_band_from_another_band_and_within_given_bands():
    # band 5 at 850 MHz puts band 7 at 808.3 MHz
    assert lockpoint.plan_band(850e6, PLAN, band=5) == 7
    assert lockpoint.plan_band(850e6, PLAN, band=5, bands=range(5)) == 4
    assert lockpoint.band_frequency_from(850e6, PLAN, 5, 7) == pytest.approx(850e6 * 1.145 / 1.203)
    with pytest.raises(MeasureError):
        lockpoint.plan_band(700e6, PLAN, band=5, bands=range(6, 32))


def test_plan_band_garbled_input_fails():
    for f in (0.0, np.nan, -800e6):
        with pytest.raises(MeasureError):
            lockpoint.plan_band(f, PLAN)
    with pytest.raises(MeasureError):
        lockpoint.plan_band(820e6, PLAN._replace(step=0.0))


def test_at_search_known():
    # one run takes the gain, two the secant through them
    assert lockpoint.at_search([(262, 795e6)], 0.5e6) == pytest.approx(800e6)
    assert lockpoint.at_search([(252, 790e6), (262, 796e6)], 0.5e6) == pytest.approx(802e6)
    assert lockpoint.at_search([(262, 796e6), (252, 790e6)], 0.5e6) == pytest.approx(802e6)
    assert lockpoint.at_search([(282, 805e6)], 0.5e6) == pytest.approx(800e6)


@pytest.mark.parametrize("history, gain", [([], 0.5e6), ([(262, np.nan)], 0.5e6), ([(262, 795e6)], -0.5e6),
                                           ([(262, 795e6), (262, 796e6)], 0.5e6),
                                           ([(252, 796e6), (262, 790e6)], 0.5e6)])
def test_at_search_garbled_fails(history, gain):
    with pytest.raises(MeasureError):
        lockpoint.at_search(history, gain)


# ---------------------------------------------------------------- load runs of the plan

def test_first_run_on_target_still_takes_one_check_run(monkeypatch):
    # the first run reads 800 MHz once its bias is taken off
    reading = 800e6 * (1 + lockpoint.FIRST_BIAS)
    ring = TableRing({PLAN.band: reading + PLAN.gain * (lockpoint.SEARCH_CODE - PLAN.code)}, gain=PLAN.gain)
    operating = []

    def levels(corner, code, folder, name, amps, volts, guide=None):
        operating.append((code, amps, volts))
        return {"code": code}

    monkeypatch.setattr(lockpoint, "_run", ring.run)
    monkeypatch.setattr(lockpoint, "regulator_levels", levels)
    point = lockpoint.find_from_plan(Corner(), "folder")
    assert [name for name, _, _ in ring.runs] == ["lock_first", "lock_code%03d" % point.code]
    assert point.band == PLAN.band and abs(point.code - PLAN.code) <= 1
    # the check run's operating point takes the first run's own load
    assert len(operating) == 2 and operating[1][1:] == pytest.approx((4e-3, 1.4))


@pytest.mark.parametrize("offset", [+0.006, -0.006])
def test_first_run_off_by_more_than_its_limit_takes_a_check_run(monkeypatch, offset):
    reading = 800e6 * (1 + lockpoint.FIRST_BIAS) * (1 + offset)
    ring = TableRing({PLAN.band: reading + PLAN.gain * (lockpoint.SEARCH_CODE - PLAN.code)}, gain=PLAN.gain)
    monkeypatch.setattr(lockpoint, "_run", ring.run)
    monkeypatch.setattr(lockpoint, "regulator_levels", fake_levels)
    point = lockpoint.find_from_plan(Corner(), "folder")
    assert [name for name, _, _ in ring.runs][0] == "lock_first" and len(ring.runs) >= 2
    assert ring.runs[1][0].startswith("lock_code")
    assert abs(ring.frequency(point.band, point.code) / lockpoint.TARGET - 1) < lockpoint.TOLERANCE


def test_slow_planned_band_gives_way_to_the_band_below(monkeypatch):
    # below 800 MHz at the search code, so the search goes on to the band below
    ring = TableRing({PLAN.band: 797e6, PLAN.band - 1: 820e6}, gain=PLAN.gain)
    point, _ = plan_search(monkeypatch, ring, window=False)
    assert point.band == PLAN.band - 1 and len(ring.runs) >= 2
    assert abs(ring.frequency(point.band, point.code) / lockpoint.TARGET - 1) < lockpoint.TOLERANCE


def test_load_runs_come_closer_than_the_benchs_own_check_runs(monkeypatch):
    # a flat ring puts the first check run 0.58 % fast
    table = {PLAN.band: 805.6e6 + 0.1e6 * (lockpoint.SEARCH_CODE - PLAN.code), PLAN.band + 1: 780e6}
    ring = TableRing(table, gain=0.1e6)
    point, _ = plan_search(monkeypatch, ring, window=False)
    checks = [name for name, _, _ in ring.runs][1:]
    assert len(checks) == 2
    assert abs(ring.frequency(PLAN.band, int(checks[0][-3:])) / lockpoint.TARGET - 1) > lockpoint.TOLERANCE
    assert abs(point.frequency / lockpoint.TARGET - 1) <= lockpoint.TOLERANCE

    ring = TableRing(table, gain=0.1e6)
    point, seen = plan_search(monkeypatch, ring)
    assert len(seen) == 1 and abs(point.frequency / lockpoint.TARGET - 1) <= lockpoint.ACCEPT


# ---------------------------------------------------------------- first run's mean

def test_mean_start_keeps_four_ns_on_a_fast_ring():
    edges = 0.3e-9 + np.arange(10) / 800e6
    assert lockpoint.mean_start(edges, 4e-9, 8e-9) == 4e-9


def test_mean_start_moves_back_on_a_slow_ring():
    # clk0 edges of band 10 at 640 MHz, one whole cycle from 4 to 8 ns
    edges = np.array([0.62, 2.25, 3.82, 5.38, 6.93]) * 1e-9
    assert lockpoint.mean_start(edges, 4e-9, 8e-9) == pytest.approx(3.82e-9)
    assert lockpoint.mean_start(edges, 4e-9, 6e-9) == pytest.approx(2.25e-9)


def test_mean_start_too_few_cycles_or_garbled_fails():
    with pytest.raises(MeasureError):
        lockpoint.mean_start([5.38e-9, 6.93e-9], 4e-9, 8e-9)
    with pytest.raises(MeasureError):
        lockpoint.mean_start([3.82e-9, 2.25e-9, 6.93e-9], 4e-9, 8e-9)
    with pytest.raises(MeasureError):
        lockpoint.mean_start([2.25e-9, np.nan, 6.93e-9], 4e-9, 8e-9)

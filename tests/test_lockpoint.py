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

def fake_window(ring, seen):
    def window(band, code, levels, ring_nodes, wait):
        seen.append((band, code, wait))
        return lockpoint.CodeRun(ring.frequency(band, code), 0.0, 0.0, {"ph0": 0.6}, "window %d" % len(seen))
    return window


@pytest.mark.parametrize("base, gain", [(1.0e-9, 0.6e6), (0.95e-9, 0.4e6), (1.05e-9, 0.8e6)])
def test_find_from_plan_locks_on_the_search_band(monkeypatch, base, gain):
    ring, seen = Ring(base, gain), []
    monkeypatch.setattr(lockpoint, "_run", ring.run)
    monkeypatch.setattr(lockpoint, "regulator_levels",
                        lambda corner, code, folder, name, amps, volts, guide=None: {"code": code})
    point = lockpoint.find_from_plan(Corner(), "folder", fake_window(ring, seen))
    expected = max(b for b in range(32) if ring.frequency(b, lockpoint.SEARCH_CODE) >= lockpoint.TARGET)
    assert point.band == expected
    assert abs(ring.frequency(point.band, point.code) / lockpoint.TARGET - 1) < lockpoint.ACCEPT
    assert [name for name, _, _ in ring.runs] == ["lock_first"]
    assert ring.runs[0][1:] == ([lockpoint.PLAN["tt"][0]], lockpoint.PLAN["tt"][2])
    assert point.result == "window %d" % len(seen) and len(seen) <= 1 + lockpoint.CORRECTIONS
    # the first window waits for the band to move off the planned one
    assert seen[0][2] == lockpoint.gap(point.band - lockpoint.PLAN["tt"][0])


def test_find_from_plan_without_a_plan_takes_the_full_search(monkeypatch):
    ring, seen = Ring(), []
    monkeypatch.setattr(lockpoint, "_run", ring.run)
    monkeypatch.setattr(lockpoint, "regulator_levels",
                        lambda corner, code, folder, name, amps, volts, guide=None: {"code": code})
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


def test_below_search_keeps_the_band_only_at_or_below_the_search_code():
    code = lockpoint.SEARCH_CODE
    assert lockpoint.below_search(code + 5, 4) and not lockpoint.below_search(code - 5, 4)
    assert not lockpoint.below_search(code, 4)
    # band 0 has no band below it
    assert not lockpoint.below_search(code + 40, 0)


class SteepRing(Ring):
    """Ring whose bands step more than the lock point's band line, so the
    first pick from the planned band lands one band too slow."""

    def frequency(self, band, code):
        return 1 / (self.base * (1 + 0.045 * np.asarray(band))) + self.gain * (code - lockpoint.SEARCH_CODE)


def test_find_from_plan_steps_back_a_band_that_needs_a_code_above_the_search_code(monkeypatch):
    ring, seen = SteepRing(0.8407e-9, 0.6e6), []
    planned = lockpoint.PLAN["tt"][0]
    expected = max(b for b in range(32) if ring.frequency(b, lockpoint.SEARCH_CODE) >= lockpoint.TARGET)
    picked = lockpoint.first_band(ring.frequency(planned, lockpoint.SEARCH_CODE), planned)
    assert picked == expected + 1
    monkeypatch.setattr(lockpoint, "_run", ring.run)
    monkeypatch.setattr(lockpoint, "regulator_levels",
                        lambda corner, code, folder, name, amps, volts, guide=None: {"code": code})
    point = lockpoint.find_from_plan(Corner(), "folder", fake_window(ring, seen))
    assert point.band == expected
    assert point.code <= lockpoint.SEARCH_CODE
    assert abs(ring.frequency(point.band, point.code) / lockpoint.TARGET - 1) < lockpoint.ACCEPT
    assert [band for band, _, _ in seen][0] == expected + 1 and seen[-1][0] == expected


def test_step_back_stops_on_the_first_run_that_needs_a_code_above_the_search_code(monkeypatch):
    ring, seen = SteepRing(0.8407e-9, 0.6e6), []
    expected = max(b for b in range(32) if ring.frequency(b, lockpoint.SEARCH_CODE) >= lockpoint.TARGET)
    monkeypatch.setattr(lockpoint, "_run", ring.run)
    monkeypatch.setattr(lockpoint, "regulator_levels",
                        lambda corner, code, folder, name, amps, volts, guide=None: {"code": code})
    point = lockpoint.find_from_plan(Corner(), "folder", fake_window(ring, seen))
    assert [band for band, _, _ in seen].count(expected + 1) == 1
    assert len(seen) == 2 and point.band == expected


class TableRing(Ring):
    """Ring with the given frequencies at the search code on some bands."""

    def __init__(self, table, base=1.0e-9, gain=0.6e6):
        super().__init__(base, gain)
        self.table = table

    def frequency(self, band, code):
        band = np.asarray(band)
        at_search = np.vectorize(lambda b: self.table.get(int(b), bank(b, self.base)))(band)
        return at_search + self.gain * (code - lockpoint.SEARCH_CODE)


def test_a_run_within_the_tolerance_still_steps_back_a_band(monkeypatch):
    planned = lockpoint.PLAN["tt"][0]
    # the plan's step puts band planned + 1 at 803.5 MHz, but it runs at 797 MHz
    ring, seen = TableRing({planned: 840e6, planned + 1: 797e6}), []
    monkeypatch.setattr(lockpoint, "_run", ring.run)
    monkeypatch.setattr(lockpoint, "regulator_levels",
                        lambda corner, code, folder, name, amps, volts, guide=None: {"code": code})
    point = lockpoint.find_from_plan(Corner(), "folder", fake_window(ring, seen))
    assert seen[0][0] == planned + 1
    assert abs(ring.frequency(planned + 1, seen[0][1]) / lockpoint.TARGET - 1) < lockpoint.ACCEPT
    # back on the planned band, its own first reading sets the code
    assert point.band == planned and len(seen) == 2
    assert abs(point.frequency / lockpoint.TARGET - 1) < lockpoint.ACCEPT


# ---------------------------------------------------------------- the plan's band and first run

def test_plan_band_takes_the_step_to_the_band_above():
    # 832 MHz at the search code and a 4 % step put the band above at exactly 800 MHz
    assert lockpoint.plan_band(831e6, 7, 0.04) == (7, 831e6)
    band, f = lockpoint.plan_band(833e6, 7, 0.04)
    assert band == 8 and f == pytest.approx(833e6 / 1.04)
    # the band line alone puts 821 MHz one band up at 800 MHz
    assert lockpoint.plan_band(822e6, 7, None)[0] == 8
    # a slow reading moves down the band line, whatever the step
    assert lockpoint.plan_band(790e6, 7, 0.04)[0] == lockpoint.plan_band(790e6, 7, None)[0] == 6
    assert lockpoint.plan_band(790e6, 7, 0.04)[1] == pytest.approx(790e6 * (1 + 0.032 * 7) / (1 + 0.032 * 6))


def test_plan_band_garbled_input_fails():
    for f, step in ((0.0, 0.04), (np.nan, 0.04), (833e6, -0.04), (833e6, 0.0)):
        with pytest.raises(MeasureError):
            lockpoint.plan_band(f, 7, step)


def test_first_run_on_target_still_takes_one_check_run(monkeypatch):
    planned, gain, code, step_up = lockpoint.PLAN["tt"]
    # the first run reads 800 MHz once its bias is taken off
    reading = 800e6 * (1 + lockpoint.FIRST_BIAS)
    ring = TableRing({planned: reading + gain * (lockpoint.SEARCH_CODE - code)}, gain=gain)
    operating = []

    def levels(corner, code, folder, name, amps, volts, guide=None):
        operating.append((code, amps, volts))
        return {"code": code}

    monkeypatch.setattr(lockpoint, "_run", ring.run)
    monkeypatch.setattr(lockpoint, "regulator_levels", levels)
    point = lockpoint.find_from_plan(Corner(), "folder")
    assert [name for name, _, _ in ring.runs] == ["lock_first", "lock_code%03d" % point.code]
    assert point.band == planned and abs(point.code - code) <= 1
    # the check run's operating point takes the first run's own load
    assert len(operating) == 2 and operating[1][1:] == pytest.approx((4e-3, 1.4))


@pytest.mark.parametrize("offset", [+0.006, -0.006])
def test_first_run_off_by_more_than_its_limit_takes_a_check_run(monkeypatch, offset):
    planned, gain, code, step_up = lockpoint.PLAN["tt"]
    reading = 800e6 * (1 + lockpoint.FIRST_BIAS) * (1 + offset)
    ring = TableRing({planned: reading + gain * (lockpoint.SEARCH_CODE - code)}, gain=gain)
    monkeypatch.setattr(lockpoint, "_run", ring.run)
    monkeypatch.setattr(lockpoint, "regulator_levels",
                        lambda corner, code, folder, name, amps, volts, guide=None: {"code": code})
    point = lockpoint.find_from_plan(Corner(), "folder")
    assert [name for name, _, _ in ring.runs][0] == "lock_first" and len(ring.runs) >= 2
    assert ring.runs[1][0].startswith("lock_code")
    assert abs(ring.frequency(point.band, point.code) / lockpoint.TARGET - 1) < lockpoint.TOLERANCE


def test_slow_planned_band_gives_way_to_the_band_below(monkeypatch):
    planned, gain, code, step_up = lockpoint.PLAN["tt"]
    # below 800 MHz at the search code, so the search goes on to the band below
    ring = TableRing({planned: 797e6, planned - 1: 820e6}, gain=gain)
    monkeypatch.setattr(lockpoint, "_run", ring.run)
    monkeypatch.setattr(lockpoint, "regulator_levels",
                        lambda corner, code, folder, name, amps, volts, guide=None: {"code": code})
    point = lockpoint.find_from_plan(Corner(), "folder")
    assert point.band == planned - 1 and len(ring.runs) >= 2
    assert abs(ring.frequency(point.band, point.code) / lockpoint.TARGET - 1) < lockpoint.TOLERANCE


def test_load_runs_come_closer_than_the_benchs_own_check_runs(monkeypatch):
    planned, gain, code, step_up = lockpoint.PLAN["tt"]
    monkeypatch.setattr(lockpoint, "FIRST_BIAS", 0.0)
    # a flat ring puts the first check run 0.58 % fast
    table = {planned: 805.6e6 + 0.1e6 * (lockpoint.SEARCH_CODE - code)}
    monkeypatch.setattr(lockpoint, "regulator_levels",
                        lambda corner, code, folder, name, amps, volts, guide=None: {"code": code})

    ring = TableRing(table, gain=0.1e6)
    monkeypatch.setattr(lockpoint, "_run", ring.run)
    point = lockpoint.find_from_plan(Corner(), "folder")
    checks = [name for name, _, _ in ring.runs][1:]
    assert len(checks) == 2
    assert abs(ring.frequency(planned, int(checks[0][-3:])) / lockpoint.TARGET - 1) > lockpoint.TOLERANCE
    assert abs(point.frequency / lockpoint.TARGET - 1) <= lockpoint.TOLERANCE

    ring, seen = TableRing(table, gain=0.1e6), []
    monkeypatch.setattr(lockpoint, "_run", ring.run)
    point = lockpoint.find_from_plan(Corner(), "folder", fake_window(ring, seen))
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

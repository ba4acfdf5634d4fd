# ------------------------------------------------------------------------------
# test_supply.py    known-answer tests of the supply bench measurement
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches import measure, running, supply

PERIOD = 1 / 800e6
TONE = 20e6


def twin(amplitude=3e-12, phase=0.3, span=4 / TONE, offset=0.2e-9, drift=True):
    """Quiet and toned edge trains with a known sinusoidal edge shift.

    Both carry the same start-up drift, a period that settles by 8 % with a
    40 ns time constant, which alone is over 100 ps of edge error."""
    index = np.arange(int(span / PERIOD) + 1)
    quiet = offset + index * PERIOD
    if drift:
        quiet = quiet + 0.08 * PERIOD * 40e-9 / PERIOD * (1 - np.exp(-quiet / 40e-9))
    toned = quiet + amplitude * np.sin(2 * np.pi * TONE * quiet + phase)
    return toned, quiet


# ---------------------------------------------------------------- edge shift

@pytest.mark.parametrize("amplitude", [1e-12, 3e-12, 20e-12])
def test_known_tone_gives_its_peak_to_peak(amplitude):
    toned, quiet = twin(amplitude)
    total, tone = supply.shift_pp(toned, quiet)
    assert total == pytest.approx(2 * amplitude, rel=0.02)
    assert tone == pytest.approx(2 * amplitude, rel=0.02)


def test_common_drift_cancels():
    toned, quiet = twin()
    assert measure.jitter_pp(quiet) > 50e-12
    assert supply.shift_pp(toned, quiet)[0] == pytest.approx(6e-12, rel=0.02)
    assert supply.shift_pp(quiet, quiet)[0] == pytest.approx(0, abs=1e-15)


def test_offset_and_rate_are_removed_but_the_sign_kept():
    toned, quiet = twin(drift=False)
    slow = toned + 5e-12 + 2e-4 * (quiet - quiet[0])
    time, shift = supply.edge_shift(slow, quiet)
    expected = 3e-12 * np.sin(2 * np.pi * TONE * quiet + 0.3)
    assert np.allclose(shift, expected, atol=0.05e-12)
    time, shift = supply.edge_shift(quiet, toned)
    assert np.allclose(shift, -expected, atol=0.1e-12)


def test_harmonic_counts_in_the_total_only():
    toned, quiet = twin(amplitude=2e-12, drift=False)
    toned = toned + 2e-12 * np.sin(4 * np.pi * TONE * quiet)
    total, tone = supply.shift_pp(toned, quiet)
    assert tone == pytest.approx(4e-12, rel=0.02)
    assert total > 5e-12


def test_edge_leaving_the_window_is_dropped():
    toned, quiet = twin(drift=False)
    assert supply.shift_pp(toned[1:], quiet)[0] == pytest.approx(6e-12, rel=0.02)


def test_missing_or_garbled_edges_fail():
    toned, quiet = twin()
    with pytest.raises(measure.MeasureError):
        supply.shift_pp(np.delete(toned, 40), quiet)
    with pytest.raises(measure.MeasureError):
        supply.shift_pp(toned + PERIOD / 2, quiet)
    garbled = toned.copy()
    garbled[10] = np.nan
    with pytest.raises(measure.MeasureError):
        supply.shift_pp(garbled, quiet)
    with pytest.raises(measure.MeasureError):
        supply.shift_pp(toned[:2], quiet[:2])
    with pytest.raises(measure.MeasureError):
        supply.shift_pp(toned[:20], quiet[:20])


# ---------------------------------------------------------------- settling

def test_drift_known_and_signed():
    index = np.arange(161)
    slowing = np.cumsum(np.concatenate([[0], np.linspace(1, 1.01, 160)])) * PERIOD
    assert supply.drift(slowing, 1 / TONE) == pytest.approx(-0.01 * 120 / 160 / 1.01, rel=0.05)
    assert supply.drift(slowing[::-1] * -1, 1 / TONE) > 0
    assert supply.drift(index * PERIOD, 1 / TONE) == pytest.approx(0, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        supply.drift(index[:3] * PERIOD, 1 / TONE)


def test_shift_means_see_a_decaying_offset():
    toned, quiet = twin(span=2 / TONE, drift=False)
    first, last = supply.shift_means(toned, quiet)
    assert first == pytest.approx(last, abs=0.05e-12)
    # +2.7 ps decaying over 15 ns raises the first period's mean, and the
    # same offset with the other sign lowers it
    for sign in (1, -1):
        offset = sign * 2.7e-12 * np.exp(-(quiet - quiet[0]) / 15e-9)
        first, last = supply.shift_means(toned + offset, quiet)
        assert sign * (first - last) > 0.3e-12
    # twice the offset gives twice the difference
    small = supply.shift_means(toned + 1e-12 * np.exp(-(quiet - quiet[0]) / 15e-9), quiet)
    large = supply.shift_means(toned + 2e-12 * np.exp(-(quiet - quiet[0]) / 15e-9), quiet)
    assert large[0] - large[1] == pytest.approx(2 * (small[0] - small[1]), rel=0.05)


def test_shift_means_need_two_tone_periods():
    toned, quiet = twin(span=1.5 / TONE, drift=False)
    with pytest.raises(measure.MeasureError):
        supply.shift_means(toned, quiet)
    toned, quiet = twin(span=2 / TONE, drift=False)
    toned[5] = np.nan
    with pytest.raises(measure.MeasureError):
        supply.shift_means(toned, quiet)


# ---------------------------------------------------------------- deck

class FakeCorner:
    name = "tt"
    vdd = 1.8

    def preamble(self, title):
        return "* %s\n" % title


def test_tone_goes_on_the_named_rails_only():
    levels = {name: 1.39 for name in running.REGULATOR_NODES}
    point = running.Point(levels, {name: 0.6 for name in running.RING_NODES}, 8e8, 5e-3, 1.39, 25e-12)
    text = supply.deck(FakeCorner(), 7, 272, ("vddr",), ["tran 1p 1n"], point)
    assert "vvddr vddr 0 sin(1.8 0.01 2e+07)" in text
    assert "vvddb vddb 0 1.8" in text and "vvdd vdd 0 1.8" in text
    assert ".ic v(vreg)=1.39" in text and ".ic v(clk7)=0.6" in text
    assert "vst start_s 0 0\n" in text
    assert "xldo ldo_en vdac nbias vreg vddr 0 ldo" in text
    assert "xbuf0 ph0 clk0 vddb 0 clkbuf" in text
    quiet = supply.deck(FakeCorner(), 7, 272, (), ["tran 1p 1n"])
    assert "sin(" not in quiet and ".ic" not in quiet


# ---------------------------------------------------------------- run spans

def test_quiet_twin_covers_every_toned_window():
    cases = [("whole", ("vdd",), 80e-9), ("buffer", ("vddb",), 20e-9)]
    runs = supply.spans(cases, 100e-9)
    assert runs[0] == (supply.QUIET, (), 20e-9, 180e-9)
    assert runs[1] == ("whole", ("vdd",), 80e-9, 180e-9)
    assert runs[2] == ("buffer", ("vddb",), 20e-9, 120e-9)
    # the same leads in the other order
    assert supply.spans(cases[::-1], 100e-9)[0] == (supply.QUIET, (), 20e-9, 180e-9)


def test_bench_leads_cover_the_tone_start():
    runs = supply.spans()
    _, _, start, stop = runs[0]
    for _, _, lead, end in runs[1:]:
        assert start <= lead and end <= stop and end - lead == pytest.approx(supply.WINDOW)
    assert dict((name, lead) for name, _, lead, _ in runs[1:])["regulator_rail_pp_ps"] >= 110e-9


def test_spans_garbled_fail():
    with pytest.raises(ValueError):
        supply.spans([], 100e-9)
    with pytest.raises(ValueError):
        supply.spans([("whole", ("vdd",), -1e-9)], 100e-9)


def test_quiet_change_is_judged_in_each_window():
    # a period that falls by 0.3 % over the first 100 ns and then holds
    period = PERIOD * (1 + 0.003 * np.clip(1 - np.arange(170) * PERIOD / 100e-9, 0, None))
    quiet = 10e-9 + np.concatenate(([0], np.cumsum(period)))
    early, late = supply.window_changes(quiet, [110e-9, 10e-9, 110e-9], 100e-9)
    assert early[0] == 10e-9 and late[0] == 110e-9
    assert early[1] == pytest.approx(0.0022, abs=0.0004) and abs(late[1]) < 1e-6


def test_quiet_change_needs_the_whole_window():
    quiet = 10e-9 + np.arange(100) * PERIOD
    with pytest.raises(measure.MeasureError):
        supply.window_changes(quiet, [10e-9, 110e-9], 100e-9)
    with pytest.raises(measure.MeasureError):
        supply.window_changes(quiet[::-1], [10e-9], 100e-9)

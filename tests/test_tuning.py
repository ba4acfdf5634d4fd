# ------------------------------------------------------------------------------
# test_tuning.py    known-answer tests of the tuning bench helpers
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from benches import measure, running, tuning


class FakeCorner:
    name = "tt"
    vdd = 1.8

    def preamble(self, title):
        return "* %s\n" % title


def square(t, freq):
    return np.where((t * freq) % 1.0 < 0.5, 1.8, 0.0)


# ---------------------------------------------------------------- settled frequency

def test_settled_frequency_ignores_start():
    t = np.linspace(0, 40e-9, 40001)
    v = np.where(t < tuning.SETTLE, square(t, 300e6), square(t, 700e6))
    assert tuning.settled_frequency(t, v, 0.9) == pytest.approx(700e6, rel=2e-3)


def test_settled_frequency_fails_without_cycles():
    t = np.linspace(0, 40e-9, 4001)
    with pytest.raises(measure.MeasureError):
        tuning.settled_frequency(t, np.zeros_like(t), 0.9)
    with pytest.raises(measure.MeasureError):
        tuning.settled_frequency(t[t < 10e-9], square(t[t < 10e-9], 1e9), 0.9)
    v = square(t, 700e6)
    v[3000] = np.nan
    with pytest.raises(measure.MeasureError):
        tuning.settled_frequency(t, v, 0.9)


# ---------------------------------------------------------------- band step

def test_band_step_known_and_window():
    # every band spans the window, relative step 2 %, so the step is 2 % of 840
    f_low = 400 * 0.98 ** np.arange(4)
    f_high = 1200 * 0.98 ** np.arange(4)
    assert tuning.band_step_max(f_low, f_high) == pytest.approx(16.8)
    # a band that tops out at 700 MHz is judged at 700 MHz
    assert tuning.band_step_max([400, 392], [700, 686]) == pytest.approx(14.0)


def test_band_step_skips_bands_outside_window():
    # band 0 lies wholly above 840 MHz with a 10 % step to band 1
    f_low = [900, 810, 800]
    f_high = [1200, 1080, 1070]
    assert tuning.band_step_max(f_low, f_high) == pytest.approx(840 * 10 / 810)


def test_band_step_worst_in_both_orders():
    assert tuning.band_step_max([500, 490, 460], [1000, 980, 920]) == pytest.approx(840 * 30 / 490)
    assert tuning.band_step_max([500, 470, 460], [1000, 940, 920]) == pytest.approx(840 * 0.06)
    # the larger relative step of the two DAC ends counts
    assert tuning.band_step_max([500, 490], [1000, 950]) == pytest.approx(840 * 0.05)
    assert tuning.band_step_max([500, 475], [1000, 990]) == pytest.approx(840 * 0.05)


def test_band_step_fails_on_bad_input():
    with pytest.raises(measure.MeasureError):
        tuning.band_step_max([300, 290], [400, 390])
    with pytest.raises(measure.MeasureError):
        tuning.band_step_max([700, np.nan], [800, 790])
    with pytest.raises(measure.MeasureError):
        tuning.band_step_max([700], [800])
    with pytest.raises(measure.MeasureError):
        tuning.band_step_max([700, 690], [800])


# ---------------------------------------------------------------- fine ratio

def test_fine_ratio_known_and_both_orders():
    assert tuning.fine_ratio_min([400, 500], [800, 600]) == pytest.approx(1.2)
    assert tuning.fine_ratio_min([500, 400], [600, 800]) == pytest.approx(1.2)


def test_fine_ratio_fails_on_bad_input():
    with pytest.raises(measure.MeasureError):
        tuning.fine_ratio_min([400, 500], [800])
    with pytest.raises(measure.MeasureError):
        tuning.fine_ratio_min([0, 500], [800, 900])
    with pytest.raises(measure.MeasureError):
        tuning.fine_ratio_min([400, np.nan], [800, 900])


# ---------------------------------------------------------------- chains

LEVELS = {"vreg": 1.39, "xldo.gate": 0.93, "xldo.shmid": 0.93, "xldo.vcas": 0.83,
          "nbias": 0.61, "vdac": 1.02}
RING = {name: 0.7 for name in running.RING_NODES}


def test_chains_group_by_code_with_bands_rising():
    points = [(5, 511), (3, 0), (1, 511), (3, 0), (0, 0)]
    assert tuning.chains(points) == [(511, [1, 5]), (0, [0, 3])]


def test_split_keeps_each_code_whole():
    points = [(b, 0) for b in range(32)] + [(b, 511) for b in range(32)] + [(b, 272) for b in (0, 8, 16)]
    parts = tuning.split(points, 6)
    assert len(parts) == 3
    assert sorted(p for part in parts for p in part) == sorted(points)
    for part in parts:
        assert len({code for _, code in part}) == 1
    # more parts than points of one code never cuts a chain
    assert tuning.split([(1, 7), (2, 7)], 4) == [[(1, 7), (2, 7)]]
    # the two long chains land in different parts
    two = tuning.split(points, 2)
    assert sorted(len(part) for part in two) == [32, 35]


def test_schedule_steps_and_windows():
    rows, stop, step = tuning.schedule(0, [0, 31])
    (b0, t0, begin0, end0), (b1, t1, begin1, end1) = rows
    assert (b0, b1) == (0, 31) and t0 == 0
    window = tuning._stop_and_step(0, 0)[0] - tuning.SETTLE
    assert begin0 == pytest.approx(tuning.GAP) and end0 == pytest.approx(tuning.GAP + window)
    # a step of 31 bands waits the longest gap
    assert t1 == pytest.approx(end0) and begin1 == pytest.approx(end0 + tuning.GAP_MAX)
    assert stop == pytest.approx(end1)
    # the time step is that of the fastest band, band 0, trimmed
    assert step == pytest.approx(tuning.STEP_TRIM * tuning._stop_and_step(0, 0)[1])
    assert step * 920e6 * 50 == pytest.approx(tuning.STEP_TRIM, rel=1e-3)
    # no band edge spans a whole number of steps, at the step of code 511 either
    for code in (0, 272, 511):
        edges = 80e-12 / tuning.schedule(code, [0, 1])[2]
        assert abs(edges - round(edges)) > 0.02
    long_rows, long_stop, long_step = tuning.schedule(0, [0, 31], tuning.STRETCH)
    assert long_step == step
    assert long_rows[0][3] - long_rows[0][2] == pytest.approx(tuning.STRETCH * window)
    with pytest.raises(ValueError):
        tuning.schedule(0, [])


def test_schedule_gap_grows_with_the_step():
    rows, _, _ = tuning.schedule(272, [0, 1, 8, 10])
    gaps = [begin - time for _, time, begin, _ in rows]
    assert gaps == pytest.approx([tuning.GAP, tuning.GAP, tuning.GAP + 6 * tuning.GAP_PER_BAND,
                                  tuning.GAP + tuning.GAP_PER_BAND])
    # downward steps count the same
    rows, _, _ = tuning.schedule(272, [10, 8])
    assert rows[1][2] - rows[1][1] == pytest.approx(tuning.GAP + tuning.GAP_PER_BAND)


def test_step_gives_fifty_points_a_cycle():
    for band, code, bound in ((0, 511, 1250e6), (31, 0, 920e6 / 1.713), (16, 272, (920e6 + 330e6 * 272 / 511) / 1.368)):
        stop, step = tuning._stop_and_step(band, code)
        assert stop > tuning.SETTLE + 5e-9
        assert step * bound * 50 == pytest.approx(1.0, rel=1e-3)


def test_measured_schedule_waits_one_period_and_holds_two():
    frequency = 800e6
    rows, stop, step = tuning.measured_schedule(0, [0, 1, 31], frequency)
    bound = [(1 + tuning.PERIOD_SLOPE * band) / frequency for band in (0, 1, 31)]
    windows = [end - begin for _, _, begin, end in rows]
    assert windows == pytest.approx([2 * period for period in bound])
    assert windows[0] == pytest.approx(2.5e-9)
    gaps = [tuning.GAP, tuning.GAP, tuning.GAP_MAX]
    assert [begin - time for _, time, begin, _ in rows] == pytest.approx(
        [gap + period for gap, period in zip(gaps, bound)])
    # each band steps where the one before ends
    assert [time for _, time, _, _ in rows[1:]] == pytest.approx([end for _, _, _, end in rows[:-1]])
    assert stop == pytest.approx(rows[-1][3])
    # fifty points a cycle of the first band, and twice as long a step at half the speed
    assert step * frequency * 50 == pytest.approx(tuning.STEP_TRIM, rel=0.03)
    slow = tuning.measured_schedule(0, [0, 1, 31], frequency / 2)
    assert slow[2] == pytest.approx(2 * step, rel=0.03)
    assert slow[1] > stop
    stretched = tuning.measured_schedule(0, [0, 1, 31], frequency, tuning.STRETCH)[0]
    assert stretched[0][3] - stretched[0][2] == pytest.approx(tuning.STRETCH * windows[0])
    assert stretched[0][2] == pytest.approx(tuning.GAP + tuning.STRETCH * bound[0])
    for bad in (0.0, -1e9, float("nan")):
        with pytest.raises(ValueError):
            tuning.measured_schedule(0, [0], bad)
    with pytest.raises(ValueError):
        tuning.measured_schedule(0, [], frequency)


def phases(t, freq, skew=0.0):
    # eight phases of one ring, each a sixteenth of a period apart, plus skew on clk1
    return [square(t - k * (1 / freq) / 16 - (skew if k == 1 else 0.0), freq) for k in range(8)]


def test_phase_frequency_pools_every_clock():
    t = np.linspace(0, 20e-9, 200001)
    assert tuning.phase_frequency(t, phases(t, 700e6), 0.9, 3e-9, 6e-9) == pytest.approx(700e6, rel=1e-4)
    # a fixed skew between phases does not move the frequency
    assert tuning.phase_frequency(t, phases(t, 700e6, 90e-12), 0.9, 3e-9, 6e-9) == pytest.approx(700e6, rel=1e-4)
    # a window of two periods pooled over eight clocks still reads a step in frequency
    v = [np.where(t < 10e-9, a, b) for a, b in zip(phases(t, 500e6), phases(t, 1000e6))]
    assert tuning.phase_frequency(t, v, 0.9, 11e-9, 13e-9) == pytest.approx(1000e6, rel=1e-3)
    assert tuning.phase_frequency(t, v, 0.9, 2e-9, 6e-9) == pytest.approx(500e6, rel=1e-3)


def test_phase_frequency_fails_on_a_clock_without_a_whole_cycle():
    t = np.linspace(0, 20e-9, 20001)
    clocks = phases(t, 700e6)
    with pytest.raises(measure.MeasureError, match="whole cycles"):
        tuning.phase_frequency(t, clocks, 0.9, 3e-9, 3.5e-9)
    clocks[5] = np.zeros_like(t)
    with pytest.raises(measure.MeasureError, match="clock 5"):
        tuning.phase_frequency(t, clocks, 0.9, 3e-9, 9e-9)
    with pytest.raises(measure.MeasureError):
        tuning.phase_frequency(t, [], 0.9, 3e-9, 9e-9)
    with pytest.raises(measure.MeasureError):
        tuning.phase_frequency(t, [clocks[0][:-1]], 0.9, 3e-9, 9e-9)


def test_edge_safe_keeps_the_band_edge_off_whole_steps():
    assert tuning.edge_safe(23e-12) == 23e-12
    for step in (16e-12, 20e-12, 40e-12, 80e-12, 26.7e-12):
        safe = tuning.edge_safe(step)
        edges = tuning.EDGE / safe
        assert abs(edges - round(edges)) >= 0.02
        assert step * 0.9 < safe < step


def test_chain_deck_steps_bands_lsb_first(tmp_path):
    rows, stop, step = tuning.schedule(258, [5, 6])
    text = tuning.chain_deck(FakeCorner(), 258, rows, stop, step, LEVELS, RING, "chain.txt")
    assert "wrdata chain.txt v(clk0) v(vreg) i(vddl) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7)\n" in text
    # the bias and DAC stand as sources at their running levels
    assert "vnbias nbias 0 0.61\n" in text and "vvdac vdac 0 1.02\n" in text
    assert "xdac" not in text and "xbias" not in text and "vd0 " not in text
    # band 5 = bits 0 and 2, then band 6 = bits 1 and 2 from the second row
    assert "vb2 band2_s 0 1.8\n" in text
    assert "vb3 band3_s 0 0\n" in text
    assert "vb0 band0_s 0 pwl(0 1.8 %.6gp 1.8" % (rows[1][1] * 1e12) in text
    assert "vb1 band1_s 0 pwl(0 0 %.6gp 0" % (rows[1][1] * 1e12) in text
    # the ring runs from time zero, from the regulator's running point
    assert "vst start_s 0 0\n" in text
    assert ".ic v(xldo.gate)=0.93" in text and ".ic v(xring.ph7b4)=0.7" in text
    assert ".nodeset" not in text
    assert "tran %g %g 0 %g" % (step, stop, step) in text
    assert "wrdata chain.txt v(clk0) v(vreg) i(vddl)" in text


def test_chain_deck_needs_every_start_level():
    rows, stop, step = tuning.schedule(0, [3])
    with pytest.raises(ValueError):
        tuning.chain_deck(FakeCorner(), 0, rows, stop, step, {"vreg": 1.39}, RING, "c.txt")
    with pytest.raises(ValueError):
        tuning.chain_deck(FakeCorner(), 0, rows, stop, step, LEVELS, {"ph0": 0.7}, "c.txt")
    with pytest.raises(ValueError):
        tuning.chain_deck(FakeCorner(), 0, rows, stop, step,
                          {k: v for k, v in LEVELS.items() if k != "vdac"}, RING, "c.txt")


def test_settled_frequency_inside_window():
    t = np.linspace(0, 40e-9, 40001)
    v = np.where(t < 20e-9, square(t, 500e6), square(t, 800e6))
    assert tuning.settled_frequency(t, v, 0.9, 2e-9, 19e-9) == pytest.approx(500e6, rel=2e-3)
    assert tuning.settled_frequency(t, v, 0.9, 21e-9, 40e-9) == pytest.approx(800e6, rel=2e-3)
    with pytest.raises(measure.MeasureError):
        tuning.settled_frequency(t, v, 0.9, 21e-9, 22e-9)


def test_sweep_rejects_points_outside_range():
    with pytest.raises(ValueError):
        tuning.sweep(FakeCorner(), [(32, 0)])
    with pytest.raises(ValueError):
        tuning.sweep(FakeCorner(), [(0, 512)])
    with pytest.raises(ValueError):
        tuning.sweep(FakeCorner(), [])


# ---------------------------------------------------------------- band placement

BANKS = (0, 8, 16, 24, 31)


def bank(f0=1200.0, unit=0.04):
    # period linear in the band code: f(b) = f0 / (1 + unit * b)
    return [f0 / (1 + unit * b) for b in BANKS]


def test_band_position_known():
    # 1200 / (1 + 0.04 b) = 800 at b = 12.5, 600 at b = 25
    assert tuning.band_position(BANKS, bank(), 800) == pytest.approx(12.5)
    assert tuning.band_position(BANKS, bank(), 600) == pytest.approx(25.0)
    # beyond the measured bands the end segments extend
    assert tuning.band_position(BANKS, bank(), 1300) == pytest.approx((1200 / 1300 - 1) / 0.04)
    assert tuning.band_position(BANKS, bank(), 500) == pytest.approx(35.0)


def test_band_margin_worst_end_in_both_orders():
    # 800 at band 12.5 and 600 at 25: 6 bands from band 31
    assert tuning.band_margin(BANKS, bank()) == pytest.approx(6.0)
    # a faster bank: 600 MHz at band 33.3, past the end
    assert tuning.band_margin(BANKS, bank(f0=1400)) == pytest.approx(31 - (1400 / 600 - 1) / 0.04)
    # a slower bank: 800 at band 2.5 is the nearer end
    assert tuning.band_margin(BANKS, bank(f0=880)) == pytest.approx(2.5)


def test_search_band_is_last_band_above_target():
    assert tuning.search_band(BANKS, bank(), 800) == 12
    assert tuning.search_band(BANKS, bank(), 600) == 25
    assert tuning.search_band(BANKS, bank(), 2000) == 0
    assert tuning.search_band(BANKS, bank(), 300) == 31


def test_band_position_fails_on_bad_input():
    with pytest.raises(measure.MeasureError):
        tuning.band_position(BANKS, bank()[::-1], 800)        # period falls with band
    with pytest.raises(measure.MeasureError):
        tuning.band_position(BANKS, bank()[:4], 800)
    with pytest.raises(measure.MeasureError):
        tuning.band_position(BANKS, [1200, np.nan, 700, 600, 500], 800)
    with pytest.raises(measure.MeasureError):
        tuning.band_position([0], [1200], 800)
    with pytest.raises(measure.MeasureError):
        tuning.band_margin(BANKS, bank(), targets=())


# ---------------------------------------------------------------- lock code, drift and DAC gain

def test_lock_code_known():
    codes = (0, 272, 511)
    # 0.5 MHz a code from 700 MHz at code 0
    line = [700 + 0.5 * c for c in codes]
    assert tuning.lock_code(codes, line, 800) == pytest.approx(200)
    assert tuning.lock_code(codes, line, 690) == pytest.approx(-20)
    assert tuning.lock_code(codes, line, 1000) == pytest.approx(600)
    # a bend at the search code is followed piecewise
    bent = [700, 836, 1000]
    assert tuning.lock_code(codes, bent, 900) == pytest.approx(272 + 64 / 164 * 239)


def test_lock_code_fails_on_bad_input():
    with pytest.raises(measure.MeasureError):
        tuning.lock_code((0, 272, 511), (900, 800, 700), 800)   # gain of the wrong sign
    with pytest.raises(measure.MeasureError):
        tuning.lock_code((0, 272, 511), (700, np.nan, 900), 800)
    with pytest.raises(measure.MeasureError):
        tuning.lock_code((0, 272), (700, 800, 900), 800)


def test_drift_margin_worst_in_both_orders():
    assert tuning.drift_margin([255.5]) == pytest.approx(0.5)
    assert tuning.drift_margin([100, 480]) == pytest.approx(31 / 511)
    assert tuning.drift_margin([480, 100]) == pytest.approx(31 / 511)
    assert tuning.drift_margin([400, 51.1]) == pytest.approx(0.1)
    # a code past an end gives a negative margin
    assert tuning.drift_margin([-51.1, 300]) == pytest.approx(-0.1)


def test_drift_margin_fails_on_bad_input():
    with pytest.raises(measure.MeasureError):
        tuning.drift_margin([])
    with pytest.raises(measure.MeasureError):
        tuning.drift_margin([100, np.nan])


def test_dac_gain_known_and_sign():
    assert tuning.dac_gain(780.0, 812.0, 64) == pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        tuning.dac_gain(812.0, 780.0, 64)
    with pytest.raises(measure.MeasureError):
        tuning.dac_gain(np.nan, 780.0, 64)
    with pytest.raises(measure.MeasureError):
        tuning.dac_gain(780.0, 812.0, 0)


# ---------------------------------------------------------------- other temperatures

def test_at_temperature_overrides_header(tmp_path):
    class Corner(FakeCorner):
        temp = 125.0
        dir = tmp_path
    corner = Corner()
    assert tuning.at(corner, 125) is corner
    cold = tuning.at(corner, -40)
    text = cold.preamble("tuning")
    assert text.startswith("* tuning\n") and text.rstrip().endswith(".temp -40")
    assert cold.dir != corner.dir and cold.vdd == corner.vdd


# ---------------------------------------------------------------- drift plan

def test_drift_points_at_tt_run_the_gain_points_only_at_the_corner():
    ends = [(b, c) for b in range(32) for c in (0, 511)]
    gain = [(7, 240), (7, 304)]
    plan = tuning.drift_points(27.0, [20, 7], gain, {27.0: ends})
    assert plan[27.0] == gain
    for temp in (-40.0, 125.0):
        assert plan[temp] == [(7, 0), (7, 511), (20, 0), (20, 511)]
    assert sorted(plan) == [-40.0, 27.0, 125.0]


def test_drift_points_away_from_27_run_the_lock_bands_there():
    ends = [(b, c) for b in range(32) for c in (0, 511)]
    probes = {(b, 272): 700.0 for b in (0, 8, 16, 24, 31)}
    plan = tuning.drift_points(-40.0, [21, 8], [(8, 240), (8, 304)],
                               {27.0: probes, -40.0: ends})
    assert plan[-40.0] == [(8, 240), (8, 304)]
    assert plan[27.0] == plan[125.0] == [(8, 0), (8, 511), (21, 0), (21, 511)]
    # a corner at an odd temperature adds its own
    odd = tuning.drift_points(85.0, [3], [], {})
    assert sorted(odd) == [-40.0, 27.0, 85.0, 125.0]
    assert odd[85.0] == [(3, 0), (3, 511)]


def test_drift_points_need_real_lock_bands():
    with pytest.raises(ValueError):
        tuning.drift_points(27.0, [], [(7, 240)], {})
    with pytest.raises(ValueError):
        tuning.drift_points(27.0, [7, 32], [(7, 240)], {})


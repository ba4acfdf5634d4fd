# ------------------------------------------------------------------------------
# test_counter.py    schedules and joined records of the counter bench
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches import counter, phases, running
from benches.measure import MeasureError


def test_schedule_known_answer():
    # 1 GHz: ten periods and an eighth between edges, reads end 4.5 ns later
    edges, stop = counter.schedule(1e-9)
    assert edges[0] == pytest.approx(2e-9)
    assert np.diff(edges) == pytest.approx(np.full(8, 10.125e-9))
    assert stop == pytest.approx(edges[-1] + 4.5e-9)
    # 500 MHz: three periods and 1 ns after the last edge
    edges, stop = counter.schedule(2e-9)
    assert np.diff(edges) == pytest.approx(np.full(8, 10.25e-9))
    assert stop == pytest.approx(edges[-1] + 7e-9)


def test_schedule_covers_the_phases():
    for frequency in (0.96e9, 0.66e9, 0.39e9):
        edges, _ = counter.schedule(1 / frequency)
        phases = np.mod((edges[1:] - edges[1]) * frequency, 1)
        assert np.sort(phases) == pytest.approx(np.arange(8) / 8, abs=1e-9)
    with pytest.raises(MeasureError):
        counter.schedule(0)


def test_band_step_grows_with_the_band():
    step = 20e-12
    assert counter.band_step(step, counter.BANDS[0]) == pytest.approx(step)
    assert counter.band_step(step, 31) == pytest.approx(step * 1.713 / 1.023)
    assert counter.band_step(step, 16) < counter.band_step(step, 31)


def test_joined_lays_runs_end_to_end():
    first = (np.array([0, 1e-9, 2e-9]), [np.array([0, 1, 1.0])], np.array([0.5e-9]), 2e-9)
    second = (np.array([0, 3e-9]), [np.array([1, 0.0])], np.array([1e-9, 2e-9]), 3e-9)
    t, waves, offsets, edges, stop = counter.joined([first, second], gap=1e-9)
    assert offsets == pytest.approx([0, 3e-9])
    assert t == pytest.approx([0, 1e-9, 2e-9, 3e-9, 6e-9])
    assert waves[0] == pytest.approx([0, 1, 1, 1, 0])
    assert edges == pytest.approx([0.5e-9, 4e-9, 5e-9])
    assert stop == pytest.approx(6e-9)
    # the other order moves the offsets
    _, _, offsets, _, _ = counter.joined([second, first], gap=1e-9)
    assert offsets == pytest.approx([0, 4e-9])


def test_joined_bad_runs_fail():
    good = (np.array([0, 1e-9]), [np.zeros(2)], np.array([0.5e-9]), 1e-9)
    with pytest.raises(MeasureError):
        counter.joined([])
    with pytest.raises(MeasureError):
        counter.joined([good, (np.array([0, 1e-9]), [np.zeros(2), np.zeros(2)], np.array([0.5e-9]), 1e-9)])
    with pytest.raises(MeasureError):
        counter.joined([(np.array([1e-9, 0]), [np.zeros(2)], np.array([0.5e-9]), 1e-9)])


def test_trace_keeps_the_edges():
    t = np.linspace(0, 10e-9, 101)
    v = np.where(t > 5e-9, 1.8, 0.0)
    points = np.array(counter.trace(t, v).split(), dtype=float).reshape(-1, 2)
    # both ends and the two points around the step
    assert points[:, 0] == pytest.approx([0, 5e-9, 5.1e-9, 10e-9])
    assert np.interp(t, points[:, 0], points[:, 1]) == pytest.approx(v)
    with pytest.raises(MeasureError):
        counter.trace(t, np.full(101, np.nan))
    with pytest.raises(MeasureError):
        counter.trace(t[::-1], v)


# ---------------------------------------------------------------- counted deck

class Corner:
    name = "tt"
    vdd = 1.8
    dir = "/tmp"

    def preamble(self, title):
        return "* %s\n" % title


def running_point(nbias=0.71, vdac=0.97):
    levels = {**{n: 0.9 for n in running.REGULATOR_NODES}, "nbias": nbias, "vdac": vdac,
              "pbias": 0.61, "vrefhi": 1.04, "vreflo": 0.9}
    ring = {n: 0.5 for n in running.RING_NODES}
    return running.Point(levels, ring, 950e6, 1e-3, 1.39, 21e-12)


def test_counted_deck_holds_the_bias_and_dac():
    runs = [(16, running_point(), [2e-9, 12e-9], 20e-9, 28e-12, "counter16.txt")]
    text, columns = counter.deck(Corner(), runs)
    lines = text.splitlines()
    assert "vnbias nbias 0 0.71" in lines and "vvdac vdac 0 0.97" in lines
    assert not any(line.startswith(("xbias", "xdac", "vd0", "ven", ".ic", ".nodeset")) for line in lines)
    # band 16 on the band bits, every running node clamped in the operating point
    assert "vb4 band4_s 0 1.8" in lines and "vb0 band0_s 0 0" in lines
    clamps = [line for line in lines if line.startswith("bclamp")]
    assert len(clamps) == len(running.REGULATOR_NODES) + len(running.RING_NODES)
    assert "bclamp0 vreg 0 i=v(clampon)*1000*(v(vreg)-v(clamp0))" in lines
    assert "vclampon clampon 0 pwl(0 1 1p 0)" in lines
    assert lines.count("tran 2.8e-11 2e-08 0 2.8e-11") == 1
    assert columns == [7]
    # no power-up run, no state clamps
    assert not any(line.startswith(("bstate", "vstateon")) for line in lines)


def test_counted_deck_alters_each_later_band():
    runs = [(1, running_point(), [2e-9], 10e-9, 21e-12, "counter01.txt"),
            (31, running_point(nbias=0.72), [3e-9], 12e-9, 35e-12, "counter31.txt")]
    runs[1][1].ring["ph3"] = 1.25
    lines = counter.deck(Corner(), runs)[0].splitlines()
    control = lines[lines.index(".control"):]
    assert "vb0 band0_s 0 1.8" in lines and "vb4 band4_s 0 0" in lines
    first, second = control.index("wrdata counter01.txt v(ref_in) v(clk0) v(cnt0) v(cnt1) v(cnt2) v(cnt3) v(cnt4)"), \
        control.index("tran 3.5e-11 1.2e-08 0 3.5e-11")
    altered = control[first:second]
    assert ["alter vb%d dc = 1.8" % k for k in range(5)] == [line for line in altered if line.startswith("alter vb")]
    assert "alter vnbias dc = 0.72" in altered
    ring = running.RING_NODES.index("ph3") + len(running.REGULATOR_NODES)
    assert "alter vclamp%d dc = 1.25" % ring in altered
    assert "alter @vref[pwl] = [ 0p 0 2950p 0 3050p 1.8 7950p 1.8 8050p 0 ]" in altered
    assert control[second + 1].startswith("wrdata counter31.txt")


def test_counted_deck_needs_every_level():
    point = running_point()
    del point.levels["vdac"]
    with pytest.raises(running.LoadError):
        counter.deck(Corner(), [(1, point, [2e-9], 10e-9, 21e-12, "counter01.txt")])
    point = running_point()
    del point.ring["clk7"]
    with pytest.raises(running.LoadError):
        counter.deck(Corner(), [(1, running_point(), [2e-9], 10e-9, 21e-12, "counter01.txt"),
                                (16, point, [2e-9], 10e-9, 28e-12, "counter16.txt")])


def power_up_deck():
    runs = [(1, running_point(), [2e-9], 10e-9, 21e-12, "counter01.txt"),
            (16, running_point(nbias=0.72), [2e-9], 10e-9, 28e-12, "counter16.txt")]
    power_up = (16, running_point(nbias=0.73), [2e-9, 12e-9, 22e-9], 26.5e-9, 28e-12, "power_up.txt")
    return counter.deck(Corner(), runs, power_up)


def test_power_up_deck_clamps_the_counter_state():
    text, columns = power_up_deck()
    lines = text.splitlines()
    assert columns == [7, 7, 16]
    assert "vstateon stateon 0 pwl(0 0 1p 0)" in lines
    clamps = {line.split()[1]: line for line in lines if line.startswith("bstate")}
    assert sorted(clamps) == sorted(phases.counter_state(1.8, 0, 16, (1, 1, 1)))
    assert all("xcount.%s_qb" % stage in clamps for stage in ("s1", "s2", "s3", "b0", "b4", "r0", "r4"))
    # s1 to s3 high, capture 16, count 0
    assert clamps["cnt4"].endswith("*(v(cnt4)-1.8)") and clamps["cnt0"].endswith("*(v(cnt0)-0)")
    assert clamps["xcount.r4_qb"].endswith("-0)") and clamps["xcount.r3_qb"].endswith("-1.8)")
    assert clamps["xcount.s2"].endswith("-1.8)") and clamps["xcount.s2_qb"].endswith("-0)")
    assert clamps["xcount.q4"].endswith("-0)") and clamps["xcount.b0_qb"].endswith("-1.8)")
    assert clamps["cnt0"] == "bstate0 cnt0 0 i=v(stateon)*1000*(v(cnt0)-0)"
    # the toggle data of count 0 asks for 1 on bit 0 alone
    assert clamps["xcount.b0_x"].endswith("-0)") and clamps["xcount.b1_x"].endswith("-1.8)")


def test_power_up_run_comes_last_with_its_enable():
    lines = power_up_deck()[0].splitlines()
    control = lines[lines.index(".control"):]
    last = control.index("tran 2.8e-11 2.65e-08 0 2.8e-11")
    # the bands' runs leave the enable and the state clamps alone
    assert not any(line.startswith(("alter @vce", "alter @vstateon")) for line in control[:control.index(
        "wrdata counter16.txt v(ref_in) v(clk0) v(cnt0) v(cnt1) v(cnt2) v(cnt3) v(cnt4)")])
    altered = control[control.index("wrdata counter16.txt v(ref_in) v(clk0) v(cnt0) v(cnt1) v(cnt2) v(cnt3) "
                                     "v(cnt4)"):last]
    assert "alter vnbias dc = 0.73" in altered and "alter vb4 dc = 1.8" in altered
    assert "alter @vce[pwl] = [ 0p 0 2500p 0 2600p 1.8 ]" in altered
    assert "alter @vstateon[pwl] = [ 0p 1 1p 0 ]" in altered
    assert any(line.startswith("alter @vref[pwl] = [ 0p 0 1950p 0 2050p 1.8") and "21950p 0 22050p 1.8" in line
               for line in altered)
    assert control[last + 1] == ("wrdata power_up.txt v(ref_in) v(clk0) v(cnt0) v(cnt1) v(cnt2) v(cnt3) v(cnt4) "
                                 "v(cnt_en) v(xcount.s1) v(xcount.s2) v(xcount.s3) "
                                 "v(xcount.q0) v(xcount.q1) v(xcount.q2) v(xcount.q3) v(xcount.q4)")
    # the bands' enable stays at its own time
    assert "vce cnt_en_s 0 pwl(0 0 500p 0 600p 1.8)" in lines


def test_power_up_schedule_known_answer():
    # two discards: the go edge and the two reads of the first difference
    edges, stop = counter.power_up_schedule(1e-9, 2)
    assert edges == pytest.approx([2e-9, 12e-9, 22e-9])
    assert stop == pytest.approx(26.5e-9)
    edges, stop = counter.power_up_schedule(1e-9, 3)
    assert edges == pytest.approx([2e-9, 12e-9, 22e-9, 32e-9])
    assert stop == pytest.approx(36.5e-9)
    # a slow ring: three periods and 1 ns after the last edge
    _, stop = counter.power_up_schedule(2e-9, 2)
    assert stop == pytest.approx(29e-9)
    with pytest.raises(MeasureError):
        counter.power_up_schedule(1e-9, 1)
    with pytest.raises(MeasureError):
        counter.power_up_schedule(0, 2)


def power_up_waves(synchroniser, count, capture, vdd=1.8):
    t = np.linspace(0, 10e-9, 11)

    def level(bit):
        return np.full(11, vdd * bit)

    waves = [level(0), level(0)] + [level(bit) for bit in counter.bits(capture, 5)] + [level(0)]
    waves += [level(bit) for bit in synchroniser] + [level(bit) for bit in counter.bits(count, 5)]
    return t, waves


def test_power_up_state_known_answer():
    t, waves = power_up_waves((1, 0, 1), 3, 16)
    assert counter.power_up_state(t, waves, 1.8) == ((1, 0, 1), 3, 16)
    t, waves = power_up_waves((0, 1, 1), 16, 3)
    assert counter.power_up_state(t, waves, 1.8) == ((0, 1, 1), 16, 3)
    # only the start counts
    waves[2][1:] = 0
    assert counter.power_up_state(t, waves, 1.8) == ((0, 1, 1), 16, 3)


def test_power_up_state_bad_waves_fail():
    t, waves = power_up_waves((1, 1, 1), 0, 16)
    with pytest.raises(MeasureError):
        counter.power_up_state(t, waves[:7], 1.8)
    waves[9] = np.full(11, np.nan)
    with pytest.raises(MeasureError):
        counter.power_up_state(t, waves, 1.8)


def test_pulses_known_answer():
    points = counter.pulses([2e-9], 1.8)
    assert np.array(points) == pytest.approx(np.array([[0, 0], [1.95e-9, 0], [2.05e-9, 1.8],
                                                       [6.95e-9, 1.8], [7.05e-9, 0]]))
    assert counter.pwl(points) == "0p 0 1950p 0 2050p 1.8 6950p 1.8 7050p 0"
    # each edge rises at its own time, later edges later
    rises = [time for (time, level), (_, before) in zip(points[1:], points[:-1]) if level > before]
    assert rises == pytest.approx([2.05e-9])
    assert [p[0] for p in counter.pulses([2e-9, 12e-9], 1.8)][5] == pytest.approx(11.95e-9)

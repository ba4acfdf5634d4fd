# ------------------------------------------------------------------------------
# test_startup.py    known-answer tests of the start-up bench helpers
# ------------------------------------------------------------------------------

import re

import numpy as np
import pytest

from benches import measure, spice, startup


class FakeCorner:
    name = "tt"
    vdd = 1.8

    def preamble(self, title):
        return "* %s\n" % title


def ring(t0=20e-9, freq=500e6, stop=60e-9, points=60001, supply=1.2):
    """Small swing before t0, full swing from t0, rising mid-crossings at t0 + n/f."""
    t = np.linspace(0, stop, points)
    swing = np.where(t < t0, 0.1, 0.5) * supply
    v = 0.5 * supply + swing * np.sin(2 * np.pi * freq * (t - t0))
    return t, v, np.full_like(t, supply)


def level(line, time):
    """Value of a pwl source line at a time."""
    numbers = [float(x) for x in re.search(r"pwl\(([^)]*)\)", line)[1].split()]
    return float(np.interp(time, numbers[0::2], numbers[1::2]))


# ---------------------------------------------------------------- full-swing cycles

def test_start_time_known():
    t, v, supply = ring()
    assert startup.start_time(t, v, supply, 0.0) == pytest.approx(20e-9 + 8 / 500e6, rel=1e-3)
    assert startup.start_time(t, v, supply, 10e-9) == pytest.approx(10e-9 + 8 / 500e6, rel=1e-3)


def test_small_swing_is_not_counted():
    t, v, supply = ring(t0=40e-9)
    ends = startup.full_swing_ends(t, v, supply)
    assert ends.size > 0 and ends.min() > 40e-9


def test_swing_is_judged_against_local_supply():
    t, v, supply = ring()
    with pytest.raises(measure.MeasureError):
        startup.start_time(t, v, 2 * supply, 0.0)


def test_too_few_cycles_and_garbled_input_fail():
    t, v, supply = ring(stop=30e-9, points=30001)
    with pytest.raises(measure.MeasureError):
        startup.start_time(t, v, supply, 0.0)
    t, v, supply = ring()
    supply[100] = np.nan
    with pytest.raises(measure.MeasureError):
        startup.start_time(t, v, supply, 0.0)
    with pytest.raises(measure.MeasureError):
        startup.start_time(t, v, supply[:-1], 0.0)


# ---------------------------------------------------------------- window frequency

def test_window_frequency_known():
    t = np.linspace(0, 40e-9, 40001)
    v = np.where(t < 20e-9, 0.6 + 0.6 * np.sin(2 * np.pi * 350e6 * t),
                 0.6 + 0.6 * np.sin(2 * np.pi * 700e6 * t))
    supply = np.full_like(t, 1.2)
    assert startup.window_frequency(t, v, supply, (22e-9, 38e-9)) == pytest.approx(700e6, rel=2e-3)
    assert startup.window_frequency(t, v, supply, (2e-9, 18e-9)) == pytest.approx(350e6, rel=2e-3)
    with pytest.raises(measure.MeasureError):
        startup.window_frequency(t, v, supply, (50e-9, 60e-9))


# ---------------------------------------------------------------- decks

def test_sequence_deck_order(tmp_path):
    lines = startup.deck(FakeCorner(), "sequence", tmp_path).splitlines()
    source = {line.split()[0]: line for line in lines if line.startswith(("ven", "vch", "vlen", "vst"))}
    before, charging = startup.EN - 1e-9, startup.EN + 50e-9
    holding, running = startup.CHARGE_OFF + 20e-9, startup.START_OFF + 20e-9
    assert level(source["ven"], before) == 0 and level(source["ven"], running) == 1.8
    assert level(source["vch"], charging) == 1.8 and level(source["vch"], holding) == 0
    assert level(source["vlen"], before) == 0 and level(source["vlen"], charging) == 1.8
    assert level(source["vst"], before) == 0 and level(source["vst"], charging) == 1.8
    assert level(source["vst"], holding) == 1.8 and level(source["vst"], running) == 0


def test_deck_sets_band_and_code_lsb_first(tmp_path):
    text = startup.deck(FakeCorner(), "settled", tmp_path)
    for k in range(9):
        assert ("vd%d     d%d_s    0  %g" % (k, k, 1.8 if (272 >> k) & 1 else 0)) in text
    assert "vb4     b4_s    0  1.8" in text and "vb0     b0_s    0  0" in text


def test_latched_deck_offsets_one_half(tmp_path):
    text = startup.deck(FakeCorner(), "latched", tmp_path)
    assert ".ic v(ph0)=0.001 v(ph4)=0" in text
    with pytest.raises(ValueError):
        startup.deck(FakeCorner(), "warm", tmp_path)



def test_latched_run_ends_25_ns_after_the_start_pulse(tmp_path):
    text = startup.deck(FakeCorner(), "latched", tmp_path, "running", {"ph0": 0.1})
    tran = [line.split() for line in text.splitlines() if line.startswith("tran ")][0]
    stop = float(tran[2]) + startup.SPLIT["latched"]
    assert stop == pytest.approx(startup.LATCH_WAIT + 75e-9)
    # the slowest corner's eighth cycle, 13.5 ns after the pulse, fits twice
    assert stop - (startup.LATCH_WAIT + 50e-9) >= 2 * 12.5e-9


# ---------------------------------------------------------------- split runs

def test_shifted_keeps_the_level_at_the_origin():
    step = [(0, 0), (5e-9, 0), (5.1e-9, 1.8)]
    assert startup.shifted(step, 160e-9) == [(0, 1.8)]
    assert startup.shifted(step, 5.05e-9) == [(0, pytest.approx(0.9)), (pytest.approx(0.05e-9), 1.8)]
    pulse = [(0, 0), (5e-9, 0), (5.1e-9, 1.8), (165e-9, 1.8), (165.1e-9, 0)]
    shifted = startup.shifted(pulse, 160e-9)
    assert shifted[0] == (0, 1.8)
    assert [time for time, _ in shifted[1:]] == [pytest.approx(5e-9), pytest.approx(5.1e-9)]


def test_running_part_starts_from_the_held_state(tmp_path):
    state = {"ph0": 0.11, "vreg": 1.44, "xring.ph0b4": 0.02}
    text = startup.deck(FakeCorner(), "sequence", tmp_path, "running", state)
    assert ".ic v(ph0)=0.11" in text and ".ic v(xring.ph0b4)=0.02" in text
    source = {line.split()[0]: line for line in text.splitlines() if line.startswith(("ven", "vst"))}
    release = startup.START_OFF - startup.SPLIT["sequence"]
    assert level(source["ven"], 0) == 1.8
    assert level(source["vst"], 0) == 1.8 and level(source["vst"], release + 1e-9) == 0
    stop = float(re.search(r"^tran \S+ (\S+)", text, re.M)[1])
    assert stop == pytest.approx(startup.COAST[0] - startup.SPLIT["sequence"])
    assert "wrnodev" in text
    latched = startup.deck(FakeCorner(), "latched", tmp_path, "running", state)
    assert "v(ph4)=0" not in latched
    with pytest.raises(ValueError):
        startup.deck(FakeCorner(), "sequence", tmp_path, "running", None)


def test_held_part_keeps_its_end_only(tmp_path):
    text = startup.deck(FakeCorner(), "latched", tmp_path, "held")
    words = re.search(r"^tran (.*)$", text, re.M)[1].split()
    stop, first, step = (float(word) for word in words[1:])
    assert stop == pytest.approx(startup.SPLIT["latched"])
    assert first < startup.LATCH_WAIT < stop
    assert step == pytest.approx(startup.HELD_STEP)
    assert "wrdata" in text and text.rstrip().count(" all\n") == 1


def write_state(path, rows):
    header = " time  ph0  time  vdd#branch  time  vreg  time  xring.ph0b4"
    path.write_text("\n".join([header] + rows) + "\n")
    return path


def test_read_state_takes_the_last_row_without_branches(tmp_path):
    path = write_state(tmp_path / "held.txt", [
        "0 0.02 0 -1e-3 0 1.40 0 0.5",
        "1e-9 0.30 1e-9 -2e-3 1e-9 1.50 1e-9 0.6"])
    levels, swing = startup.read_state(path)
    assert levels == {"ph0": 0.30, "vreg": 1.50, "xring.ph0b4": 0.6}
    assert swing == pytest.approx(0.28 / 1.50)


def test_read_state_missing_or_garbled_fails(tmp_path):
    with pytest.raises(spice.SimError):
        startup.read_state(tmp_path / "absent.txt")
    path = write_state(tmp_path / "short.txt", ["0 0.02 0 -1e-3 0 1.40 0 0.5"])
    with pytest.raises(spice.SimError):
        startup.read_state(path)
    path = write_state(tmp_path / "garbled.txt", [
        "0 0.02 0 -1e-3 0 1.40 0 0.5",
        "1e-9 0.30 1e-9 -2e-3 1e-9 x.50 1e-9 0.6"])
    with pytest.raises(spice.SimError):
        startup.read_state(path)
    path = write_state(tmp_path / "cut.txt", [
        "0 0.02 0 -1e-3 0 1.40 0 0.5",
        "1e-9 0.30 1e-9 -2e-3 1e-9 1.50"])
    with pytest.raises(spice.SimError):
        startup.read_state(path)
    with pytest.raises(spice.SimError):
        startup.read_state(write_state(tmp_path / "nosupply.txt", [
            "0 0.02 0 -1e-3 0 1.40 0 0.5", "1e-9 0.30 1e-9 -2e-3 1e-9 1.50 1e-9 0.6"]), supply="vdd")


def test_a_running_ring_fails_the_still_check_and_a_held_one_passes(tmp_path):
    t = np.linspace(0, 10e-9, 101)
    running = 0.7 + 0.7 * np.sin(2 * np.pi * 800e6 * t)
    held = 0.09 + 0.06 * (t > 5e-9)
    for wave, still in ((running, False), (held, True)):
        rows = ["%g %g %g 1.4" % (time, level, time) for time, level in zip(t, wave)]
        path = tmp_path / "held.txt"
        path.write_text("\n".join([" time  ph0  time  vreg"] + rows) + "\n")
        _, swing = startup.read_state(path)
        assert (swing < startup.STILL) == still


# ---------------------------------------------------------------- coasting


def test_sequence_parts_tile_the_run_and_only_the_middle_coasts():
    spans = [startup.span("sequence", part) for part in startup.PARTS["sequence"]]
    assert spans[0][0] == startup.SPLIT["sequence"] and spans[-1][1] == pytest.approx(startup.STOP)
    assert spans[0][1] == spans[1][0] and spans[1][1] == spans[2][0]
    assert [step for _, _, step in spans] == [startup.STEP, 2 * startup.STEP, startup.STEP]
    # the ring starts and the first sample is taken at the full step
    assert spans[0][1] - startup.LDO_ON >= 200e-9
    assert spans[2][0] <= startup.SAMPLE[0] - 10e-9
    with pytest.raises(ValueError):
        startup.span("latched", "coasting")


def test_later_parts_start_from_the_state_and_the_last_writes_none(tmp_path):
    state = {"ph0": 0.5, "vreg": 1.4}
    coasting = startup.deck(FakeCorner(), "sequence", tmp_path, "coasting", state)
    sampling = startup.deck(FakeCorner(), "sequence", tmp_path, "sampling", state)
    assert ".ic v(ph0)=0.5" in coasting and "wrnodev" in coasting and "sequence_coasting.txt" in coasting
    assert ".ic v(vreg)=1.4" in sampling and "wrnodev" not in sampling
    tran = [line.split() for line in coasting.splitlines() if line.startswith("tran ")][0]
    assert float(tran[4]) == pytest.approx(2 * startup.STEP)
    with pytest.raises(ValueError):
        startup.deck(FakeCorner(), "sequence", tmp_path, "sampling", {})


def test_read_ic_takes_node_levels(tmp_path):
    path = tmp_path / "sequence.ic"
    path.write_text("* Intermediate Transient Solution\n* Recorded at simulation time: 5e-08\n"
                    ".ic v(vdd) = 1.8\n.ic v(ph0) = 0.113233\n.ic v(VREG) = 1.44635\n"
                    ".ic v(xring.xm1#dbody) = 0.2\n")
    levels = startup.read_ic(path)
    assert levels == {"vdd": 1.8, "ph0": pytest.approx(0.113233), "vreg": pytest.approx(1.44635)}


def test_read_ic_missing_or_garbled_fails(tmp_path):
    with pytest.raises(spice.SimError):
        startup.read_ic(tmp_path / "absent.ic")
    path = tmp_path / "sequence.ic"
    path.write_text(".ic v(ph0) = 0.1\n")
    with pytest.raises(spice.SimError):
        startup.read_ic(path)
    path.write_text(".ic v(ph0) = 0.1\n.ic v(vreg) = 1.4x\n")
    with pytest.raises(spice.SimError):
        startup.read_ic(path)


def test_joined_drops_each_repeated_first_point():
    first = (np.array([0.0, 1.0, 2.0]), [np.array([0.0, 1.0, 2.0])])
    second = (np.array([2.0, 3.0]), [np.array([2.5, 3.0])])
    t, (v,) = startup.joined([first, second])
    assert list(t) == [0.0, 1.0, 2.0, 3.0] and list(v) == [0.0, 1.0, 2.0, 3.0]
    with pytest.raises(measure.MeasureError):
        startup.joined([first, (np.array([1.0, 2.0, 3.0]), [np.array([1.0, 2.0, 3.0])])])

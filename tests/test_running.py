# ------------------------------------------------------------------------------
# test_running.py    known-answer tests of the running-point helpers
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches import running, spice

LEVELS = {"vreg": 1.44, "xldo.gate": 0.93, "xldo.shmid": 0.93, "xldo.vcas": 0.83}


def test_snapshot_round_trip():
    nodes = ["ph0", "xring.ph0b4"]
    lines = running.snapshot_lines(8.0, nodes)
    assert lines == ["meas tran snap0 find v(ph0) at=8n", "meas tran snap1 find v(xring.ph0b4) at=8n"]
    log = "snap0 = 1.2\nsnap1 = 3.5e-01\n"
    assert running.read_snapshot(log, nodes) == {"ph0": 1.2, "xring.ph0b4": 0.35}
    with pytest.raises(spice.SimError):
        running.read_snapshot("snap0 = 1.2\n", nodes)


# ---------------------------------------------------------------- cycle means

def test_cycle_mean_known():
    t = np.linspace(0, 10e-9, 10001)
    ramp = t / 10e-9
    # a ramp's mean from 2 to 6 ns is its value at 4 ns
    assert running.cycle_mean(t, [ramp], [2e-9, 4e-9, 6e-9]) == pytest.approx([0.4])
    # edges between samples are interpolated
    square = np.where((t * 1e9) % 1.0 < 0.25, 4.0, 0.0)
    assert running.cycle_mean(t, [square], [1.0e-9, 5.0e-9])[0] == pytest.approx(1.0, rel=2e-3)


def test_cycle_mean_fails_on_bad_input():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(running.LoadError):
        running.cycle_mean(t, [t], [2e-9])
    with pytest.raises(running.LoadError):
        running.cycle_mean(t, [t], [6e-9, 2e-9])
    with pytest.raises(running.LoadError):
        running.cycle_mean(t, [t], [2e-9, 12e-9])
    with pytest.raises(running.LoadError):
        running.cycle_mean(t, [t[:-1]], [2e-9, 6e-9])
    bad = t.copy()
    bad[50] = np.nan
    with pytest.raises(running.LoadError):
        running.cycle_mean(t, [bad], [2e-9, 6e-9])


def test_running_load_over_whole_cycles():
    # 1 GHz clock; the current is 5 mA plus a ripple that whole cycles cancel
    t = np.linspace(0, 20e-9, 20001)
    clock = np.where((t * 1e9) % 1.0 < 0.5, 1.8, 0.0)
    current = -(5e-3 + 2e-3 * np.sin(2 * np.pi * 1e9 * t))
    vreg = 1.4 + 0.01 * np.cos(2 * np.pi * 1e9 * t)
    amps, volts = running.running_load(t, vreg, current, clock, 0.9, 4e-9)
    assert amps == pytest.approx(5e-3, rel=1e-3)
    assert volts == pytest.approx(1.4, rel=1e-4)
    # the start drops what comes before it
    late = np.where(t < 10e-9, 1.0, 1.4)
    assert running.running_load(t, late, current, clock, 0.9, 10.5e-9)[1] == pytest.approx(1.4)


def test_running_load_fails_without_cycles():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(running.LoadError):
        running.running_load(t, np.full_like(t, 1.4), np.full_like(t, 5e-3), np.zeros_like(t), 0.9, 1e-9)
    clock = np.where((t * 1e9) % 1.0 < 0.5, 1.8, 0.0)
    with pytest.raises(running.LoadError):
        running.running_load(t, np.full_like(t, 1.4), np.zeros_like(t), clock, 0.9, 1e-9)


# ---------------------------------------------------------------- decks

def test_ring_load_deck_from_running_ring():
    ring = {name: 0.7 for name in running.RING_NODES}
    text = running.ring_load_deck("* title", 1.8, 10, 277, 8.0, 22.0, "load2.dat", LEVELS, ring,
                                  snapshot_ns=8.0)
    assert "vst start_s 0 0\n" in text
    assert ".ic v(xldo.vcas)=0.83" in text and ".ic v(xbuf7.mid)=0.7" in text
    assert "meas tran snap63 find v(clk7) at=8n" in text
    held = running.ring_load_deck("* title", 1.8, 10, 277, 16.0, 22.0, "load1.dat")
    assert "vst start_s 0 pwl(0 1.8 200p 1.8 300p 0)" in held
    assert ".ic" not in held and "meas" not in held
    with pytest.raises(running.LoadError):
        running.ring_load_deck("* title", 1.8, 10, 277, 8.0, 22.0, "x.dat", LEVELS, {"ph0": 0.7})


# ---------------------------------------------------------------- running start

class FakeRuns:
    """Stands in for load_run and records each call's name and inputs."""

    def __init__(self):
        self.calls = []

    def __call__(self, corner, band, code, folder, name, stop, mean_from, step, load=None, guide=None,
                 ring=None, closing=False, held=None):
        self.calls.append((name, stop, mean_from, step, load, guide, ring, closing, held))
        number = len(self.calls)
        opening = {n: 0.1 * number for n in running.POINT_NODES}
        levels = {**opening, "vdac": code / 1000, "band": band} if closing else None
        return {"ph0": 0.7, "clk0": 1.8}, opening, levels, 5e-3 / number, 1.4, 800e6 / number


class Corner:
    name = "test start"


def test_start_chains_its_load_runs(monkeypatch):
    runs = FakeRuns()
    monkeypatch.setattr(running, "load_run", runs)
    point = running.start(Corner(), 10, 256, "folder", 20e-12, steps=25)
    calls = runs.calls
    assert [call[0] for call in calls] == ["start_load1", "start_load2"]
    assert calls[0][3:] == (20e-12, running.LOAD_GUESS, None, None, False, None)
    # the second run starts from the first one's load, opening levels and ring,
    # at 25 steps of its period, holds the first run's bias and DAC levels
    # and closes with the operating point
    assert calls[1][3] == pytest.approx(1 / (25 * 800e6))
    first = {n: 0.1 for n in running.POINT_NODES}
    assert calls[1][4:8] == ((5e-3, 1.4), first, {"ph0": 0.7, "clk0": 1.8}, True)
    assert calls[1][8] == {n: 0.1 for n in running.GUIDED_NODES}
    assert point.levels["vreg"] == pytest.approx(0.2) and point.ring == {"ph0": 0.7, "clk0": 1.8}
    assert point.amps == pytest.approx(2.5e-3)
    assert point.frequency == pytest.approx(400e6) and point.step == pytest.approx(50e-12)
    with pytest.raises(ValueError):
        running.start(Corner(), 11, 277, "folder", 20e-12, runs=())


def test_start_does_not_depend_on_earlier_starts(monkeypatch):
    seen = []
    for order in ((), ((0, 0), (0, 511), (7, 272)), ((7, 272), (0, 511), (0, 0)), ((0, 300),)):
        runs = FakeRuns()
        monkeypatch.setattr(running, "load_run", runs)
        for band, code in order:
            running.start(Corner(), band, code, "folder", 20e-12)
        runs.calls.clear()
        running.start(Corner(), 0, 300, "folder", 20e-12)
        seen.append(runs.calls)
    # the same runs with the same inputs, after no start, after the same
    # starts in two orders and after a start at the same band and code
    for calls in seen[1:]:
        assert calls == seen[0]
    assert [call[0] for call in seen[0]] == ["start_load1", "start_load2"]
    assert seen[0][0][4:7] == (running.LOAD_GUESS, None, None)


def test_load_point_deck_draws_its_load_in_the_operating_point_only():
    ring = {name: 0.7 for name in running.RING_NODES}
    text = running.load_point_deck("* title", 1.8, 10, 277, 10.0, 22.0, "load2.dat", (5e-3, 1.4),
                                   {"vreg": 1.41, "nbias": 0.61}, ring, mean_from_ns=1.0)
    assert "vloadon loadon 0 pwl(0 1 1p 0)\n" in text
    assert "vloadset loadset 0 0.005\n" in text and "vloadgain loadgain 0 1\n" in text
    assert "pow(max(v(vreg), 0)/v(loadvolts), 3.5) - i(vring))" in text
    assert ".nodeset v(vreg)=1.41" in text and ".ic v(vreg)" not in text
    assert ".ic v(xring.ph7b4)=0.7" in text and "vst start_s 0 0\n" in text
    # the closing point takes the mean over whole cycles from 1 ns, with the ring held
    assert "meas tran edge_first when v(clk0)=0.9 rise=1 td=1n" in text
    assert text.index("alter vloadset dc = load_amps") < text.index("alter vst dc = 1.8") < text.index("\nop\n")
    # without a load the source stays off, and without mean_from_ns no closing point
    bare = running.load_point_deck("* title", 1.8, 10, 277, 16.0, 22.0, "load1.dat")
    assert "vloadgain loadgain 0 0\n" in bare and "vst start_s 0 pwl(" in bare
    assert "\nop\n" not in bare and ".nodeset" not in bare
    with pytest.raises(running.LoadError):
        running.load_point_deck("* title", 1.8, 10, 277, 16.0, 22.0, "l.dat", (0.0, 1.4))


def test_load_point_deck_holds_bias_and_dac_as_sources():
    ring = {name: 0.7 for name in running.RING_NODES}
    held = {"nbias": 0.61, "vdac": 1.02, "pbias": 0.5}
    text = running.load_point_deck("* title", 1.8, 10, 277, 10.0, 22.0, "load2.dat", (5e-3, 1.4),
                                   None, ring, 1.0, held)
    assert "vnbias nbias 0 0.61\n" in text and "vvdac vdac 0 1.02\n" in text
    assert "xbias" not in text and "xdac" not in text and "vd0 " not in text
    assert "vring vreg vreg_ring 0" in text and "xldo ldo_en vdac nbias vreg vdd 0 ldo" in text
    # only the regulator's own nodes are left to print
    assert "print v(vreg) v(xldo.gate) v(xldo.shmid) v(xldo.vcas)\n" in text
    with pytest.raises(running.LoadError):
        running.load_point_deck("* title", 1.8, 10, 277, 10.0, 22.0, "l.dat", held={"nbias": 0.61})


def test_start_lines_need_every_node():
    ring = {name: 0.7 for name in running.RING_NODES}
    lines = running.start_lines(LEVELS, ring)
    assert lines[0] == ".ic v(vreg)=1.44" and len(lines) == 4 + len(running.RING_NODES)
    with pytest.raises(running.LoadError):
        running.start_lines(LEVELS, {"ph0": 0.7})


def test_guided_nodes_go_in_as_nodeset_only_where_known():
    ring = {name: 0.7 for name in running.RING_NODES}
    levels = {**LEVELS, "nbias": 0.61, "vdac": 1.05}
    text = running.ring_load_deck("* title", 1.8, 10, 277, 8.0, 22.0, "load2.dat", levels, ring)
    assert ".nodeset v(nbias)=0.61" in text and ".nodeset v(vdac)=1.05" in text
    assert ".ic v(nbias)" not in text and ".nodeset v(pbias)" not in text
    bare = running.ring_load_deck("* title", 1.8, 10, 277, 8.0, 22.0, "load2.dat", LEVELS, ring)
    assert ".nodeset" not in bare
    deck = running.regulator_deck("* title", 1.8, 277, 5e-3, 1.4)
    assert "print v(vreg) v(xldo.gate) v(xldo.shmid) v(xldo.vcas) v(nbias)" in deck

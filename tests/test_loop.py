# ------------------------------------------------------------------------------
# test_loop.py    loop bench measurements and boot packing
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches.spice import SimError
from loop import compare, cosim, deck, preset, waves
from loop import run
from loop.run import tdc_errors
from model import fit
from model import run as model_run

SMALL_VCD = """\
$date December 20, 2026 07:00:00 $end
$version ngspice 45 $end
$timescale 1 fs $end
$var wire 1 ! dig_locked $end
$var wire 1 " dig_d0 $end
$var wire 1 # dig_d1 $end
$enddefinitions $end
$dumpvars
0!
0"
1#
$end
#20000000
1!
1"
0#
#30000000
0!
#35500000
1!
"""


@pytest.fixture
def small_vcd(tmp_path):
    path = tmp_path / "loop_small.vcd"
    path.write_text(SMALL_VCD)
    return path


# ---------------------------------------------------------------- VCD

def test_vcd_reads_changes_in_seconds(small_vcd):
    signals = waves.read_vcd(small_vcd)
    times, values = signals["dig_locked"]
    assert list(values) == [0, 1, 0, 1]
    assert times[1] == pytest.approx(20e-9)
    assert times[3] == pytest.approx(35.5e-9)
    assert waves.value_at(signals["dig_locked"], [19e-9, 21e-9, 40e-9]).tolist() == [0, 1, 1]


def test_vcd_bus_is_lsb_first(small_vcd):
    signals = waves.read_vcd(small_vcd)
    assert waves.bus_at(signals, ["dig_d0", "dig_d1"], [5e-9, 25e-9]).tolist() == [2, 1]
    assert waves.bus_at(signals, ["dig_d1", "dig_d0"], [5e-9, 25e-9]).tolist() == [1, 2]


def test_vcd_garbled_fails(tmp_path):
    path = tmp_path / "bad.vcd"
    path.write_text(SMALL_VCD.replace("#20000000", "#2x0"))
    with pytest.raises(waves.WaveError):
        waves.read_vcd(path)
    with pytest.raises(waves.WaveError):
        waves.read_vcd(tmp_path / "missing.vcd")


# ---------------------------------------------------------------- lock

def test_lock_time_is_last_rise_held_to_end(small_vcd):
    signals = waves.read_vcd(small_vcd)
    assert waves.lock_time(signals["dig_locked"], 50e-9) == pytest.approx(35.5e-9)
    assert waves.lock_time(signals["dig_locked"], 32e-9) is None
    assert waves.lock_time(signals["dig_locked"], 29e-9) == pytest.approx(20e-9)


def test_cycles_per_reference_counts_each_window():
    ref = np.arange(0, 5) * 10e-9
    ring = np.arange(0, 41) * 1.25e-9 + 0.3e-9 - 1.25e-9
    assert waves.cycles_per_reference(ref, ring).tolist() == [8, 8, 8, 8]
    fast = np.arange(0, 50) * 1.11e-9 - 0.5e-9
    assert set(waves.cycles_per_reference(ref, fast).tolist()) == {9}


def test_cycles_per_reference_needs_span():
    with pytest.raises(waves.WaveError):
        waves.cycles_per_reference([0, 10e-9], [1e-9, 2e-9])


def test_window_shift_is_a_circular_mean():
    period = 1.25e-9
    ref = np.arange(0, 8) * 10e-9
    # ring edges 0.1 ns after every reference edge: windows start 0.725 ns after
    ring = np.arange(-1, 66) * period + 0.1e-9
    assert waves.window_shift(ref, ring, period) == pytest.approx(0.725e-9)
    # edges alternately 0.05 ns after and 0.05 ns before the reference edge
    # average to the edge itself, not to half a period
    dither = np.sort(np.concatenate([ref[0::2] + 0.05e-9, ref[1::2] - 0.05e-9,
                                     ref[1::2] + period - 0.05e-9, ref[0::2] + period + 0.05e-9,
                                     [ref[-1] + 2 * period]]))
    assert waves.window_shift(ref, dither, period) == pytest.approx(period / 2, abs=1e-12)
    counts = waves.cycles_per_reference(np.append(ref, 80e-9) + period / 2,
                                        np.arange(-1, 70) * period)
    assert set(counts.tolist()) == {8}


def test_window_shift_needs_edges():
    with pytest.raises(waves.WaveError):
        waves.window_shift([0.0, 10e-9], [1e-9], 1.25e-9)
    with pytest.raises(waves.WaveError):
        waves.window_shift([0.0], [1e-9], 0.0)


def test_frequency_error_sign_and_size():
    ref = np.arange(0, 21) * 10e-9
    ring = np.arange(-2, 170) * (1.25e-9 / 1.0001)
    assert waves.frequency_error_ppm(ref, ring, 8) == pytest.approx(100.0, rel=1e-3)
    slow = np.arange(-2, 170) * (1.25e-9 * 1.0002)
    assert waves.frequency_error_ppm(ref, slow, 8) == pytest.approx(-200.0, rel=2e-3)
    assert waves.frequency_error_ppm(ref, ring, 4) == pytest.approx(1e6 * (2 * 1.0001 - 1), rel=1e-6)


# ---------------------------------------------------------------- sampler decode

def signals_for(bits):
    return {"dig_tdc_q%d" % k: (np.array([0.0]), np.array([bits[k]])) for k in range(8)}


def test_tdc_error_follows_the_logic():
    # ring edge just before the sample: ones on 5, 6, 7 and 0, last one 0
    assert tdc_errors(signals_for([1, 0, 0, 0, 0, 1, 1, 1]), [1e-9]) == [1]
    # three eighths ahead: last one 3
    assert tdc_errors(signals_for([1, 1, 1, 1, 0, 0, 0, 0]), [1e-9]) == [7]
    # just behind: last one 7
    assert tdc_errors(signals_for([0, 0, 0, 0, 1, 1, 1, 1]), [1e-9]) == [-1]
    assert tdc_errors(signals_for([1, 0, 1, 0, 1, 0, 1, 0]), [1e-9]) == [None]


# ---------------------------------------------------------------- boot

def test_boot_package_packs_first_write_lowest():
    text = cosim.boot_package([(0x4, 0x8009), (0x0, 0x0008)], (0xD, 0xC0, 0x80), 0x5)
    assert "WRITES       = 2;" in text
    assert "320'h%x;" % ((0x8 << 20) | (0x4 << 16) | 0x8009) in text
    assert "PRESET       = 21'h5;" in text


def test_boot_package_rejects_bad_writes():
    with pytest.raises(SimError):
        cosim.boot_package([(16, 0)], (0xD, 0xC0, 0x80), 0)
    with pytest.raises(SimError):
        cosim.boot_package([], (0xD, 0xC0, 0x80), 0)
    with pytest.raises(SimError):
        cosim.boot_package([(0, 1)], (0xD, 0x0F, 0x80), 0)


def test_boot_package_holds_the_step_runs_writes():
    lock = [(0x4, 0x8009), (0x8, 68)]
    step = [(0x4, 0x8009), (0x8, 408)]
    text = cosim.boot_package(lock, (0xD, 0xC0, 0x80), 0x5, step)
    assert "BOOT         = 320'h%x;" % ((0x8 << 36) | (68 << 20) | (0x4 << 16) | 0x8009) in text
    assert "BOOT_STEP    = 320'h%x;" % ((0x8 << 36) | (408 << 20) | (0x4 << 16) | 0x8009) in text
    # without its own writes the step run boots as the lock run
    alone = cosim.boot_package(lock, (0xD, 0xC0, 0x80), 0x5)
    assert "BOOT_STEP    = 320'h%x;" % ((0x8 << 36) | (68 << 20) | (0x4 << 16) | 0x8009) in alone
    with pytest.raises(SimError):
        cosim.boot_package(lock, (0xD, 0xC0, 0x80), 0x5, [(0x8, 408), (0x4, 0x8009)])
    with pytest.raises(SimError):
        cosim.boot_package(lock, (0xD, 0xC0, 0x80), 0x5, lock[:1])


def test_preset_pattern_bits():
    pattern = deck.preset_pattern(band=9, code=256)
    names = deck.TO_ANALOG
    high = {names[i] for i in range(len(names)) if (pattern >> i) & 1}
    assert high == {"bias_en", "ldo_en", "band0", "band3", "d8", "locked"}


# ---------------------------------------------------------------- run settings and cost

def test_transient_cost_reads_rusage():
    log = "Transient timepoints = 1355\nTransient analysis time = 19.68\n"
    assert run.transient_cost(log) == (19.68, 1355)
    with pytest.raises(SimError):
        run.transient_cost("Transient timepoints = 1355\n")


def test_operating_point_iterations_and_gmin_stepping(tmp_path):
    log = "Total iterations = 2424\nTransient analysis time = 1.2\nTransient iterations = 117\n"
    quiet, stepped = tmp_path / "quiet.err", tmp_path / "stepped.err"
    quiet.write_text("")
    stepped.write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert run.operating_point(log, quiet) == (2307, False)
    assert run.operating_point(log, stepped) == (2307, True)
    with pytest.raises(SimError):
        run.operating_point("Transient iterations = 117\n", quiet)
    with pytest.raises(SimError):
        run.operating_point(log, tmp_path / "missing.err")
    with pytest.raises(ValueError):
        run.operating_point("Total iterations = many\nTransient iterations = 117\n", quiet)


def test_filter_gains_follow_dac_gain():
    base = {run.REGISTER_ADDRESS[name]: value for name, value in model_run.FILTER_GAINS.items()}
    base[run.A_KP_TRK] = max(base[run.A_KP_TRK], model_run.KP_TRACK_FLOOR)
    assert run.filter_gains(model_run.GAIN_MHZ) == base
    assert run.filter_gains(2 * model_run.GAIN_MHZ)[run.A_KP_TRK] == model_run.KP_TRACK_FLOOR
    assert run.filter_gains(model_run.GAIN_MHZ / 2)[run.A_KP_TRK] == 106
    doubled = run.filter_gains(2 * model_run.GAIN_MHZ)
    assert doubled[run.A_KP_ACQ] == base[run.A_KP_ACQ] // 2
    assert doubled[run.A_KI_TRK] == base[run.A_KI_TRK] // 2
    assert run.filter_gains(model_run.GAIN_MHZ / 2)[run.A_KI_ACQ] == 2 * base[run.A_KI_ACQ]
    with pytest.raises(model_run.ModelError):
        run.filter_gains(0.0)


def test_step_registers_hold_the_acquisition_gains():
    normal = run.registers(1.0)
    stepped = run.registers(1.0, step=True)
    assert stepped["kp_track"] == normal["kp_acquire"] != normal["kp_track"]
    assert stepped["ki_track"] == normal["ki_acquire"]
    writes = dict(run.boot_writes(9, 260, stepped))
    assert writes[run.A_BAND] == run.BAND_OVERRIDE | 9
    assert writes[run.A_SEARCH] == 260 and writes[run.A_DELTA] == 0
    assert writes[run.A_KP_TRK] == stepped["kp_acquire"]


def test_corrections_agree_with_the_pi_filter():
    # errors at edges 0..3 reach the level read three cycles later; kp 256
    # moves the level one code an error, ki 4096 one code an error a cycle
    errors = [1, 1, -1, 1]
    level = [260.0, 260.0, 260.0, 260.0, 259.0, 262.0, 259.0]
    assert run.corrections_agree(errors, level, 256, 4096) is True
    assert run.corrections_agree([-e for e in errors], level, 256, 4096) is False
    assert run.corrections_agree(errors, level, 256, -4096) is False
    # the first error's predecessor is unknown, so its move is not judged
    assert run.corrections_agree([1, 1], [260.0, 260.0, 260.0, 270.0, 269.0], 256, 4096) is True
    # moves below the level's resolution are allowed, larger misses are not
    assert run.corrections_agree([1, 1, 1], [260.0] * 6, 84, 32) is True
    assert run.corrections_agree([1, 1, 1], [260.0, 260.0, 260.0, 260.0, 260.125, 260.125],
                                 84, 32) is False
    # a level read modulo 64 codes wraps through zero
    assert run.corrections_agree([1, 1], [0.5, 0.5, 0.5, 0.5, 63.5], 256, 4096) is True
    assert run.corrections_agree([None, 1, None], level, 256, 4096) is None


def test_step_back_needs_code_and_phase():
    phase, codes = step_record()
    assert run.step_back(phase, codes, 6) is True
    assert run.step_back(phase, np.full(phase.size, 260.0), 6) is False
    stuck = (0.97 + np.where(np.arange(24) >= 6, 0.125, 0.0)) % 1.0
    assert run.step_back(stuck, codes, 6) is False
    with pytest.raises(run.LoopError):
        run.step_back(phase, codes, 0)


# ---------------------------------------------------------------- reference

def test_reference_edges_step_late():
    edges = deck.reference_edges(20.0, 61.0, 10.0, step_cycle=3, step_ps=156.25)
    assert edges == pytest.approx([20.0, 30.0, 40.15625, 50.15625, 60.15625])
    assert deck.reference_edges(20.0, 45.0) == pytest.approx([20.0, 30.0, 40.0])
    with pytest.raises(ValueError):
        deck.reference_edges(20.0, 10.0)


def test_reference_pwl_is_low_before_first_edge():
    text = deck.reference_pwl([20.0], 1.8)
    assert text.startswith("pwl(0 0 20n 0 20.1n 1.8 25n 1.8 25.1n 0")
    with pytest.raises(ValueError):
        deck.reference_pwl([], 1.8)


# ---------------------------------------------------------------- phase and hold

def test_ring_phase_and_wander():
    ring = np.arange(0, 200) * 1.25e-9 + 0.25e-9
    ref = np.arange(1, 20) * 10e-9
    phase = waves.ring_phase(ref, ring)
    assert phase[0] == pytest.approx(7.8)
    assert waves.wrap(phase) == pytest.approx(np.full(19, -0.2))
    # a ring 1 ps a period short drifts 8 ps a reference cycle ahead
    fast = np.arange(0, 200) * 1.249e-9 + 0.25e-9
    drift = waves.ring_phase(ref[:10], fast)
    assert waves.wander_ps(drift, 1.25e-9) == pytest.approx(9 * 8 * 1.25e-9 / 1.249e-9, rel=1e-3)
    # across the wrap: -0.05 and +0.05 cycle are 0.1 cycle apart, not 0.9
    assert waves.wander_ps([0.95, 1.05, 2.0], 1.25e-9) == pytest.approx(125.0)
    with pytest.raises(waves.WaveError):
        waves.ring_phase([0.0], ring)
    with pytest.raises(waves.WaveError):
        waves.wander_ps([0.1], 1.25e-9)


def test_quantised_error_is_mid_rise():
    phase = np.array([0.05, 0.95, 0.2, 0.45, 0.55, 3.01])
    assert waves.quantised_error(phase).tolist() == [1, -1, 3, 7, -7, 1]


def test_counts_from_phase():
    phase = np.array([0.98, 0.01, 0.99, 0.02])
    assert waves.counts_from_phase(phase, [800.0] * 4, 100.0).tolist() == [8, 8, 8]
    assert waves.counts_from_phase(phase, [901.0] * 4, 100.0).tolist() == [9, 9, 9]
    with pytest.raises(waves.WaveError):
        waves.counts_from_phase(phase, [800.0] * 3, 100.0)


def test_hold_verdict():
    flags = [1] * 32
    assert waves.hold_verdict(flags, [1, -1] * 16, [8] * 32, 8, 32) == (True, 1)
    # one error of 3 anywhere, first or last
    assert waves.hold_verdict(flags, [3] + [1] * 31, [8] * 32, 8, 32) == (False, 3)
    assert waves.hold_verdict(flags, [1] * 31 + [-3], [8] * 32, 8, 32) == (False, 3)
    assert waves.hold_verdict(flags, [1] * 31 + [None], [8] * 32, 8, 32) == (False, 99)
    assert waves.hold_verdict(flags, [1] * 32, [8] * 31 + [9], 8, 32)[0] is False
    assert waves.hold_verdict([1] * 31 + [0], [1] * 32, [8] * 32, 8, 32)[0] is False
    assert waves.hold_verdict(flags[:16], [1] * 16, [8] * 16, 8, 32)[0] is False
    with pytest.raises(waves.WaveError):
        waves.hold_verdict(flags, [1] * 31, [8] * 32, 8, 32)


# ---------------------------------------------------------------- step comparison

def step_record(step=0.125, tau=3.0, edges=24, at=6, centre=0.97):
    cycles = np.arange(edges, dtype=float)
    lead = np.where(cycles >= at, step * np.exp(-(cycles - at) / tau), 0.0)
    codes = np.where(cycles >= at, 260 - 8 * (cycles - at + 1) * np.exp(-(cycles - at) / tau), 260)
    return (centre + lead) % 1.0, codes


def test_step_index_and_response():
    phase, codes = step_record()
    index = compare.step_index(phase, 5, 0.125)
    assert index == 6
    settle, first, peak = compare.response(phase, codes, index, 4, 16)
    # 0.125 exp(-t/3) falls to 1/16 at t = 3 ln 2
    assert settle == pytest.approx(3 * np.log(2), abs=0.25)
    assert first == settle
    assert peak == pytest.approx(max(8 * (n + 1) * np.exp(-n / 3.0) for n in range(16)))
    slow, _ = step_record(tau=6.0)
    assert compare.response(slow, codes, 6, 4, 16)[0] == pytest.approx(6 * np.log(2), abs=0.4)
    with pytest.raises(compare.CompareError):
        compare.step_index(step_record(step=0.0)[0], 5, 0.125)
    # a ring 6 MHz slow loses 0.06 cycle a reference cycle around the step
    drifting = (phase - 0.06 * np.arange(phase.size)) % 1.0
    assert compare.step_index(drifting, 5, 0.125) == 6
    with pytest.raises(compare.CompareError):
        compare.response(phase, codes[:index + 15], index, 4, 16)


def test_response_never_settles():
    phase = (0.97 + np.where(np.arange(24) >= 6, 0.2, 0.0)) % 1.0
    assert compare.response(phase, np.full(24, 260.0), 6, 4, 16)[:2] == (None, None)


def test_response_first_return_of_an_overshoot():
    lead = [0, 0, 0, 0, 0.125, 0.1, 0.05, 0.0, -0.05, -0.1, -0.1, -0.1]
    phase = (0.5 + np.array(lead)) % 1.0
    settle, first, _ = compare.response(phase, np.full(12, 260.0), 4, 4, 8)
    assert settle is None
    assert first == pytest.approx(1.75)
    assert compare.settling_pair((None, 2.0, 1.0), (3.0, 2.5, 1.0)) == (2.0, 2.5, "first return")
    assert compare.settling_pair((4.0, 2.0, 1.0), (3.0, 2.5, 1.0)) == (4.0, 3.0, "for good")


def test_excursion_from_the_codes_that_answer_the_edges_before_the_step():
    # entries 0-3 answer a boot dither of +-1.6 codes, entries 4-6 the errors
    # ahead of the step at edge 3, entry 7 on the step
    codes = np.array([257, 260, 257, 260, 260, 260, 260, 257, 256, 256, 257, 256, 256, 256,
                      256, 256, 256, 256, 256, 259], dtype=float)
    phase = (0.9 + np.where(np.arange(20) >= 3, 0.125, 0.0)) % 1.0
    aligned = compare.aligned_codes(codes, 4)
    assert aligned[0] == 260 and aligned.size == 16
    _, _, peak = compare.response(phase, aligned, 3, 3, 16, 12)
    assert peak == pytest.approx(4.0)
    # against the record read at the step edge, the dither hides a code
    assert compare.response(phase, codes, 3, 3, 16)[2] == pytest.approx(2.0)
    with pytest.raises(compare.CompareError):
        compare.response(phase, aligned, 3, 3, 16)
    with pytest.raises(compare.CompareError):
        compare.aligned_codes(codes[:4], 4)


def test_sampler_turn_from_the_decoded_errors():
    drift = -0.015 * np.arange(12)
    for turn in (0.3, 0.95, -0.2):
        phase = 5.0 + turn + 0.02 + drift
        errors = [int(e) for e in waves.quantised_error(phase - turn)]
        found = compare.sampler_turn(phase, errors)
        assert abs(waves.wrap(found - turn)) < 1.0 / 16
        assert waves.quantised_error(phase - found).tolist() == errors
    phase = 0.32 + drift
    errors = [int(e) for e in waves.quantised_error(phase - 0.3)]
    assert compare.sampler_turn(phase, [None] + errors[1:]) == pytest.approx(
        compare.sampler_turn(phase, errors))
    with pytest.raises(compare.CompareError):
        compare.sampler_turn(phase, [-e for e in errors])
    with pytest.raises(compare.CompareError):
        compare.sampler_turn(phase, [None] * 12)
    with pytest.raises(compare.CompareError):
        compare.sampler_turn(phase, [2] + errors[1:])
    with pytest.raises(compare.CompareError):
        compare.sampler_turn(phase[:3], errors)


def test_matched_edge_is_the_nearest_state_with_the_same_errors():
    # A bang-bang cycle of 24 edges: the phase rises 0.01 a cycle from -0.06
    # to 0.05, then falls from 0.06 to -0.05, in runs of 13 errors of +1
    # and 11 of -1
    cycle = np.round(np.concatenate([np.linspace(-0.06, 0.05, 12),
                                     np.linspace(0.06, -0.05, 12)]), 3)
    phase = np.tile(cycle, 6)
    locked = np.ones(phase.size, dtype=int)
    falling = np.array([0.05, 0.04])
    edge, cost, count = compare.matched_edge(phase, locked, falling, [1, 1, 1])
    assert phase[edge - 2:edge].tolist() == pytest.approx([0.05, 0.04])
    assert count == 3 and cost == pytest.approx(0.0, abs=1e-9)
    edge, cost, _ = compare.matched_edge(phase, locked, falling[::-1], [1, 1, 1])
    assert phase[edge - 2:edge].tolist() == pytest.approx([0.04, 0.05])
    assert cost == pytest.approx(0.0, abs=1e-9)
    edge, cost, _ = compare.matched_edge(phase, locked, falling, [-1, -1, -1])
    assert waves.quantised_error(phase[edge - 3:edge]).tolist() == [-1, -1, -1]
    assert cost > 0.05
    # unlocked edges are never taken
    later = np.where(np.arange(phase.size) >= 60, 1, 0)
    assert compare.matched_edge(phase, later, falling, [1, 1, 1])[0] >= 63
    # no run of 14 errors of +1: the earliest are dropped down to 13
    edge, _, count = compare.matched_edge(phase, locked, falling, [1] * 14)
    assert count == 13 and phase[edge - 1] == pytest.approx(0.0)
    # a lone error of -1 never occurs: the last two errors are matched
    assert compare.matched_edge(phase, locked, falling, [1, -1, 1])[2] == 2
    with pytest.raises(compare.CompareError):
        compare.matched_edge(phase, locked, falling, [3, 3, 3])
    with pytest.raises(compare.CompareError):
        compare.matched_edge(phase, locked[:-1], falling, [1, 1, 1])


def test_matched_edges_are_nearest_first_and_spaced():
    cycle = np.round(np.concatenate([np.linspace(-0.06, 0.05, 12),
                                     np.linspace(0.06, -0.05, 12)]), 3)
    phase = np.tile(cycle, 6)
    locked = np.ones(phase.size, dtype=int)
    falling = np.array([0.05, 0.04])
    chosen = compare.matched_edges(phase, locked, falling, [1, 1, 1], states=3, separation=0.005)
    assert len(chosen) == 3
    costs = [cost for _, cost, _ in chosen]
    assert costs == sorted(costs) and costs[0] == pytest.approx(0.0, abs=1e-9)
    last = [phase[edge - 1] for edge, _, _ in chosen]
    assert all(abs(a - b) >= 0.005 for i, a in enumerate(last) for b in last[i + 1:])
    # without spacing, the same state in the next bang-bang cycles comes next
    repeated = compare.matched_edges(phase, locked, falling, [1, 1, 1], states=3)
    assert [phase[edge - 1] for edge, _, _ in repeated] == pytest.approx([0.04] * 3)
    assert compare.matched_edge(phase, locked, falling, [1, 1, 1]) == chosen[0]
    with pytest.raises(compare.CompareError):
        compare.matched_edges(phase, locked, falling, [1, 1, 1], states=0)


def test_mean_response_over_states():
    transistors = (10.0, 8.0, 4.0)
    settle, peak, theirs, kind, bound = compare.mean_response(
        [(12.0, 9.0, 3.0), (16.0, 9.0, 5.0)], transistors, 16)
    assert (settle, peak, theirs, kind, bound) == (14.0, 4.0, 10.0, "for good", False)
    # one state never settles for good: first returns are compared
    settle, _, theirs, kind, bound = compare.mean_response(
        [(None, 6.0, 3.0), (12.0, 10.0, 3.0)], transistors, 16)
    assert (settle, theirs, kind, bound) == (8.0, 8.0, "first return", False)
    # a state never comes back: the record length stands in, as a lower bound
    settle, _, _, _, bound = compare.mean_response(
        [(None, None, 3.0), (12.0, 10.0, 3.0)], transistors, 16)
    assert settle == 13.0 and bound
    with pytest.raises(compare.CompareError):
        compare.mean_response([], transistors, 16)
    with pytest.raises(compare.CompareError):
        compare.mean_response([(None, None, 3.0)], (None, None, 4.0), 16)


def test_agreement_is_the_worse_difference_both_ways():
    assert compare.agreement_pct((5.0, 10.0), (4.0, 10.0)) == pytest.approx(25.0)
    assert compare.agreement_pct((4.0, 12.0), (4.0, 10.0)) == pytest.approx(20.0)
    assert compare.agreement_pct((4.0, 8.0), (5.0, 10.0)) == pytest.approx(20.0)
    assert compare.agreement_pct((5.0, 8.0), (4.0, 10.0)) == pytest.approx(25.0)
    with pytest.raises(compare.CompareError):
        compare.agreement_pct((None, 8.0), (4.0, 10.0))
    # an unsettled side counts as the record length, a lower bound
    assert compare.agreement_pct((10.0, 10.0), (None, 10.0), record=16) == pytest.approx(37.5)
    assert compare.agreement_pct((None, 10.0), (8.0, 10.0), record=16) == pytest.approx(100.0)
    with pytest.raises(compare.CompareError):
        compare.agreement_pct((None, 8.0), (None, 10.0), record=16)
    with pytest.raises(compare.CompareError):
        compare.agreement_pct((4.0, 8.0), (0.0, 10.0))


# ---------------------------------------------------------------- preset

def synthetic_params(mhz_at_zero=1000.0, band_share=0.025, gain=0.0017):
    codes = np.asarray(fit.TABLE_CODES, dtype=float)
    table = np.array([[mhz_at_zero / (1 + band_share * b) * np.exp(gain * (c - 256)) for c in codes]
                      for b in range(fit.BANDS)])
    return {"codes": codes, "table": table}


def test_preset_choice_from_the_fitted_table():
    params = synthetic_params()
    band, code, mhz, gain = preset.choose(params, 800.0, band=10)
    assert band == 10
    assert mhz == pytest.approx(800.0, abs=gain)
    # the chord of the table segment below the code, as the model reads it
    row = params["table"][10]
    segment = int(np.searchsorted(params["codes"], code)) - 1
    assert gain == pytest.approx((row[segment + 1] - row[segment]) / 128.0)
    assert preset.choose(params, 800.0)[0] == model_run.nearest_band(params, 800.0)[0] == 12
    with pytest.raises(preset.PresetError):
        preset.choose(params, 2000.0, band=10)


def test_sampler_zero_from_one_decision():
    assert preset.sampler_zero(0.40, 3) == pytest.approx(0.2125)
    assert preset.sampler_zero(0.05, -1) == pytest.approx(0.1125)
    assert preset.sampler_zero(0.05, 3) == pytest.approx(0.8625)
    with pytest.raises(preset.PresetError):
        preset.sampler_zero(0.05, None)
    with pytest.raises(preset.PresetError):
        preset.sampler_zero(0.05, 2)


def ring_current(mean_ma, ripple_ma, vreg_v, mhz=800.0, stop_ns=30.0):
    t = np.arange(0.0, stop_ns * 1e-9, 5e-12)
    current = 1e-3 * (mean_ma + ripple_ma * np.sin(2 * np.pi * 4 * mhz * 1e6 * t))
    vreg = vreg_v + 0.01 * np.sin(2 * np.pi * 4 * mhz * 1e6 * t)
    return t, vreg, current


def test_ring_load_is_the_mean_over_whole_cycles():
    t, vreg, current = ring_current(4.0, 3.0, 1.40)
    amps, volts = preset.ring_load(t, vreg, current, 10e-9, 30e-9)
    assert amps == pytest.approx(4.0e-3, rel=2e-3)
    assert volts == pytest.approx(1.40, abs=1e-4)
    # the source's current is negative into the ring; the load is its size
    amps, _ = preset.ring_load(t, vreg, -current, 10e-9, 30e-9)
    assert amps == pytest.approx(4.0e-3, rel=2e-3)
    low, _ = preset.ring_load(*ring_current(2.0, 1.5, 1.40), 10e-9, 30e-9)
    assert low == pytest.approx(2.0e-3, rel=2e-3)


def test_ring_load_needs_cycles():
    t, vreg, current = ring_current(4.0, 3.0, 1.40)
    with pytest.raises(preset.PresetError):
        preset.ring_load(t, vreg, current, 40e-9, 50e-9)
    with pytest.raises(preset.PresetError):
        preset.ring_load(t, vreg, np.full_like(t, 4e-3), 10e-9, 30e-9)


LEVELS = {"vreg": 1.44, "xldo.gate": 0.93, "xldo.shmid": 0.93, "xldo.vcas": 0.83,
          "nbias": 0.72, "pbias": 0.61, "vrefhi": 1.04, "vreflo": 0.90, "vdac": 0.97}


def test_loop_deck_starts_the_ring_and_sets_the_regulator():
    text = deck.LoopDeck(vdd=1.8, band=10, code=397, start_levels=LEVELS, ref_edges_ns=[30.0],
                         stop_ns=45.0).text("* title")
    assert ".ic v(xldo.shmid)=0.93" in text and ".ic v(vreg)=1.44" in text
    assert ".ic v(ph" not in text
    # the bench holds start high at the operating point and the logic's output sees its route
    assert "vstart   startsrc 0  pwl(0 1.8 0.2n 1.8 0.3n 0)" in text
    assert "rdrv_ring_start  drv_ring_start start_logic" in text
    assert "bypass" not in text
    with pytest.raises(ValueError):
        deck.LoopDeck(vdd=1.8, band=10, code=397, start_levels={"vreg": 1.44},
                      ref_edges_ns=[30.0], stop_ns=45.0).text("* title")
    regulator = {n: LEVELS[n] for n in deck.REGULATOR_NODES}
    with pytest.raises(ValueError):
        deck.LoopDeck(vdd=1.8, band=10, code=397, start_levels=regulator,
                      ref_edges_ns=[30.0], stop_ns=45.0).text("* title")


def test_cold_deck_guesses_the_held_state():
    text = deck.LoopDeck(vdd=1.8, band=10, code=397, start_levels=LEVELS, ref_edges_ns=[30.0],
                         stop_ns=45.0).text("* title")
    # code 397 is 110001101 in binary, and each bit inverter's output is its inverse
    assert ".nodeset v(xdac.e0)=0\n" in text and ".nodeset v(xdac.e1)=1.8\n" in text
    assert ".nodeset v(xdac.e8)=0\n" in text and ".nodeset v(vdac)=0.97\n" in text
    assert ".nodeset v(cnt4)=1.8\n" in text and ".nodeset v(clk5)=1.8\n" in text
    assert ".nodeset v(vreg)" not in text and ".ic v(vdac)" not in text
    assert "rusage totiter trantime tranpoints traniter" in text


def test_regulator_deck_loads_vreg():
    text = deck.regulator_deck("* title", 1.8, 397, 4e-3, 1.44)
    assert "bring vreg 0 i=0.004*pow(max(v(vreg), 0)/1.44, 2)" in text and ".nodeset v(vreg)=1.44" in text
    assert "xring" not in text and "\nop\n" in text
    with pytest.raises(ValueError):
        deck.regulator_deck("* title", 1.8, 397, 0.0, 1.44)
    ring = deck.ring_load_deck("* title", 1.8, 10, 397, 30.0, 25.0, "ring2.dat", LEVELS)
    assert "vring vreg vreg_ring 0" in ring and ".ic v(xldo.gate)=0.93" in ring
    assert "wrdata ring2.dat v(vreg) i(vring) v(clk0)" in ring


def fake_alignment(code, mhz):
    return run.Alignment(code, mhz, 3.7e-3, 1.40, 0.25, 60e-12, 27.5e-9, 1.25e-9, 28e-9,
                         {"vreg": 1.40})


def fake_bench(ring_mhz, code=277, gain=0.57):
    bench = run.Bench.__new__(run.Bench)
    bench.code, bench.gain = code, gain
    bench.log = lambda text: None
    bench.aligned = []
    bench.ring_point = lambda at: {"vreg": float(at)}

    def align(at, number, levels=None, before=None):
        bench.aligned.append((at, levels, None if before is None else before.code))
        return fake_alignment(at, ring_mhz(at))

    bench.align = align
    return bench


def test_preset_moves_with_the_fitted_gain():
    # settled ring: 740 MHz at code 277, 0.57 MHz a code as fitted
    bench = fake_bench(lambda code: 740.0 + 0.57 * (code - 277))
    bench.find_preset()
    assert bench.code == 382 and bench.alignment.code == 382
    # the first run starts from the levels at its code, each later one from the run before
    assert bench.aligned == [(277, {"vreg": 277.0}, None), (382, None, 277)]
    # a ring that runs fast moves the code down, the second time by the gain seen
    bench = fake_bench(lambda code: 860.0 + 0.5 * (code - 277))
    bench.find_preset()
    assert [c for c, _, _ in bench.aligned] == [277, 172, 157]


def test_preset_ends_at_the_nearer_of_two_adjacent_codes():
    # a DAC step of 1.3 MHz leaves 800 MHz between codes 302 and 303, nearer 302
    ring = lambda code: 740.0 + 0.8 * (code - 227) - (0.5 if code <= 302 else 0.0)
    bench = fake_bench(ring, code=227, gain=0.8)
    bench.find_preset()
    assert [c for c, _, _ in bench.aligned] == [227, 303, 302]
    assert bench.code == 302 and bench.alignment.mhz == pytest.approx(799.5)


def test_preset_gives_up_after_its_runs():
    # a ring that jumps across the target never comes within a code of it
    ring = lambda code: 740.0 + 0.5 * (code - 277) + (14.0 if code >= 390 else 0.0)
    with pytest.raises(run.LoopError):
        fake_bench(ring).find_preset()


def test_preset_fails_when_the_ring_does_not_tune():
    with pytest.raises(run.LoopError):
        fake_bench(lambda code: 780.0 - 0.1 * (code - 277)).find_preset()
    with pytest.raises(run.LoopError):
        fake_bench(lambda code: 100.0).find_preset()


def test_release_finds_the_ring_at_the_samplers_turn():
    # last clk0 edge 0.5 ns before the snapshot, turn a quarter cycle after an edge
    alignment = fake_alignment(300, 800.0)
    release = run.release_time(alignment, 8e-9)
    assert 8e-9 <= release < 8e-9 + alignment.period
    pad = alignment.end + release + alignment.pad_delay
    phase = ((pad - alignment.last_edge) / alignment.period) % 1.0
    assert phase == pytest.approx(alignment.zero, abs=1e-6)
    # a later turn is a later edge, not an earlier one
    later = run.release_time(alignment._replace(zero=0.5), 8e-9)
    assert (later - release) % alignment.period == pytest.approx(0.25 * alignment.period)
    with pytest.raises(run.LoopError):
        run.release_time(alignment._replace(period=0.0), 8e-9)


def write_raw(path, names, rows, flags="real"):
    header = ["Title: * test", "Plotname: Transient Analysis", "Flags: %s" % flags,
              "No. Variables: %d" % len(names), "No. Points: %d" % len(rows), "Variables:"]
    header += ["\t%d\t%s\t%s" % (k, name, "time" if k == 0 else
                                  "current" if name.startswith("i(") else "voltage")
               for k, name in enumerate(names)]
    data = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


RAW_NAMES = ["time", "v(vreg)", "v(xring.ph0b1)", "i(vdd)", "v(m.xring.x1.msky130_fd_pr__nfet_01v8#body)"]


def test_raw_snapshot_is_the_last_point(tmp_path):
    path = tmp_path / "snap.raw"
    write_raw(path, RAW_NAMES, [[0.0, 1.2, 0.1, -1e-3, 0.0], [28e-9, 1.4, 0.7, -2e-3, 0.5]])
    assert waves.raw_last_voltages(path) == {"vreg": 1.4, "xring.ph0b1": 0.7}


def test_raw_snapshot_fails_on_a_bad_file(tmp_path):
    path = tmp_path / "snap.raw"
    with pytest.raises(waves.WaveError):
        waves.raw_last_voltages(path)
    write_raw(path, RAW_NAMES, [[0.0, 1.2, 0.1, -1e-3, 0.0], [28e-9, 1.4, 0.7, -2e-3, 0.5]])
    path.write_bytes(path.read_bytes()[:-16])
    with pytest.raises(waves.WaveError):
        waves.raw_last_voltages(path)
    write_raw(path, RAW_NAMES, [[0.0, 1.2, 0.1, -1e-3, 0.0]], flags="complex")
    with pytest.raises(waves.WaveError):
        waves.raw_last_voltages(path)
    path.write_text("Title: * test\nNo. Variables: 2\n")
    with pytest.raises(waves.WaveError):
        waves.raw_last_voltages(path)


SNAPSHOT = {"vreg": 1.40, "xring.ph0b1": 0.7, "ph0": 1.1, "vdd": 1.8, "refsrc": 0.0,
            "drv_d0": 1.8, "start": 0.0}


def test_snapshot_deck_continues_the_alignment_run():
    text = deck.LoopDeck(vdd=1.8, band=8, code=293, start_levels=None, snapshot=SNAPSHOT,
                         ref_edges_ns=[8.4], stop_ns=130.0, so_path="cosim.so").text("* title")
    assert ".ic v(xring.ph0b1)=0.7" in text and ".ic v(ph0)=1.1" in text
    # nodes held by a source take no .ic
    assert ".ic v(vdd)" not in text and ".ic v(refsrc)" not in text and ".ic v(drv_d0)" not in text
    # the ring is running, so its start input stays low
    assert "vstart   startsrc 0  0\n" in text
    assert ".ic v(xldo.gate)" not in text and ".save v(refpad)" in text
    assert ".nodeset" not in text
    with pytest.raises(ValueError):
        deck.LoopDeck(vdd=1.8, band=8, code=293, start_levels=None, snapshot={"vreg": 1.4},
                      ref_edges_ns=[8.4], stop_ns=130.0, so_path="cosim.so").text("* title")


def test_alignment_deck_writes_every_node():
    text = deck.LoopDeck(vdd=1.8, band=8, code=293, start_levels=LEVELS, ref_edges_ns=[14.0],
                         stop_ns=28.0, raw_path="snapshot.raw").text("* title")
    assert ".save" not in text and "write snapshot.raw" in text
    assert "wrdata loop.dat v(refpad) v(refclk) v(clk0) v(vreg) v(tdc_q0)" in text
    assert text.split("wrdata loop.dat")[1].splitlines()[0].endswith("v(tdc_q7) i(vring)")
    assert "vring vreg vreg_ring 0" in text


def test_logic_deck_picks_the_register_set():
    def text(step_gains):
        loop = deck.LoopDeck(vdd=1.8, band=10, code=397, start_levels=LEVELS, ref_edges_ns=[20.0],
                             stop_ns=30.0, so_path="cosim.so", step_gains=step_gains)
        return loop.text("* title")
    assert "vgains gainsrc 0  1.8" in text(True)
    assert "vgains gainsrc 0  0" in text(False)
    bridge = next(line for line in text(True).splitlines() if line.startswith("abin"))
    ins, outs = bridge.split("]")[0], bridge.split("]")[1]
    assert ins.split()[-1] == "gainsrc" and outs.split()[-1] == "dig_step_gains"
    # the co-simulated top takes the select as its top input bit
    control = next(line for line in text(True).splitlines() if line.startswith("actrl"))
    assert control.split("[")[1].split()[0] == "dig_step_gains"
    assert text(True).count("xpinn_") == len(deck.SENSED) == 13
    # a triangle boot clock, whose only breakpoints are its turns
    assert "vboot    bootsrc 0  pulse(0 1.8 0.3n 50p 50p 0 100p 64)" in text(False)


def test_figures_end_with_the_bench_cpu(capsys):
    run.print_figures({"locked": 1, "agreement_pct": 12.34})
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["locked = 1", "agreement_pct = 12.3"]
    assert lines[-1].startswith("loop bench cpu: ") and lines[-1].endswith(" min")
    with pytest.raises(SimError):
        run.print_figures({"agreement_pct": float("nan")})

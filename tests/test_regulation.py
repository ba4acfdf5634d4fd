# ------------------------------------------------------------------------------
# test_regulation.py    known-answer tests of the regulator measurements
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches import regulation


def grid():
    return np.logspace(5, 9, 801)


def two_pole_loop(freq, gain=100.0, first=1e6, second=200e6):
    s = 1j * freq
    return gain / ((1 + s / first) * (1 + s / second))


# ---------------------------------------------------------------- loop


def test_crossover_and_margin_of_two_pole_loop():
    freq = grid()
    loop = two_pole_loop(freq)
    crossing, margin = regulation.crossover(freq, loop)
    # |L| = 1 near 100 MHz (gain-bandwidth), second pole adds atan(0.5)
    assert crossing == pytest.approx(89.4e6, rel=0.02)
    expected = 180 - np.degrees(np.arctan(crossing / 1e6) + np.arctan(crossing / 200e6))
    assert margin == pytest.approx(expected, abs=0.5)


def test_loop_recovered_from_follower():
    freq = grid()
    loop = two_pole_loop(freq)
    closed = loop / (1 + loop)
    assert np.allclose(regulation.loop_from_follower(closed), loop)
    crossing, _ = regulation.crossover(freq, regulation.loop_from_follower(closed))
    assert crossing == pytest.approx(89.4e6, rel=0.02)


def test_single_pole_bandwidth():
    freq = grid()
    response = 1 / (1 + 1j * freq / 30e6)
    assert regulation.bandwidth(freq, response) == pytest.approx(30e6, rel=0.01)


def test_loop_without_crossing_fails():
    freq = grid()
    with pytest.raises(regulation.RegulationError):
        regulation.crossover(freq, np.full(freq.size, 0.5 + 0j))
    with pytest.raises(regulation.RegulationError):
        regulation.crossover(freq, np.full(freq.size, 5.0 + 0j))


# ---------------------------------------------------------------- rejection and noise


def test_rejection_sign_and_value():
    freq = grid()
    transfer = np.full(freq.size, 0.01 + 0j)
    assert regulation.rejection_db(freq, transfer, 20e6) == pytest.approx(40.0, abs=1e-6)
    transfer = np.full(freq.size, 2.0 + 0j)
    assert regulation.rejection_db(freq, transfer, 20e6) == pytest.approx(-6.02, abs=0.01)


def test_rejection_outside_sweep_fails():
    freq = grid()
    with pytest.raises(regulation.RegulationError):
        regulation.rejection_db(freq, np.ones(freq.size), 5e9)


def test_band_average_of_white_and_step_noise():
    freq = np.logspace(6, 8, 201)
    white = np.full(freq.size, 30e-9)
    assert regulation.band_average_density(freq, white, 3e6, 50e6) == pytest.approx(30e-9, rel=1e-3)
    # 40 nV below 20 MHz and 10 nV above, by power over the band
    step = np.where(freq < 20e6, 40e-9, 10e-9)
    expected = np.sqrt((17e6 * 40e-9 ** 2 + 30e6 * 10e-9 ** 2) / 47e6)
    assert regulation.band_average_density(freq, step, 3e6, 50e6) == pytest.approx(expected, rel=0.03)


def test_noise_with_nan_fails():
    freq = np.logspace(6, 8, 201)
    density = np.full(freq.size, 30e-9)
    density[10] = np.nan
    with pytest.raises(regulation.RegulationError):
        regulation.band_average_density(freq, density, 3e6, 50e6)


# ---------------------------------------------------------------- settling


def test_settle_takes_the_later_series_in_both_orders():
    time = np.linspace(0, 1e-6, 1001)
    early = 1 - np.exp(-time / 20e-9)
    late = 1 - np.exp(-time / 40e-9)
    # within 1e-3: 20 ns * ln(1000) = 138 ns, 40 ns * ln(1000) = 276 ns
    first = regulation.settle_time(time, [early, late], 0.0, 1e-3)
    second = regulation.settle_time(time, [late, early], 0.0, 1e-3)
    assert first == second == pytest.approx(276e-9, abs=2e-9)


def test_settle_counts_from_start():
    time = np.linspace(0, 1e-6, 1001)
    wave = np.where(time < 100e-9, 0.0, 1.0)
    assert regulation.settle_time(time, [wave], 10e-9, 1e-3) == pytest.approx(90e-9, abs=1.5e-9)


def test_unsettled_series_fails():
    time = np.linspace(0, 1e-6, 1001)
    ramp = time / 1e-6
    ramp[-1] = 5.0
    with pytest.raises(regulation.RegulationError):
        regulation.settle_time(time, [ramp], 0.0, 1e-3)


# ---------------------------------------------------------------- dropout


def test_dropout_edge_in_either_sweep_direction():
    supply = np.linspace(1.89, 1.4, 99)
    output = np.minimum(1.40, supply - 0.30)
    edge = regulation.dropout(supply, output, 0.01)
    assert edge == pytest.approx(1.69, abs=0.002)
    assert regulation.dropout(supply[::-1], output[::-1], 0.01) == pytest.approx(edge)


def test_dropout_out_of_regulation_fails():
    supply = np.linspace(1.4, 1.89, 99)
    with pytest.raises(regulation.RegulationError):
        regulation.dropout(supply, supply - 0.3, 0.01)


# ---------------------------------------------------------------- linearity


def test_linearity_of_known_ladder():
    levels = np.arange(512) * 1e-3
    levels[256:] += 0.5e-3
    dnl, inl, monotonic = regulation.linearity(levels)
    lsb = levels[-1] / 511
    assert dnl == pytest.approx(1.5e-3 / lsb - 1, rel=1e-6)
    assert monotonic
    assert inl > 0.2


def test_linearity_flags_a_backward_step():
    levels = np.arange(512) * 1e-3
    levels[256:] -= 1.5e-3
    dnl, _, monotonic = regulation.linearity(levels)
    assert not monotonic
    assert dnl > 1.4


def test_linearity_of_falling_or_short_sweep_fails():
    with pytest.raises(regulation.RegulationError):
        regulation.linearity(np.arange(512)[::-1] * 1e-3)
    with pytest.raises(regulation.RegulationError):
        regulation.linearity([1.0, 1.1])


# ---------------------------------------------------------------- settling against a given final


def test_settle_against_given_final_sees_a_frozen_offset():
    time = np.linspace(0, 1e-6, 1001)
    wave = 1.0 - 0.002 * np.exp(-time / 20e-6)
    # against its own last value it looks settled at once, against the
    # operating point 2 mV away it never is
    assert regulation.settle_time(time, [wave], 0.0, 1e-3) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(regulation.RegulationError):
        regulation.settle_time(time, [wave], 0.0, 1e-3, finals=[1.0])


def test_settle_needs_one_final_per_series():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(regulation.RegulationError):
        regulation.settle_time(time, [np.ones(time.size), np.ones(time.size)], 0.0, 1e-3, finals=[1.0])


# ---------------------------------------------------------------- jitter through the loop


def white(level):
    freq = np.logspace(3, 9, 601)
    return freq, np.full(freq.size, level)


def test_white_noise_jitter_known_answer():
    # 21 nV/rtHz at 2.1 GHz/V in a 3 MHz type-II loop gives about 7.6 ps
    freq, density = white(21e-9)
    jitter = regulation.loop_jitter(freq, density, 2.1e9, 800e6, 3e6)
    assert jitter == pytest.approx(7.56e-12, rel=0.02)


def test_jitter_scales_with_gain_density_and_carrier():
    freq, density = white(21e-9)
    base = regulation.loop_jitter(freq, density, 2.1e9, 800e6, 3e6)
    assert regulation.loop_jitter(freq, 2 * density, 2.1e9, 800e6, 3e6) == pytest.approx(2 * base, rel=1e-6)
    assert regulation.loop_jitter(freq, density, 1.05e9, 800e6, 3e6) == pytest.approx(base / 2, rel=1e-6)
    assert regulation.loop_jitter(freq, density, 2.1e9, 400e6, 3e6) == pytest.approx(2 * base, rel=1e-6)


def test_wider_loop_leaves_less_jitter():
    freq, density = white(21e-9)
    narrow = regulation.loop_jitter(freq, density, 2.1e9, 800e6, 2e6)
    wide = regulation.loop_jitter(freq, density, 2.1e9, 800e6, 4e6)
    assert wide < narrow


def test_low_frequency_noise_is_suppressed_by_the_loop():
    freq = np.logspace(3, 9, 601)
    low = np.where(freq < 1e5, 1e-6, 1e-12)
    high = np.where((freq > 3e6) & (freq < 3e7), 1e-6, 1e-12)
    assert regulation.loop_jitter(freq, low, 2.1e9, 800e6, 3e6) < \
        0.05 * regulation.loop_jitter(freq, high, 2.1e9, 800e6, 3e6)


def test_jitter_band_outside_sweep_or_bad_input_fails():
    freq, density = white(21e-9)
    with pytest.raises(regulation.RegulationError):
        regulation.loop_jitter(freq[110:], density[110:], 2.1e9, 800e6, 3e6)
    bad = density.copy()
    bad[50] = np.nan
    with pytest.raises(regulation.RegulationError):
        regulation.loop_jitter(freq, bad, 2.1e9, 800e6, 3e6)
    with pytest.raises(regulation.RegulationError):
        regulation.loop_jitter(freq, density, 2.1e9, 800e6, 0.0)


# ---------------------------------------------------------------- carry glitch


def step_record(glitch=0.0, sign=1.0):
    """A 1 mV code step at 10 ns with a 0.2 ns spike of glitch mV."""
    time = np.linspace(0, 30e-9, 3001)
    wave = np.where(time < 10e-9, 0.5, 0.501)
    spike = (time >= 10.1e-9) & (time < 10.3e-9)
    wave = wave + np.where(spike, sign * glitch * 1e-3, 0.0)
    return time, wave


def test_clean_step_moves_one_code():
    time, wave = step_record()
    before = regulation.level_before(time, wave, 10e-9, 5e-9)
    assert before == pytest.approx(0.5)
    assert regulation.step_excursion(time, wave, 10e-9, 20e-9, before, 1e-3) == pytest.approx(1.0)


def test_glitch_either_way_counts():
    time, wave = step_record(3.0)
    assert regulation.step_excursion(time, wave, 10e-9, 20e-9, 0.5, 1e-3) == pytest.approx(4.0)
    time, wave = step_record(3.0, -1.0)
    assert regulation.step_excursion(time, wave, 10e-9, 20e-9, 0.5, 1e-3) == pytest.approx(2.0)
    # half the code step doubles the figure
    assert regulation.step_excursion(time, wave, 10e-9, 20e-9, 0.5, 0.5e-3) == pytest.approx(4.0)


def test_glitch_window_without_samples_or_bad_step_fails():
    time, wave = step_record()
    with pytest.raises(regulation.RegulationError):
        regulation.step_excursion(time, wave, 40e-9, 50e-9, 0.5, 1e-3)
    with pytest.raises(regulation.RegulationError):
        regulation.step_excursion(time, wave, 10e-9, 20e-9, 0.5, 0.0)
    with pytest.raises(regulation.RegulationError):
        regulation.level_before(time, wave, 0.0, 5e-9)

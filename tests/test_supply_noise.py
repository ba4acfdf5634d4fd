# ------------------------------------------------------------------------------
# test_supply_noise.py    seeded vreg noise against its spectrum
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import supply_noise

FREQ = np.logspace(5, 9, 81)


def test_white_spectrum_gives_its_rms():
    density = np.full(FREQ.size, 20e-9)
    values = supply_noise.sequence(FREQ, density, seed=3)
    expected = 20e-9 * math.sqrt(supply_noise.HIGH_HZ - supply_noise.LOW_HZ)
    assert np.std(values) == pytest.approx(expected, rel=0.05)
    assert supply_noise.band_rms(FREQ, density) == pytest.approx(expected, rel=0.01)


def test_scale_is_on_the_density():
    density = np.full(FREQ.size, 20e-9)
    one = np.std(supply_noise.sequence(FREQ, density, seed=3))
    half = np.std(supply_noise.sequence(FREQ, density, seed=3, scale=0.5))
    assert half == pytest.approx(one / 2, rel=1e-6)


def test_shape_follows_the_spectrum():
    # 100 nV/rtHz below 1 MHz and 10 nV/rtHz above: the sequence's density
    # in each band must follow, in that order and not the reverse.
    density = np.where(FREQ < 1e6, 100e-9, 10e-9)
    values = supply_noise.sequence(FREQ, density, seed=5)
    rate = 1e9 / supply_noise.STEP_NS
    power = np.abs(np.fft.rfft(values)) ** 2 * 2 / (rate * values.size)
    bins = np.fft.rfftfreq(values.size, 1 / rate)
    low = math.sqrt(np.mean(power[(bins > 2e5) & (bins < 6e5)]))
    high = math.sqrt(np.mean(power[(bins > 5e6) & (bins < 4e7)]))
    assert low == pytest.approx(100e-9, rel=0.2)
    assert high == pytest.approx(10e-9, rel=0.2)


def test_seed_repeats_and_differs():
    density = np.full(FREQ.size, 20e-9)
    first = supply_noise.sequence(FREQ, density, seed=1)
    assert np.array_equal(first, supply_noise.sequence(FREQ, density, seed=1))
    assert not np.array_equal(first, supply_noise.sequence(FREQ, density, seed=2))


def test_low_end_carries_the_lowest_decade():
    density = 100e-9 * np.sqrt(1e6 / FREQ)
    assert supply_noise.density_at(FREQ, density, [1e4])[0] == pytest.approx(1e-6, rel=0.01)


@pytest.mark.parametrize("freq, density", [
    (FREQ[:2], np.full(2, 1e-9)),
    (FREQ[::-1], np.full(FREQ.size, 1e-9)),
    (FREQ, np.full(FREQ.size, np.nan)),
    (FREQ, -np.ones(FREQ.size)),
])
def test_bad_spectrum_fails(freq, density):
    with pytest.raises(supply_noise.NoiseError):
        supply_noise.sequence(freq, density, seed=1)


def test_written_sequence_round_trip(tmp_path):
    values = np.array([1e-6, -2e-6, 3e-6])
    path = tmp_path / "noise.txt"
    supply_noise.write_sequence(path, values)
    lines = path.read_text().split("\n")
    assert lines[0].split() == ["3", "5"]
    assert [float(v) for v in lines[1:4]] == pytest.approx(values.tolist())
    with pytest.raises(supply_noise.NoiseError):
        supply_noise.write_sequence(path, np.array([np.inf, 1.0]))

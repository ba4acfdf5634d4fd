# ------------------------------------------------------------------------------
# test_measure.py    known-answer tests of the bench measurements
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches import measure


def sine(freq, cycles=20, points=400, phase=0.0):
    t = np.linspace(0, cycles / freq, cycles * points + 1)
    return t, np.sin(2 * np.pi * freq * t + phase)


def test_frequency_known():
    t, v = sine(800e6)
    assert measure.frequency(t, v, 0.0) == pytest.approx(800e6, rel=1e-4)


def test_rise_and_fall_are_distinct():
    t, v = sine(1e9, cycles=3)
    rise = measure.crossings(t, v, 0.0, "rise")
    fall = measure.crossings(t, v, 0.0, "fall")
    assert rise[0] == pytest.approx(1e-9, rel=1e-3)
    assert fall[0] == pytest.approx(0.5e-9, rel=1e-3)


def test_bad_edge_and_garbled_input_fail():
    t, v = sine(1e9, cycles=3)
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, v, 0.0, "up")
    with pytest.raises(measure.MeasureError):
        measure.crossings(t[::-1], v, 0.0)
    v = v.copy()
    v[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, v, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.frequency(t[:10], v[:10], 0.0)


def test_jitter_pp_known():
    edges = np.arange(50) * 1.25e-9
    edges[10] += 3e-12
    edges[30] -= 2e-12
    assert measure.jitter_pp(edges) == pytest.approx(5e-12, rel=0.05)


def test_overlap_known_and_order():
    # three bands, falling with code, 20 MHz wide, 10 MHz shared
    low = [700, 690, 680]
    high = [720, 710, 700]
    assert measure.band_overlap(low, high) == pytest.approx(0.5)
    # the narrower band sets the share, whichever side it is on
    assert measure.band_overlap([700, 690], [740, 710]) == pytest.approx(0.5)
    assert measure.band_overlap([690, 700], [710, 740]) == -1.0
    # worst pair picked in both orders
    assert measure.band_overlap([700, 690, 685], [720, 710, 701]) == pytest.approx(0.5)
    assert measure.band_overlap([700, 695, 685], [720, 702, 710]) == -1.0


def test_overlap_bad_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.band_overlap([700], [720])
    with pytest.raises(measure.MeasureError):
        measure.band_overlap([700, 690], [720, 680])


def test_spacing_error_known():
    period = 1.25e-9
    step = period / 8
    edges = [np.arange(10) * period + k * step for k in range(8)]
    assert measure.spacing_error(edges, period) == pytest.approx(0.0, abs=1e-15)
    edges[3] = edges[3] + 4e-12
    assert measure.spacing_error(edges, period) == pytest.approx(4e-12, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.spacing_error(edges[:1], period)

# ------------------------------------------------------------------------------
# measure.py    edge, period, jitter and band measurements
# ------------------------------------------------------------------------------

import numpy as np


class MeasureError(ValueError):
    pass


def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal 1-D series")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("series holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise strictly")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, by linear interpolation."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError("edge must be rise, fall or both, not %r" % (edge,))
    t, v = _series(t, v)
    above = v >= level
    turn = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        turn = turn[above[turn + 1]]
    elif edge == "fall":
        turn = turn[~above[turn + 1]]
    v0, v1 = v[turn], v[turn + 1]
    return t[turn] + (level - v0) / (v1 - v0) * (t[turn + 1] - t[turn])


def frequency(t, v, level, cycles=None, edge="rise"):
    """Mean frequency over the last `cycles` periods (all when None)."""
    edges = crossings(t, v, level, edge)
    if cycles is not None:
        edges = edges[-(cycles + 1):]
    if edges.size < 3:
        raise MeasureError("fewer than two whole cycles")
    return (edges.size - 1) / (edges[-1] - edges[0])


def tie(edges):
    """Time-interval error of edge times against their least-squares grid."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasureError("fewer than three edges")
    index = np.arange(edges.size)
    slope, offset = np.polyfit(index, edges, 1)
    return edges - (offset + slope * index)


def jitter_pp(edges):
    """Peak-to-peak time-interval error."""
    error = tie(edges)
    return float(error.max() - error.min())


def band_overlap(f_low, f_high):
    """Least overlap of adjacent bands as a share of the narrower band.

    Band b spans f_low[b] (DAC code 0) to f_high[b] (code 511), and the
    frequency falls as the band code rises. A pair out of order counts -1."""
    f_low = np.asarray(f_low, dtype=float)
    f_high = np.asarray(f_high, dtype=float)
    if f_low.shape != f_high.shape or f_low.ndim != 1 or f_low.size < 2:
        raise MeasureError("need equal lists of at least two bands")
    if not (np.all(np.isfinite(f_low)) and np.all(np.isfinite(f_high))):
        raise MeasureError("band edge is not finite")
    if np.any(f_high <= f_low):
        raise MeasureError("a band's top is not above its bottom")
    worst = np.inf
    for b in range(f_low.size - 1):
        if f_high[b + 1] >= f_high[b] or f_low[b + 1] >= f_low[b]:
            share = -1.0
        else:
            narrower = min(f_high[b] - f_low[b], f_high[b + 1] - f_low[b + 1])
            share = (f_high[b + 1] - f_low[b]) / narrower
        worst = min(worst, share)
    return float(worst)


def spacing_error(edges_by_phase, period):
    """Largest departure of adjacent phase spacing from period/8.

    edges_by_phase[k] holds rising-edge times of phase k; phase k+1 follows
    phase k by period/8, and phase 0 follows phase 7 one period on."""
    phases = len(edges_by_phase)
    if phases < 2:
        raise MeasureError("need at least two phases")
    nominal = period / phases
    worst = 0.0
    for k in range(phases):
        here = np.asarray(edges_by_phase[k], dtype=float)
        there = np.asarray(edges_by_phase[(k + 1) % phases], dtype=float)
        if here.size < 2 or there.size < 2:
            raise MeasureError("phase %d or %d has too few edges" % (k, (k + 1) % phases))
        for edge in here[:-1]:
            later = there[there > edge]
            if later.size == 0:
                continue
            worst = max(worst, abs((later[0] - edge) - nominal))
    return worst

# ------------------------------------------------------------------------------
# counting.py    count, capture and settling measurements
# ------------------------------------------------------------------------------

import numpy as np

from benches.measure import MeasureError, crossings


def last_change(t, v, level, edges, window):
    """Delay from each edge to the last crossing of level within window.

    NaN where v does not cross level in that window."""
    if window <= 0:
        raise MeasureError("window must be positive")
    times = crossings(t, v, level, "both")
    delays = []
    for edge in np.asarray(edges, dtype=float):
        inside = times[(times > edge) & (times <= edge + window)]
        delays.append(inside[-1] - edge if inside.size else np.nan)
    return np.array(delays)


def sample_word(t, bits, level, times):
    """Unsigned word read from bit waveforms (LSB first) at each time."""
    t = np.asarray(t, dtype=float)
    times = np.asarray(times, dtype=float)
    if not bits:
        raise MeasureError("no bits")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError("sample time outside the waveform")
    words = np.zeros(times.size, dtype=int)
    for k, v in enumerate(bits):
        v = np.asarray(v, dtype=float)
        if v.shape != t.shape or not np.all(np.isfinite(v)):
            raise MeasureError("bit %d is not a finite series on the time axis" % k)
        words |= (np.interp(times, t, v) > level).astype(int) << k
    return words


def expected_counts(ring_edges, start, stop):
    """Allowed edge counts between start and stop: floor and ceil of f * interval.

    f is the mean frequency of the ring edges that fall inside [start, stop]."""
    ring_edges = np.asarray(ring_edges, dtype=float)
    inside = ring_edges[(ring_edges >= start) & (ring_edges <= stop)]
    if inside.size < 3:
        raise MeasureError("fewer than three ring edges in the interval")
    frequency = (inside.size - 1) / (inside[-1] - inside[0])
    cycles = frequency * (stop - start)
    return int(np.floor(cycles)), int(np.ceil(cycles))


def ring_phases(ring, edges):
    """Phase of the ring (0 to 1, from a rising clk0 edge) at each reference edge."""
    ring = np.asarray(ring, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if not (np.all(np.isfinite(ring)) and np.all(np.isfinite(edges))):
        raise MeasureError("edge times must be finite")
    index = np.searchsorted(ring, edges)
    if ring.size < 2 or np.any(index < 1) or np.any(index >= ring.size):
        raise MeasureError("a reference edge lies outside the ring's edges")
    return (edges - ring[index - 1]) / (ring[index] - ring[index - 1])


def phase_gap(phases):
    """Largest gap between ring phases, taken round the cycle."""
    phases = np.sort(np.mod(np.asarray(phases, dtype=float), 1.0))
    if phases.size < 2:
        raise MeasureError("need two phases")
    return float(max(np.max(np.diff(phases)), phases[0] + 1 - phases[-1]))


def count_errors(words, allowed, modulus=32):
    """Consecutive word differences (modulo) that are outside their allowed pair.

    allowed[i] is the (floor, ceil) pair for the step from words[i] to
    words[i + 1]."""
    words = np.asarray(words, dtype=int)
    if words.size < 2 or len(allowed) != words.size - 1:
        raise MeasureError("need one allowed pair for each step between words")
    errors = 0
    for step, (low, high) in zip(np.diff(words) % modulus, allowed):
        if low % modulus <= high % modulus:
            good = low % modulus <= step <= high % modulus
        else:
            good = step >= low % modulus or step <= high % modulus
        errors += 0 if good else 1
    return errors


def step_error(reads, allowed, modulus=32):
    """Largest distance of a step between two reads from its allowed pair,
    in counts, 0 when every step lies inside.

    reads holds (earlier, later) words of the same two edges, one pair for
    each reader, and allowed is the (floor, ceil) pair of that step. The
    search takes the difference of two reads modulo the word as an unsigned
    count, so the step is taken the same way: a stale read that steps back
    by 7 is a step of 25, 18 above an allowed 7."""
    try:
        low, high = (float(level) for level in allowed)
        words = np.asarray(reads, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("reads and allowed pair must be whole words")
    if not (low.is_integer() and high.is_integer() and 0 <= low <= high < modulus):
        raise MeasureError("allowed pair %g/%g is not a rising pair of words" % (low, high))
    if words.ndim != 2 or words.shape[0] < 1 or words.shape[1] != 2:
        raise MeasureError("need an (earlier, later) pair of reads for each reader")
    if (not np.all(np.isfinite(words)) or np.any(words != np.round(words))
            or np.any(words < 0) or np.any(words >= modulus)):
        raise MeasureError("a read is not a word from 0 to %d" % (modulus - 1))
    steps = (words[:, 1] - words[:, 0]) % modulus
    return int(np.max(np.maximum(low - steps, 0) + np.maximum(steps - high, 0)))


def slow_window(offsets, delays, limit):
    """Width of the offset span whose delays exceed limit.

    NaN means no change and is never slow, and an unresolved output should be
    given as inf. The span runs from the first to the last slow offset plus one
    step, so it includes any fast points between them. Zero when none is slow."""
    offsets = np.asarray(offsets, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if offsets.shape != delays.shape or offsets.size < 2:
        raise MeasureError("need matching offsets and delays")
    order = np.argsort(offsets)
    offsets, delays = offsets[order], delays[order]
    slow = np.nan_to_num(delays, nan=-np.inf) > limit
    if not slow.any():
        return 0.0
    index = np.nonzero(slow)[0]
    step = np.min(np.diff(offsets))
    return float(offsets[index[-1]] - offsets[index[0]] + step)

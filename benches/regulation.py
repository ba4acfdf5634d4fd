# ------------------------------------------------------------------------------
# regulation.py    loop, noise, settling and dropout figures from raw vectors
# ------------------------------------------------------------------------------

import numpy as np


class RegulationError(ValueError):
    pass


def _vector(values, name, minimum=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise RegulationError("%s needs at least %d points" % (name, minimum))
    if not np.all(np.isfinite(array)):
        raise RegulationError("%s holds a non-finite value" % name)
    return array


def _rising(freq):
    freq = _vector(freq, "frequency")
    if np.any(np.diff(freq) <= 0):
        raise RegulationError("frequency must rise strictly")
    return freq


def loop_from_follower(closed):
    """Loop gain of a unity-gain follower from its closed-loop response H = L / (1 + L)."""
    closed = np.asarray(closed, dtype=complex)
    if np.any(closed == 1):
        raise RegulationError("closed-loop gain of exactly one has no finite loop gain")
    return closed / (1 - closed)


def crossover(freq, loop):
    """Frequency and phase margin where |loop| first falls through one."""
    freq = _rising(freq)
    loop = np.asarray(loop, dtype=complex)
    if loop.shape != freq.shape:
        raise RegulationError("loop and frequency differ in length")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise RegulationError("loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise RegulationError("loop gain never falls to one")
    k = below[0]
    a, b = np.log(magnitude[k - 1]), np.log(magnitude[k])
    share = a / (a - b)
    f_cross = np.exp(np.log(freq[k - 1]) + share * (np.log(freq[k]) - np.log(freq[k - 1])))
    phase = np.unwrap(np.angle(loop))
    phase_cross = phase[k - 1] + share * (phase[k] - phase[k - 1])
    margin = 180.0 + np.degrees(phase_cross)
    margin = (margin + 180.0) % 360.0 - 180.0
    return float(f_cross), float(margin)


def bandwidth(freq, closed):
    """First frequency where |H| falls 3.01 dB below its low-frequency value."""
    freq = _rising(freq)
    magnitude = np.abs(np.asarray(closed, dtype=complex))
    if magnitude.shape != freq.shape:
        raise RegulationError("response and frequency differ in length")
    level = magnitude[0] / np.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise RegulationError("response never falls 3 dB")
    k = below[0]
    share = (magnitude[k - 1] - level) / (magnitude[k - 1] - magnitude[k])
    return float(np.exp(np.log(freq[k - 1]) + share * (np.log(freq[k]) - np.log(freq[k - 1]))))


def rejection_db(freq, transfer, at):
    """Rejection in dB (positive) of a rail-to-node transfer at one frequency."""
    freq = _rising(freq)
    magnitude = np.abs(np.asarray(transfer, dtype=complex))
    if magnitude.shape != freq.shape:
        raise RegulationError("transfer and frequency differ in length")
    if not freq[0] <= at <= freq[-1]:
        raise RegulationError("%g Hz lies outside the sweep" % at)
    level = np.exp(np.interp(np.log(at), np.log(freq), np.log(magnitude)))
    return float(-20 * np.log10(level))


def band_average_density(freq, density, low, high):
    """Root of the mean power density between low and high (V/rtHz in, V/rtHz out)."""
    freq = _rising(freq)
    density = _vector(density, "noise density")
    if density.shape != freq.shape:
        raise RegulationError("density and frequency differ in length")
    if not freq[0] <= low < high <= freq[-1]:
        raise RegulationError("band %g to %g Hz lies outside the sweep" % (low, high))
    grid = np.linspace(low, high, 2000)
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(density ** 2)))
    return float(np.sqrt(np.trapezoid(power, grid) / (high - low)))


def settle_time(time, values, start, tolerance, finals=None):
    """Time after start when every series stays within tolerance of its final.

    The final of each series is its last value unless finals gives it."""
    time = _vector(time, "time", 3)
    if np.any(np.diff(time) <= 0):
        raise RegulationError("time must rise strictly")
    if finals is not None and len(finals) != len(values):
        raise RegulationError("one final value is needed for each series")
    latest = start
    for k, series in enumerate(values):
        series = _vector(series, "series", 3)
        if series.shape != time.shape:
            raise RegulationError("series and time differ in length")
        final = series[-1] if finals is None else float(finals[k])
        outside = np.nonzero(np.abs(series - final) > tolerance)[0]
        if outside.size == 0:
            continue
        last = outside[-1]
        if time[last] > time[0] + 0.9 * (time[-1] - time[0]):
            raise RegulationError("series has not settled within the last tenth of the run")
        latest = max(latest, time[last + 1])
    return float(latest - start)


def dropout(supply, output, drop):
    """Lowest supply at which the output is within drop of its value at the highest supply."""
    supply = _vector(supply, "supply")
    output = _vector(output, "output")
    if supply.shape != output.shape:
        raise RegulationError("supply and output differ in length")
    order = np.argsort(supply)
    supply, output = supply[order], output[order]
    if np.any(np.diff(supply) <= 0):
        raise RegulationError("supply points repeat")
    slope = (output[-1] - output[-2]) / (supply[-1] - supply[-2])
    if abs(slope) > 0.5:
        raise RegulationError("output follows the supply at the top of the sweep")
    target = output[-1] - drop
    low = np.nonzero(output < target)[0]
    if low.size == 0:
        raise RegulationError("output never drops within the sweep")
    k = low[-1]
    share = (target - output[k]) / (output[k + 1] - output[k])
    return float(supply[k] + share * (supply[k + 1] - supply[k]))


def linearity(levels):
    """DNL and INL in LSB (endpoint fit) and monotonicity of a code sweep."""
    levels = _vector(levels, "levels", 3)
    span = levels[-1] - levels[0]
    if span <= 0:
        raise RegulationError("output does not rise from the first to the last code")
    lsb = span / (levels.size - 1)
    steps = np.diff(levels)
    dnl = steps / lsb - 1
    ideal = levels[0] + lsb * np.arange(levels.size)
    inl = (levels - ideal) / lsb
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl))), bool(np.all(steps > 0))


def loop_jitter(freq, density, gain, carrier, bandwidth, low=1e4, high=50e6, damping=0.707):
    """Rms jitter (s) at the ring from supply noise left by a type-II loop.

    density is V/rtHz at vreg, gain the ring's Hz/V, bandwidth the loop's
    -3 dB frequency. The ring's frequency noise gain^2 S_v becomes phase noise
    S_v gain^2 / f^2 (rad^2/Hz), of which the loop leaves |1 - H|^2."""
    freq = _rising(freq)
    density = _vector(density, "noise density")
    if density.shape != freq.shape:
        raise RegulationError("density and frequency differ in length")
    if not freq[0] <= low < high <= freq[-1]:
        raise RegulationError("band %g to %g Hz lies outside the sweep" % (low, high))
    if min(gain, carrier, bandwidth) <= 0:
        raise RegulationError("gain, carrier and bandwidth must be positive")

    # natural frequency of a second-order loop whose -3 dB point is bandwidth
    z2 = 2 * damping ** 2
    ratio = np.sqrt(1 + z2 + np.sqrt((1 + z2) ** 2 + 1))
    natural = 2 * np.pi * bandwidth / ratio

    grid = np.logspace(np.log10(low), np.log10(high), 4000)
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(density ** 2)))
    s = 2j * np.pi * grid
    error = s ** 2 / (s ** 2 + 2 * damping * natural * s + natural ** 2)
    phase = gain ** 2 * power / grid ** 2 * np.abs(error) ** 2
    return float(np.sqrt(np.trapezoid(phase, grid)) / (2 * np.pi * carrier))


def step_excursion(time, values, start, stop, before, lsb):
    """Largest distance of a series from its level before a step, in codes.

    Taken over start <= t < stop, so a clean one-code step gives one and a
    glitch that overshoots the new code or dips the other way gives more."""
    time = _vector(time, "time", 3)
    values = _vector(values, "series", 3)
    if values.shape != time.shape:
        raise RegulationError("series and time differ in length")
    if lsb <= 0:
        raise RegulationError("the code step must be positive")
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < 3:
        raise RegulationError("fewer than three samples between %g and %g s" % (start, stop))
    return float(np.max(np.abs(values[inside] - before)) / lsb)


def level_before(time, values, at, span):
    """Mean of a series over the span that ends at a given time."""
    time = _vector(time, "time", 3)
    values = _vector(values, "series", 3)
    if values.shape != time.shape:
        raise RegulationError("series and time differ in length")
    inside = (time >= at - span) & (time < at)
    if np.count_nonzero(inside) < 3:
        raise RegulationError("fewer than three samples before %g s" % at)
    return float(np.mean(values[inside]))

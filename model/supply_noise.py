# ------------------------------------------------------------------------------
# supply_noise.py    seeded vreg noise shaped to the chain's spectrum
# ------------------------------------------------------------------------------

import math

import numpy as np

LOW_HZ = 10e3
HIGH_HZ = 50e6
STEP_NS = 5.0
SAMPLES = 1 << 16


class NoiseError(ValueError):
    pass


def check_spectrum(freq, density):
    """Frequencies (Hz) rising and densities (V/rtHz) finite and not negative."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 3:
        raise NoiseError("spectrum needs at least three points of frequency and density")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise NoiseError("spectrum is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise NoiseError("spectrum frequencies must be positive and rising")
    if np.any(density < 0):
        raise NoiseError("spectrum density is negative")
    return freq, density


def density_at(freq, density, at):
    """Density interpolated on log-log axes.

    Below the lowest point the slope of the lowest decade is carried on,
    because the noise run may start above 10 kHz while the reference filter's
    noise keeps rising towards low frequencies. Above the highest point the
    last density holds."""
    freq, density = check_spectrum(freq, density)
    at = np.asarray(at, dtype=float)
    floor = max(density.max() * 1e-9, 1e-30)
    log_f, log_d = np.log(freq), np.log(np.maximum(density, floor))
    result = np.interp(np.log(np.maximum(at, 1e-3)), log_f, log_d)
    decade = freq <= freq[0] * 10
    if np.count_nonzero(decade) >= 2:
        slope = (log_d[decade][-1] - log_d[0]) / (log_f[decade][-1] - log_f[0])
        low = at < freq[0]
        result[low] = log_d[0] + slope * (np.log(np.maximum(at[low], 1e-3)) - log_f[0])
    return np.exp(result)


def sequence(freq, density, seed, scale=1.0, step_ns=STEP_NS, samples=SAMPLES, low=LOW_HZ,
             high=HIGH_HZ):
    """Seeded noise samples (V) every step_ns with the spectrum between low and high.

    Filtered white noise: a seeded Gaussian sequence is shaped in the
    frequency domain to the one-sided density times scale, and nothing is
    kept outside low to high."""
    if not scale >= 0 or not step_ns > 0 or samples < 16:
        raise NoiseError("scale, step or length out of range")
    rate = 1e9 / step_ns
    if high > rate / 2:
        raise NoiseError("step of %g ns cannot carry %g Hz" % (step_ns, high))
    white = np.random.default_rng(seed).standard_normal(samples)
    bins = np.fft.rfftfreq(samples, 1.0 / rate)
    shaping = np.zeros(bins.size)
    keep = (bins >= low) & (bins <= high)
    shaping[keep] = scale * density_at(freq, density, bins[keep]) * math.sqrt(rate / 2)
    return np.fft.irfft(np.fft.rfft(white) * shaping, samples)


def band_rms(freq, density, low=LOW_HZ, high=HIGH_HZ, scale=1.0):
    """rms voltage of the spectrum between low and high (V)."""
    grid = np.logspace(math.log10(low), math.log10(high), 2000)
    power = (scale * density_at(freq, density, grid)) ** 2
    return float(math.sqrt(np.trapezoid(power, grid)))


def write_sequence(path, values, step_ns=STEP_NS):
    """File of the dac model: sample count and step in ns, then one value a line."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise NoiseError("noise sequence is empty or not finite")
    lines = ["%d %.6g" % (values.size, step_ns)]
    lines += ["%.6e" % v for v in values]
    path.write_text("\n".join(lines) + "\n")

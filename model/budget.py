# ------------------------------------------------------------------------------
# budget.py    bang-bang loop gain, bandwidth and jitter equations
# ------------------------------------------------------------------------------

import math

import numpy as np

BOLTZMANN = 1.380649e-23


class BudgetError(ValueError):
    pass


def _positive(**values):
    for name, value in values.items():
        if value is None or not np.isfinite(value) or value <= 0:
            raise BudgetError("%s must be a positive number, not %r" % (name, value))


# ---------------------------------------------------------------- detector

def bang_bang_gain(sigma_s):
    """Linearised gain of a sign detector dithered by Gaussian jitter.

    E[sign(x + n)] = erf(x / (sqrt(2) sigma)), whose slope at x = 0 is
    sqrt(2/pi) / sigma, in detector units per second of edge error."""
    _positive(sigma_s=sigma_s)
    return math.sqrt(2.0 / math.pi) / sigma_s


def tdc_detector(sigma_s, period, levels=8):
    """Linearised gain and quantisation variance of the eight-phase TDC.

    The decoded error is mid-rise in units of T/16 (odd values up to
    +-(levels - 1)), with thresholds every T/8. For a Gaussian edge error of
    sigma_s the best linear fit has the gain E[Q'] (detector units per
    second) and leaves the variance E[Q^2] - gain^2 sigma^2. Small sigma
    gives the sign detector, sqrt(2/pi)/sigma and 1 - 2/pi."""
    _positive(sigma_s=sigma_s, period=period)
    step = period / 8.0
    thresholds = step * np.arange(-(levels // 2 - 1), levels // 2)
    density = np.exp(-0.5 * (thresholds / sigma_s) ** 2) / (sigma_s * math.sqrt(2 * math.pi))
    gain = float(np.sum(2.0 * density))
    edges = np.concatenate([[-np.inf], thresholds, [np.inf]])
    cumulative = 0.5 * (1 + np.array([math.erf(x / (sigma_s * math.sqrt(2))) for x in edges]))
    outputs = np.arange(-(levels - 1), levels, 2, dtype=float)
    second = float(np.sum(outputs ** 2 * np.diff(cumulative)))
    return gain, max(second - (gain * sigma_s) ** 2, 0.0)


# ---------------------------------------------------------------- regulator

def second_order(freq_hz, bandwidth_hz, zeta):
    """Closed-loop response of the regulator, unity at DC, -3 dB at bandwidth_hz."""
    _positive(bandwidth_hz=bandwidth_hz, zeta=zeta)
    omega_n = 2 * math.pi * bandwidth_hz / shape_3db(zeta)
    s = 2j * math.pi * np.asarray(freq_hz, dtype=float)
    return omega_n ** 2 / (s ** 2 + 2 * zeta * omega_n * s + omega_n ** 2)


def shape_3db(zeta):
    """Ratio of the -3 dB bandwidth to the natural frequency of a second-order low pass."""
    z2 = zeta * zeta
    return math.sqrt(1 - 2 * z2 + math.sqrt(4 * z2 * z2 - 4 * z2 + 2))


# ---------------------------------------------------------------- loop

def open_loop(freq_hz, kbb, kp_codes, ki_codes, hz_per_code, f_ring, f_ref, latency,
              regulator=None):
    """Open-loop gain of the linearised fine loop at freq_hz.

    A decision per reference cycle feeds the PI filter (codes per detector
    unit), latency cycles pass before the code reaches the DAC, the regulator
    filters it, and the ring integrates the frequency step into an edge shift
    of hz_per_code * T / f_ring seconds a cycle."""
    _positive(kbb=kbb, hz_per_code=hz_per_code, f_ring=f_ring, f_ref=f_ref)
    if kp_codes < 0 or ki_codes < 0 or latency < 0:
        raise BudgetError("gains and latency must not be negative")
    period = 1.0 / f_ref
    z = np.exp(2j * math.pi * np.asarray(freq_hz, dtype=float) * period)
    filter_gain = kp_codes + ki_codes / (1 - 1 / z)
    ring = hz_per_code * period / f_ring / (z - 1)
    response = kbb * filter_gain * z ** (-float(latency)) * ring
    if regulator is not None:
        response = response * second_order(freq_hz, *regulator)
    return response


def closed_loop_bandwidth(kbb, kp_codes, ki_codes, hz_per_code, f_ring, f_ref, latency,
                          regulator=None):
    """-3 dB frequency of the closed loop, searched up to f_ref / 2.

    Raises when the loop is unstable or its response never falls 3 dB."""
    freq = np.logspace(3, math.log10(f_ref / 2), 4000)
    loop = open_loop(freq, kbb, kp_codes, ki_codes, hz_per_code, f_ring, f_ref, latency,
                     regulator)
    closed = np.abs(loop / (1 + loop))
    if not np.all(np.isfinite(closed)):
        raise BudgetError("closed loop is not finite")
    below = np.nonzero(closed < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise BudgetError("closed loop never falls 3 dB below f_ref/2")
    k = below[0]
    if k == 0:
        raise BudgetError("closed loop is below -3 dB at the lowest frequency")
    # log-linear interpolation between the grid points that bracket -3 dB
    level = 1 / math.sqrt(2)
    f0, f1 = math.log(freq[k - 1]), math.log(freq[k])
    c0, c1 = closed[k - 1], closed[k]
    return math.exp(f0 + (c0 - level) / (c0 - c1) * (f1 - f0))


def phase_margin(kbb, kp_codes, ki_codes, hz_per_code, f_ring, f_ref, latency, regulator=None):
    """Phase margin in degrees at the unity-gain crossing of the open loop."""
    freq = np.logspace(3, math.log10(f_ref / 2), 8000)
    loop = open_loop(freq, kbb, kp_codes, ki_codes, hz_per_code, f_ring, f_ref, latency,
                     regulator)
    crossing = np.nonzero(np.abs(loop) < 1)[0]
    if crossing.size == 0:
        raise BudgetError("open loop has no unity-gain crossing below f_ref/2")
    # Unwrap from the lowest frequency, where a type-1 or type-2 loop lies
    # between -360 and 0 degrees.
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase = phase - 360.0 * math.ceil(phase[0] / 360.0)
    return 180.0 + phase[crossing[0]]


def dr3_bandwidth(kp_codes, hz_per_code, sigma_s, f_ring):
    """First-order estimate K_bb * Kp * k / (2 pi f_ring), without latency or regulator."""
    return bang_bang_gain(sigma_s) * kp_codes * hz_per_code / (2 * math.pi * f_ring)


# ---------------------------------------------------------------- limit cycle

def limit_cycle(kp_codes, hz_per_code, f_ring, f_ref, latency):
    """Peak and rms edge error of the proportional bang-bang limit cycle.

    Each decision moves the edge by kp * k * T / f_ring. The sign seen by the
    detector lags by latency + 1 cycles, so the edge runs on for that many
    steps past zero and settles into a triangle of that peak."""
    _positive(kp_codes=kp_codes, hz_per_code=hz_per_code, f_ring=f_ring, f_ref=f_ref)
    step = kp_codes * hz_per_code / f_ref / f_ring
    peak = (latency + 1) * step
    return peak, peak / math.sqrt(3)


# ---------------------------------------------------------------- ring noise

def ring_thermal_constant(power_w, temp_c, supply_v, v_char, eta=0.9):
    """Diffusion constant c (s) of a ring's edge timing, var = c * tau.

    Thermal-noise limit of a CMOS ring, L(df) = (8 / 3 eta) (kT / P)
    (V / V_char) (f0 / df)^2, and c = L(df) df^2 / f0^2."""
    _positive(power_w=power_w, supply_v=supply_v, v_char=v_char, eta=eta)
    kt = BOLTZMANN * (temp_c + 273.15)
    return 8.0 / (3.0 * eta) * kt / power_w * supply_v / v_char


def period_jitter(c_s, f_ring):
    """Period jitter sigma of a free-running ring with diffusion constant c."""
    _positive(c_s=c_s, f_ring=f_ring)
    return math.sqrt(c_s / f_ring)


def tracked_jitter(c_s, bandwidth_hz):
    """Edge error left by a first-order loop of bandwidth_hz on a ring with constant c."""
    _positive(c_s=c_s, bandwidth_hz=bandwidth_hz)
    return math.sqrt(c_s / (4 * math.pi * bandwidth_hz))


def root_sum_square(*terms):
    values = np.asarray(terms, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise BudgetError("terms must be finite and not negative")
    return float(np.sqrt(np.sum(values ** 2)))

# ------------------------------------------------------------------------------
# fit.py    model parameters from the block benches at a corner
# ------------------------------------------------------------------------------

import concurrent.futures
import math
import time
from pathlib import Path

import numpy as np

from benches import phases, running, spice
from model import budget, registers

BANDS = 32
TABLE_CODES = (0, 128, 256, 384, 511)
SHAPE_BANDS = (0, 8, 16, 24, 31)
BANK_BITS = 5
FIT_BANDS = (0, 1, 2, 4, 8, 16, 31)
CHECK_BANDS = tuple(b for b in range(BANDS) if b not in FIT_BANDS)
SEARCH_CODE = registers.SEARCH_CODE
STEP_CODE = 304       # P_s plus bit 5, so one switch moves
STEP_BAND = 16
VREFLO = 1.0          # window ends assumed by the model's code-to-vreg map
VREFHI = 1.4

# tail deck timing, in the start-up sequencer's order (bias, charge and
# regulator together, charge released after 11 cycles)
CHARGE_START = 2e-9
CHARGE_END = CHARGE_START + registers.CHARGE_S
CURVE_STEP = 2e-9
CURVE_JOIN = 599e-9

# step deck timing from the running point
STEP_TIME = 32e-9
STOP_TIME = 95e-9

# The reference filters' pole near 10 kHz leaves a tail of several 10 us, so
# a deck without the ring runs from enable past the range cases' 11 us. The
# curve follows it at CURVE_STEP up to CURVE_JOIN and more sparsely after,
# and the tail constants come from its last 9 us. A resistor stands in for
# the ring from enable on, which moves the references by at most 0.3 codes
# after 150 ns against a deck with the ring started in order.
TAIL_STOP = 12e-6
TAIL_FROM = 3e-6
TAIL_FLOOR = 20e-6

# A fit without the tail (the loop bench's) runs the references from enable
# past the filter gear only and holds their last error, because its model
# runs end at 6 us, where the tail has moved the DAC by under 0.03 codes.
START_STOP = 2.2e-6
HELD_TAIL_NS = 1e9

# The narrow fit's bands are swept at the inner table codes only, which
# bracket every lock code met so far (267 to 293), and the ends are added
# where the target needs them.
NEAR_CODES = TABLE_CODES[1:-1]

# Fits are kept under build/ outside build/signoff, which every sign-off run
# empties, so a later bench at the same corner can take the fit of an
# earlier one. The key covers the circuits, the corner, the arguments and
# the sources of the fit and its sweep.
ROOT = Path(__file__).resolve().parent.parent


class FitError(ValueError):
    pass


# ---------------------------------------------------------------- ring table

def table_from_sweep(points, codes=TABLE_CODES, bands=BANDS):
    """Rows of f(band, code) in MHz from a {(band, code): f_mhz} sweep.

    Every band needs every code, with a finite frequency above zero."""
    table = np.zeros((bands, len(codes)))
    for b in range(bands):
        for i, code in enumerate(codes):
            if (b, code) not in points:
                raise FitError("sweep lacks band %d code %d" % (b, code))
            f = points[(b, code)]
            if f is None or not np.isfinite(f) or f <= 0:
                raise FitError("band %d code %d has no frequency (%r)" % (b, code, f))
            table[b, i] = f
    return np.asarray(codes, dtype=float), table


def write_table(path, codes, table):
    """Write the table in the ring model's format: count, codes, band rows."""
    lines = ["%d" % len(codes), " ".join("%g" % c for c in codes)]
    for b, row in enumerate(table):
        lines.append("%d %s" % (b, " ".join("%.6f" % f for f in row)))
    path.write_text("\n".join(lines) + "\n")


def frequency(codes, table, band, code):
    """Table frequency (MHz) at a fractional code, as the ring model interpolates."""
    codes = np.asarray(codes, dtype=float)
    row = np.asarray(table, dtype=float)[band]
    i = int(np.clip(np.searchsorted(codes, code) - 1, 0, codes.size - 2))
    slope = (row[i + 1] - row[i]) / (codes[i + 1] - codes[i])
    return float(row[i] + slope * (code - codes[i]))


def dac_gain(codes, table, band, code):
    """Slope of the table in MHz per DAC code at band and code."""
    codes = np.asarray(codes, dtype=float)
    row = np.asarray(table, dtype=float)[band]
    i = int(np.clip(np.searchsorted(codes, code) - 1, 0, codes.size - 2))
    return float((row[i + 1] - row[i]) / (codes[i + 1] - codes[i]))


def provisional_table(f_top=1300.0, step=0.0387, vt=0.45, alpha=0.742, codes=TABLE_CODES):
    """The model's built-in provisional ring shape, for development without a sweep."""
    codes = np.asarray(codes, dtype=float)
    v = VREFLO + codes / 512.0 * (VREFHI - VREFLO)
    shape = ((v - vt) / (VREFHI - vt)) ** alpha
    table = np.array([f_top * shape / (1.0 + step * b) for b in range(BANDS)])
    return codes, table


# ---------------------------------------------------------------- band bank

def bank_row(band):
    """Regressors of a band in the bank fit: a constant and its five bits."""
    return [1.0] + [float((band >> k) & 1) for k in range(BANK_BITS)]


def bank_fit(periods):
    """Constant and unit weights of 1/f = a + sum of b_k over the set bits.

    periods maps band to period. The bank is binary-weighted MIM behind
    switches, so at a fixed DAC code the period is close to linear in the
    switched capacitance. The bands must separate all five bits."""
    bands = sorted(periods)
    values = np.array([periods[b] for b in bands], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise FitError("bank fit needs positive periods")
    matrix = np.array([bank_row(b) for b in bands])
    if np.linalg.matrix_rank(matrix) < BANK_BITS + 1:
        raise FitError("bands %s cannot separate the bank bits" % bands)
    solution = np.linalg.lstsq(matrix, values, rcond=None)[0]
    return float(solution[0]), np.asarray(solution[1:])


def bank_frequencies(points, code, fit_bands=FIT_BANDS, bands=BANDS):
    """Frequency (MHz) of every band at code from the bank fit over fit_bands."""
    a, weights = bank_fit({b: 1.0 / _point(points, b, code) for b in fit_bands})
    periods = np.array([np.dot(bank_row(b), np.concatenate(([a], weights)))
                        for b in range(bands)])
    if np.any(periods <= 0):
        raise FitError("bank fit at code %d gives a period below zero" % code)
    return 1.0 / periods


def band_step(freqs, band):
    """Mean frequency step from band to its neighbours."""
    neighbours = [n for n in (band - 1, band + 1) if 0 <= n < len(freqs)]
    return float(np.mean([abs(freqs[band] - freqs[n]) for n in neighbours]))


def bank_check(points, code, check_bands=CHECK_BANDS, fit_bands=FIT_BANDS):
    """Held-out error of the bank fit at code.

    Returns (band, model minus simulated in MHz, the same in % of the
    simulated band step) for each check band, none of which may be a fit
    band."""
    shared = set(check_bands) & set(fit_bands)
    if shared:
        raise FitError("bands %s are both fitted and held out" % sorted(shared))
    model = bank_frequencies(points, code, fit_bands)
    rows = []
    for band in check_bands:
        simulated = _point(points, band, code)
        steps = [abs(simulated - _point(points, n, code)) for n in (band - 1, band + 1)
                 if (n, code) in points]
        step = float(np.mean(steps)) if steps else band_step(model, band)
        error = float(model[band] - simulated)
        rows.append((band, error, 100.0 * error / step))
    return rows


# ---------------------------------------------------------------- step responses

def second_order_step(t, omega_n, zeta):
    """Unit-step response of omega_n^2 / (s^2 + 2 zeta omega_n s + omega_n^2)."""
    t = np.maximum(np.asarray(t, dtype=float), 0.0)
    if zeta < 1 - 1e-9:
        omega_d = omega_n * math.sqrt(1 - zeta * zeta)
        return 1 - np.exp(-zeta * omega_n * t) * (
            np.cos(omega_d * t) + zeta / math.sqrt(1 - zeta * zeta) * np.sin(omega_d * t))
    if zeta <= 1 + 1e-9:
        return 1 - np.exp(-omega_n * t) * (1 + omega_n * t)
    root = math.sqrt(zeta * zeta - 1)
    p1 = omega_n * (zeta - root)
    p2 = omega_n * (zeta + root)
    return 1 - (p2 * np.exp(-p1 * t) - p1 * np.exp(-p2 * t)) / (p2 - p1)


def fit_second_order(t, y):
    """Bandwidth (Hz) and damping of the second-order step that best fits y(t).

    y is the normalised response, 0 before the step at t = 0 and 1 when
    settled. A coarse grid is refined once around its best point."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.size < 10 or t.shape != y.shape or not np.all(np.isfinite(y)):
        raise FitError("step response needs at least ten finite samples")
    if np.max(np.abs(y)) < 0.5:
        raise FitError("no step in the response")

    def best(bandwidths, zetas):
        error_best, pick = np.inf, None
        for zeta in zetas:
            shape = budget.shape_3db(zeta)
            for bandwidth in bandwidths:
                model = second_order_step(t, 2 * math.pi * bandwidth / shape, zeta)
                error = float(np.mean((model - y) ** 2))
                if error < error_best:
                    error_best, pick = error, (bandwidth, zeta)
        return pick, error_best

    (bandwidth, zeta), _ = best(np.logspace(6, 9, 121), np.linspace(0.2, 2.0, 37))
    (bandwidth, zeta), error = best(bandwidth * np.linspace(0.9, 1.1, 41),
                                    np.clip(zeta + np.linspace(-0.05, 0.05, 21), 0.15, 3.0))
    if math.sqrt(error) > 0.15:
        raise FitError("second-order fit leaves %.2f rms of the step" % math.sqrt(error))
    return bandwidth, zeta


def tail_constant(t, error, start, floor=TAIL_FLOOR):
    """Time constant of the exponential decay of error(t) after start (s).

    error is the distance from the settled level (V). The amplitude is
    solved for each trial constant and the best fit kept. A tail larger
    than floor that no exponential follows within 5 % of its first value is
    refused; below floor the best constant is taken as it is."""
    t = np.asarray(t, dtype=float)
    error = np.asarray(error, dtype=float)
    if t.shape != error.shape or not np.all(np.isfinite(error)):
        raise FitError("tail record is not finite")
    keep = t >= start
    if np.count_nonzero(keep) < 10:
        raise FitError("tail record has too few samples after %g s" % start)
    times, values = t[keep] - start, error[keep]
    scale = np.max(np.abs(values))
    if scale <= 0:
        raise FitError("tail record is flat")
    best = (np.inf, None)
    for tau in np.logspace(-8, -3, 1001):
        shape = np.exp(-times / tau)
        amplitude = float(np.dot(shape, values) / np.dot(shape, shape))
        residual = float(np.sqrt(np.mean((values - amplitude * shape) ** 2)))
        if residual < best[0]:
            best = (residual, tau)
    if scale > floor and best[0] > 0.05 * scale:
        raise FitError("tail is no exponential (%.1f %% rms off)" % (100 * best[0] / scale))
    return float(best[1])


def reference_curve(t, high, low, settled, start, stop, step=CURVE_STEP):
    """Errors of both references from start to stop, in units of the window.

    high and low are the records of vrefhi and vreflo, settled their
    operating points (high, low). Returns (times from start in seconds,
    error of vrefhi, error of vreflo)."""
    t = np.asarray(t, dtype=float)
    high = np.asarray(high, dtype=float)
    low = np.asarray(low, dtype=float)
    if t.shape != high.shape or t.shape != low.shape or t.size < 10 \
            or not np.all(np.isfinite(high)) or not np.all(np.isfinite(low)):
        raise FitError("reference record is empty or not finite")
    if t[0] > start or t[-1] < stop:
        raise FitError("reference record does not span %g to %g s" % (start, stop))
    window = settled[0] - settled[1]
    if not window > 0:
        raise FitError("settled window %.4f V is not positive" % window)
    times = np.arange(start, stop + step / 2, step)
    return (times - start, (np.interp(times, t, high) - settled[0]) / window,
            (np.interp(times, t, low) - settled[1]) / window)


def dac_error(curve, code, time):
    """Distance of the DAC output at code from its settled value (V), at time
    from bias enable.

    curve holds the fitted errors and tails; past its last point each
    reference closes on its operating point with its own tail constant."""
    times = np.asarray(curve["curve_ns"], dtype=float) * 1e-9
    errors = []
    for name, tau in (("curve_high", "tau_high_ns"), ("curve_low", "tau_low_ns")):
        points = np.asarray(curve[name], dtype=float)
        if time <= times[-1]:
            errors.append(float(np.interp(time, times, points)))
        else:
            errors.append(float(points[-1] * math.exp(-(time - times[-1]) / (curve[tau] * 1e-9))))
    return curve["window_v"] * (errors[1] + code / 512.0 * (errors[0] - errors[1]))


def write_curve(path, curve):
    lines = ["%d %.6g %.6g" % (len(curve["curve_ns"]), curve["tau_high_ns"], curve["tau_low_ns"])]
    lines += ["%.4f %.7f %.7f" % row
              for row in zip(curve["curve_ns"], curve["curve_high"], curve["curve_low"])]
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- step run

def step_deck(corner, folder, point):
    """Bias, DAC, regulator and ring at band 16 and the search code, started
    at their running point, then a code step."""
    from benches import tuning
    vdd = corner.vdd
    step = tuning.edge_safe(tuning.STEP_TRIM / (tuning.STEPS_PER_CYCLE * point.frequency))
    lines = [corner.preamble("regulator step at %s" % corner.name).rstrip(),
             ".option method=trap klu",
             ""]
    lines += phases.supplies(vdd, rails=["vddl"])
    lines += phases.controls(vdd, code=[(0, SEARCH_CODE), (STEP_TIME, STEP_CODE)], band=STEP_BAND,
                             start=0, edge=80e-12)
    lines += phases.blocks(rails={"ldo": "vddl"})
    lines += phases.loads()
    lines += [phases.rule("regulator and ring at their running point")]
    lines += running.start_lines(point.levels, point.ring)
    lines += ["",
              ".control",
              "tran %g %g 0 %g" % (step, STOP_TIME, step),
              "wrdata %s v(vdac) v(vreg) i(vddl)" % (folder / "step.txt"),
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def tail_deck(corner, folder, load_ohm, stop=TAIL_STOP, name="tail"):
    """Bias, DAC at the search code and regulator from enable, in the
    sequencer's order, until stop (by default long enough for the
    references' tail).

    A resistor draws the ring's average current. The tolerance is tight,
    because the tail is judged to a few microvolts."""
    vdd = corner.vdd
    lines = [corner.preamble("reference tail at %s" % corner.name).rstrip(),
             ".option method=trap reltol=1e-4 klu",
             ""]
    lines += phases.supplies(vdd)
    lines += phases.controls(vdd, code=SEARCH_CODE, start=None,
                             enable=[(0, 0), (CHARGE_START, 1)],
                             charge=[(0, 0), (CHARGE_START, 1), (CHARGE_END, 0)],
                             regulator=[(0, 0), (CHARGE_START, 1)],
                             edge=80e-12)
    lines += phases.blocks(upto="ldo")
    lines += ["* stand-in for the ring's average current",
              "rring vreg 0 %.6g" % load_ohm,
              ".control",
              "tran 1n %g 0 10n" % stop,
              "wrdata %s v(vrefhi) v(vreflo)" % (folder / ("%s.txt" % name)),
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def settled_deck(corner, folder):
    """Operating point of the references and DAC at the search code, enabled."""
    vdd = corner.vdd
    lines = [corner.preamble("settled references at %s" % corner.name).rstrip()]
    lines += phases.supplies(vdd)
    lines += phases.controls(vdd, code=SEARCH_CODE, regulator=None, start=None)
    lines += phases.blocks(upto="dac")
    lines += ["cgate vdac 0 20f",
              ".control",
              "op",
              "print v(vdac) v(vrefhi) v(vreflo)",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def noise_deck(corner, folder, load_ohm):
    """Output noise of the regulator with bias and DAC at the search code.

    The ring's average current is drawn by a resistor that stands in for it,
    because the ring has no quiet operating point to linearise."""
    vdd = corner.vdd
    lines = [corner.preamble("regulator output noise at %s" % corner.name).rstrip()]
    lines += phases.supplies(vdd, ac=True)
    lines += phases.controls(vdd, code=SEARCH_CODE, start=None)
    lines += phases.blocks(upto="ldo")
    lines += ["* stand-in for the ring's average current",
              "rring vreg 0 %.6g" % load_ohm,
              ".control",
              "noise v(vreg) vdd dec 20 1e5 1e9",
              "setplot noise1",
              "wrdata %s onoise_spectrum" % (folder / "noise.txt"),
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def band_density(freq, density, low, high):
    """Root of the mean power density between low and high (V/rtHz)."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    keep = (freq >= low) & (freq <= high)
    if np.count_nonzero(keep) < 3 or not np.all(np.isfinite(density[keep])):
        raise FitError("no noise density between %g and %g Hz" % (low, high))
    power = density[keep] ** 2
    return float(math.sqrt(np.trapezoid(power, freq[keep]) / (freq[keep][-1] - freq[keep][0])))


def regulator_noise(corner, vreg, power_w):
    """Density at vreg from .noise of bias, DAC and regulator: (freq Hz, V/rtHz)."""
    folder = corner.dir / "model_noise"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "noise.txt").unlink(missing_ok=True)
    spice.run(noise_deck(corner, folder, vreg * vreg / power_w), "noise", folder, timeout=600)
    freq, (density,) = spice.read_wrdata(folder / "noise.txt", 1)
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise FitError("regulator noise density is not finite")
    return np.asarray(freq, dtype=float), np.asarray(density, dtype=float)


def regulator_step(corner, noise=True, tail=True):
    """Run the step deck and fit the references and the regulator.

    Returns a dict of the fitted constants and the ring's operating point,
    with the regulator's noise spectrum unless noise is false. Without tail
    the references run only to START_STOP."""
    from benches import tuning
    folder = corner.dir / "model_step"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "step.txt").unlink(missing_ok=True)

    # The running point's operating point holds the references 1.8 uV off
    # this deck's at tt, which moves the fitted tail and with it every case,
    # so the references keep an operating point of their own.
    log = spice.run(settled_deck(corner, folder), "settled", folder, timeout=600)
    settled = (spice.printed(log, "v(vrefhi)"), spice.printed(log, "v(vreflo)"))
    settled_dac = spice.printed(log, "v(vdac)")
    point = running.start(corner, STEP_BAND, SEARCH_CODE, folder,
                          tuning.schedule(SEARCH_CODE, [STEP_BAND])[2], name="step",
                          steps=tuning.STEPS_PER_CYCLE)
    spice.run(step_deck(corner, folder, point), "step", folder, timeout=1800)
    t, (_, vreg, supply) = spice.read_wrdata(folder / "step.txt", 3)
    params = fit_step_record(t, vreg, supply, settled_dac)
    params["window_v"] = settled[0] - settled[1]
    params.update(reference_settling(corner, folder, settled, settled_dac,
                                     params["vreg_v"] ** 2 / (params["ring_power_mw"] * 1e-3),
                                     tail))
    if noise:
        freq, density = regulator_noise(corner, params["vreg_v"], params["ring_power_mw"] * 1e-3)
        params["noise_freq"], params["noise_density"] = freq, density
        params["vreg_noise_v"] = band_density(freq, density, 3e6, 20e6)
    place_curve(params, folder)
    return params


def reference_settling(corner, folder, settled, settled_dac, load_ohm, tail=True):
    """Both references from enable; returns the curve fields of the
    parameters.

    settled is (vrefhi, vreflo) at their operating point, settled_dac the
    DAC output there and load_ohm the resistor that stands in for the ring.
    Without tail the run stops at START_STOP."""
    name, stop = ("tail", TAIL_STOP) if tail else ("start", START_STOP)
    (folder / ("%s.txt" % name)).unlink(missing_ok=True)
    spice.run(tail_deck(corner, folder, load_ohm, stop, name), name, folder, timeout=600)
    tail_t, (tail_high, tail_low) = spice.read_wrdata(folder / ("%s.txt" % name), 2)
    if tail:
        return fit_reference_record(settled, settled_dac, tail_t, tail_high, tail_low)
    return start_record(settled, settled_dac, tail_t, tail_high, tail_low)


def tail_grid(join, stop=TAIL_STOP):
    """Curve times after join: dense over the filter gear, then sparse."""
    return np.concatenate([np.arange(join + 5e-9, join + 500e-9, 5e-9),
                           np.arange(join + 500e-9, 2e-6, 50e-9),
                           np.arange(2e-6, stop - 100e-9, 200e-9)])


def fit_reference_record(settled, settled_dac, tail_t, tail_high, tail_low):
    """Curve fields from the tail run's references.

    settled is (vrefhi, vreflo) at their operating point and settled_dac the
    DAC output there at the search code. The run starts at bias enable. The
    curve takes it every CURVE_STEP up to CURVE_JOIN and on tail_grid after,
    and each tail constant past the curve comes from the run after
    TAIL_FROM."""
    join = CURVE_JOIN
    times, error_high, error_low = reference_curve(tail_t, tail_high, tail_low, settled,
                                                   CHARGE_START, join)
    window = settled[0] - settled[1]
    grid = tail_grid(join)
    tail_t = np.asarray(tail_t, dtype=float)
    if tail_t[-1] < grid[-1]:
        raise FitError("tail record does not span the run")
    curve = {"curve_ns": np.concatenate([times, grid - CHARGE_START]) * 1e9,
             "window_v": window}
    for name, early, record, level in (("high", error_high, tail_high, settled[0]),
                                       ("low", error_low, tail_low, settled[1])):
        record = np.asarray(record, dtype=float)
        later = np.interp(grid, tail_t, (record - level) / window)
        curve["curve_" + name] = np.concatenate([early, later])
        curve["tau_%s_ns" % name] = 1e9 * tail_constant(tail_t, record - level, TAIL_FROM)
    curve["tau_tail_ns"] = max(curve["tau_high_ns"], curve["tau_low_ns"])
    curve["level_at_search"] = 1.0 + dac_error(curve, SEARCH_CODE, 300e-9) / settled_dac
    return curve


def start_record(settled, settled_dac, start_t, start_high, start_low, stop=START_STOP):
    """Curve fields from a run of the references that ends at stop.

    The curve is that of fit_reference_record up to stop, and past it each
    reference keeps its last error (tail constants of HELD_TAIL_NS)."""
    times, error_high, error_low = reference_curve(start_t, start_high, start_low, settled,
                                                   CHARGE_START, CURVE_JOIN)
    window = settled[0] - settled[1]
    grid = tail_grid(CURVE_JOIN, stop)
    start_t = np.asarray(start_t, dtype=float)
    if start_t[-1] < grid[-1]:
        raise FitError("reference record does not span the run")
    curve = {"curve_ns": np.concatenate([times, grid - CHARGE_START]) * 1e9,
             "window_v": window,
             "tau_high_ns": HELD_TAIL_NS,
             "tau_low_ns": HELD_TAIL_NS,
             "tau_tail_ns": HELD_TAIL_NS}
    for name, early, record, level in (("high", error_high, start_high, settled[0]),
                                       ("low", error_low, start_low, settled[1])):
        later = np.interp(grid, start_t, (np.asarray(record, dtype=float) - level) / window)
        curve["curve_" + name] = np.concatenate([early, later])
    curve["level_at_search"] = 1.0 + dac_error(curve, SEARCH_CODE, 300e-9) / settled_dac
    return curve


def place_curve(params, folder):
    """Write the fitted start-up curve into folder for the model to read."""
    folder.mkdir(parents=True, exist_ok=True)
    params["curve_path"] = folder / "ref_curve.txt"
    write_curve(params["curve_path"], params)


def _window_mean(t, v, start, stop):
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 3:
        raise FitError("no samples between %g and %g s" % (start, stop))
    return float(np.mean(v[keep]))


def _binned(t, v, start, stop, width):
    edges = np.arange(start, stop + width / 2, width)
    centres, means = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        keep = (t >= low) & (t < high)
        if np.count_nonzero(keep):
            centres.append((low + high) / 2)
            means.append(np.mean(v[keep]))
    return np.array(centres), np.array(means)


def fit_step_record(t, vreg, supply, settled):
    """Regulator step and ring operating point.

    settled is the DAC output at the search code with the references at
    their operating point."""
    t = np.asarray(t, dtype=float)
    if not 0.5 < settled < 2.0:
        raise FitError("settled DAC output %.3f V is out of range" % settled)
    if t[0] > STEP_TIME - 30e-9 or t[-1] < STOP_TIME - 1e-9:
        raise FitError("step record does not span the run")

    # Bin the ring's ripple away over 1 ns and fit the first 60 ns.
    before = _window_mean(t, vreg, STEP_TIME - 10e-9, STEP_TIME - 1e-9)
    after = _window_mean(t, vreg, STEP_TIME + 40e-9, STEP_TIME + 60e-9)
    if abs(after - before) < 5e-3:
        raise FitError("vreg moved %.1f mV on the code step" % (1e3 * (after - before)))
    centres, means = _binned(t, vreg, STEP_TIME, STEP_TIME + 60e-9, 1e-9)
    bandwidth, zeta = fit_second_order(centres - STEP_TIME, (means - before) / (after - before))

    current = -_window_mean(t, supply, STEP_TIME - 30e-9, STEP_TIME - 1e-9)
    return {
        "settled_v": settled,
        "reg_bw_mhz": bandwidth / 1e6,
        "reg_zeta": zeta,
        "vreg_v": before,
        "ring_power_mw": before * current * 1e3,
    }


# ---------------------------------------------------------------- whole fit

def sweep_points():
    """Every band at both DAC ends, and the inner codes on a few bands."""
    points = [(b, c) for b in range(BANDS) for c in (TABLE_CODES[0], TABLE_CODES[-1])]
    points += [(b, c) for b in SHAPE_BANDS for c in TABLE_CODES[1:-1]]
    return points


def table_from_ends(points, codes=TABLE_CODES, shape_bands=SHAPE_BANDS, bands=BANDS):
    """Full table from both ends of every band and the inner codes of a few.

    The shape between the ends, (f(c) - f(0)) / (f(511) - f(0)), is taken
    from the measured bands and interpolated over the band code."""
    first, last = codes[0], codes[-1]
    shapes = np.zeros((len(shape_bands), len(codes)))
    for row, b in enumerate(shape_bands):
        low, high = _point(points, b, first), _point(points, b, last)
        if abs(high - low) < 1e-6:
            raise FitError("band %d does not tune" % b)
        shapes[row] = [(_point(points, b, c) - low) / (high - low) for c in codes]
    table = np.zeros((bands, len(codes)))
    for b in range(bands):
        low, high = _point(points, b, first), _point(points, b, last)
        shape = [np.interp(b, shape_bands, shapes[:, i]) for i in range(len(codes))]
        table[b] = low + (high - low) * np.asarray(shape)
    return np.asarray(codes, dtype=float), table


def _point(points, band, code):
    f = points.get((band, code))
    if f is None or not np.isfinite(f) or f <= 0:
        raise FitError("sweep has no frequency at band %d code %d" % (band, code))
    return float(f)


def table_from_bands(points, bands, codes=TABLE_CODES):
    """Table from every code of a few bands; any other band copies the
    nearest measured one, so only runs that stay on those bands are valid."""
    bands = sorted(bands)
    measured = {b: [_point(points, b, c) for c in codes] for b in bands}
    table = np.array([measured[min(bands, key=lambda m: (abs(m - b), m))] for b in range(BANDS)])
    return np.asarray(codes, dtype=float), table


def nearest_band(codes, table, target, code=SEARCH_CODE):
    """Band of the table whose frequency at code lies nearest target (MHz)."""
    freqs = [frequency(codes, table, b, code) for b in range(len(table))]
    return int(np.argmin(np.abs(np.asarray(freqs) - target)))


def worst_check(rows):
    """The held-out row with the largest error, from (band, code, MHz, %) rows."""
    if not rows:
        raise FitError("no held-out band to check the bank fit")
    return max(rows, key=lambda row: abs(row[2]))


def end_checks(points, codes=(TABLE_CODES[0], TABLE_CODES[-1])):
    """Bank fit against every other swept band end: (band, code, MHz, %) rows."""
    return [(band, code, error, share) for code in codes
            for band, error, share in bank_check(points, code)]


def fit(corner, sweep=None, bands=None, near_mhz=None, noise=True, tail=True, jobs=2, log=None):
    """Model parameters at the corner.

    sweep(corner, points, name=..., detail=...) returns {(band, code): f_mhz};
    by default the tuning bench's sweep. By default every band is swept at
    both DAC ends and the shape bands at every table code (sweep_points),
    and the bank fit over FIT_BANDS is checked against the other band ends.

    With bands given, only those bands are swept at every table code, for
    runs that stay on them, such as a phase step from a preset band. With
    near_mhz given, the bank fit at the search code picks the bands around
    near_mhz, which are then swept at the inner table codes (near_bands),
    so the table is valid on those bands and near their lock code only.
    noise=False leaves out the regulator's .noise run, and tail=False the
    references' tail (reference_settling).

    At most jobs ngspice processes run at once, the regulator's and parts of
    the sweep. log, when given, is called with a line as each block run
    finishes and with the bank fit's results."""
    if sweep is None:
        from benches import tuning
        sweep = tuning.sweep
    say = log if log is not None else (lambda text: None)
    jobs = max(1, int(jobs))
    started = time.monotonic()
    measured, detail, checks = {}, {}, []
    folders = [0]

    def sweep_part(name, points, title):
        part_detail = {}
        found = sweep(corner, points, name=name, detail=part_detail)
        say("block: ring sweep %s done (%s), %d points, %.0f s"
            % (name, title, len(points), time.monotonic() - started))
        return found, part_detail

    def chain():
        result = regulator_step(corner, noise=noise, tail=tail)
        say("block: references, DAC and regulator done (step, operating point%s), %.0f s"
            % (", .noise" if noise else "", time.monotonic() - started))
        return result

    # The regulator chain is the longest run, so it starts first and the
    # sweep parts share out the other simulations.
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        regulator = pool.submit(chain)

        def measure(points, title):
            points = [p for p in dict.fromkeys(points) if p not in measured]
            if not points:
                return
            # whole chains of one DAC code each, since every chain pays for
            # its own start at the regulator's running point
            from benches import tuning
            futures = []
            for part in tuning.split(points, 3 * jobs):
                futures.append(pool.submit(sweep_part, "model_sweep%d" % folders[0], part, title))
                folders[0] += 1
            for future in futures:
                part, part_detail = future.result()
                measured.update(part)
                detail.update(part_detail)

        if near_mhz is not None:
            chosen, near_codes = near_bands(measure, measured, near_mhz, say)
            codes, table = table_from_bands(measured, chosen, near_codes)
        elif bands is not None:
            measure([(b, c) for b in bands for c in TABLE_CODES], "bands %s" % list(bands))
            codes, table = table_from_bands(measured, bands)
        else:
            measure(sweep_points(), "every band end and the shape bands")
            codes, table = table_from_ends(measured)
            checks = end_checks(measured)
            for code in (TABLE_CODES[0], TABLE_CODES[-1]):
                band, _, error, share = worst_check([row for row in checks if row[1] == code])
                say("bank: fit over bands %s at code %d misses the other %d bands by at worst "
                    "%+.3f MHz (%+.1f %% of the band step) at band %d"
                    % (",".join(str(b) for b in FIT_BANDS), code, len(CHECK_BANDS), error,
                       share, band))
        params = regulator.result()

    params["codes"] = codes
    params["table"] = table
    params["sweep"] = measured
    params["detail"] = detail
    params["bank_check"] = checks
    return params


def near_bands(measure, measured, target, say, codes=NEAR_CODES):
    """Bands around target at the search code, each swept at codes, starting
    from a bank fit at the search code; returns (bands, codes).

    The bank fit only guesses. The two bands whose fitted frequencies
    bracket the target are swept with one neighbour each, and the set grows
    until the nearest band on the swept table has both neighbours swept.
    Where that band's table reaches the target outside the swept codes,
    the DAC end on that side is swept too."""
    measure([(b, SEARCH_CODE) for b in FIT_BANDS], "fit bands at the search code")
    model = bank_frequencies(measured, SEARCH_CODE)
    guess = int(np.argmin(np.abs(model - target)))
    say("bank: band %d nearest %.0f MHz at code %d by the bank fit (%.1f MHz)"
        % (guess, target, SEARCH_CODE, model[guess]))

    # the period rises with the band, so the band below the target is the next one
    other = guess + 1 if model[guess] > target else guess - 1
    pair = sorted({guess, int(np.clip(other, 0, BANDS - 1))})
    chosen = {b for b in range(pair[0] - 1, pair[-1] + 2) if 0 <= b < BANDS}
    codes = sorted(codes)
    while True:
        measure([(b, c) for b in sorted(chosen) for c in codes],
                "bands %s" % ",".join(str(b) for b in sorted(chosen)))
        table_codes, table = table_from_bands(measured, chosen, codes)
        best = min(sorted(chosen),
                   key=lambda b: abs(frequency(table_codes, table, b, SEARCH_CODE) - target))
        row = table[best]
        ends = [end for end, outside in ((TABLE_CODES[0], target < row[0]),
                                         (TABLE_CODES[-1], target > row[-1]))
                if outside and end not in codes]
        grow = {n for n in (best - 1, best + 1) if 0 <= n < BANDS} - chosen
        if not grow and not ends:
            say("bank: band %d nearest %.0f MHz at code %d on the swept bands (%.1f MHz)"
                % (best, target, SEARCH_CODE, frequency(table_codes, table, best, SEARCH_CODE)))
            return sorted(chosen), tuple(codes)
        chosen |= grow
        codes = sorted(set(codes) | set(ends))

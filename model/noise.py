# ------------------------------------------------------------------------------
# noise.py    phase noise and jitter budget of the locked loop
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
import threading
from pathlib import Path

import numpy as np

from benches import measure, phases, spice
from model import budget, fit

F_OUT   = 800e6
F_REF   = 100e6
BAND    = (10e3, 50e6)
LATENCY = 4

# ring kicks
KICKS           = 16
KICK_CYCLES     = 4
KICK_CHARGE     = 6e-15
KICK_WIDTH      = 4e-12
SETTLE          = 8e-9
RECOVERY        = 1.5

# The kicked and clean runs share one time grid, so the step's error cancels
# edge by edge. At 100 steps a cycle the sensitivity's rms lies within 0.3 %
# of that at 200, for 40 % less CPU.
STEPS_PER_CYCLE = 100

# frozen cycle points for .noise, each giving one sample per ring node
BIAS_POINTS = 6
RING_FREQS  = (1e4, 1e5, 1e6, 1e7, 1e8)

GRID = np.logspace(3, math.log10(F_REF / 2), 1500)


class NoiseError(ValueError):
    pass


# ---------------------------------------------------------------- checks

def _finite(name, values, positive=False):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise NoiseError("%s is empty or not finite" % name)
    if positive and np.any(values <= 0):
        raise NoiseError("%s must be positive" % name)
    return values


def _need(params, *keys):
    missing = [k for k in keys if params.get(k) is None]
    if missing:
        raise NoiseError("fitted parameters lack %s" % ", ".join(missing))


# ---------------------------------------------------------------- lock point

def lock_point(params, target_mhz=F_OUT / 1e6):
    """Band nearest the target at the search code, and the code that hits it.

    Returns (band, code, f_mhz at that code). The code is clipped to the DAC
    range when the band cannot reach the target."""
    _need(params, "codes", "table")
    codes, table = params["codes"], params["table"]
    freqs = [fit.frequency(codes, table, b, fit.SEARCH_CODE) for b in range(fit.BANDS)]
    band = int(np.argmin(np.abs(np.asarray(freqs) - target_mhz)))
    grid = np.linspace(0, 511, 2045)
    f = np.array([fit.frequency(codes, table, band, c) for c in grid])
    code = float(grid[np.argmin(np.abs(f - target_mhz))])
    return band, code, fit.frequency(codes, table, band, code)


def operating_point(params, band, code):
    """Mean vreg (V) and regulator current (A) at band and code, from the
    tuning points of that band, interpolated over the code."""
    _need(params, "detail")
    rows = sorted((c, v) for (b, c), v in params["detail"].items() if b == band)
    if len(rows) < 2:
        raise NoiseError("no tuning operating points at band %d" % band)
    codes = np.array([c for c, _ in rows], dtype=float)
    vreg = np.interp(code, codes, [v[0] for _, v in rows])
    current = np.interp(code, codes, [v[1] for _, v in rows]) * 1e-3
    _finite("operating point", [vreg, current], positive=True)
    return float(vreg), float(current)


# ---------------------------------------------------------------- ring decks

def _ring_and_loads(vdd, band, start):
    """Band and start drivers, the ring on the net vreg, its buffers and
    their clock loads, as in the tuning deck."""
    lines = phases.controls(vdd, band=band, enable=None, charge=None, regulator=None,
                            start=start)
    lines += [phases.rule("ring and buffers"),
              "xring vreg 0 start band0 band1 band2 band3 band4"
              " ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring"]
    lines += ["xbuf%d ph%d clk%d vdd 0 clkbuf" % (k, k, k) for k in range(8)]
    return lines + [""] + phases.loads()


def kick_times(period, kicks=KICKS, spacing=KICK_CYCLES, settle=SETTLE):
    """Start times of the kicks, stepping 1/kicks of a cycle past whole cycles."""
    first = settle + 3 * period
    return first + period * np.arange(kicks) * (spacing + 1.0 / kicks)


def isf_deck(corner, folder, vreg, band, period, kicked=True):
    """Ring at a fixed vreg with its buffers, kicked on ph0 KICKS times, or
    the same deck with the kicks at zero."""
    vdd = corner.vdd
    starts = kick_times(period)
    stop = starts[-1] + KICK_CYCLES * period
    step = period / STEPS_PER_CYCLE
    peak = 2 * KICK_CHARGE / KICK_WIDTH if kicked else 0.0
    points = ["+ 0 0"]
    for t in starts:
        points.append("+ %.9e 0 %.9e %.6e %.9e 0" % (t, t + KICK_WIDTH / 2, peak, t + KICK_WIDTH))
    name = "isf" if kicked else "clean"
    lines = [corner.preamble("ring impulse sensitivity at band %d, vreg %.4f V%s"
                             % (band, vreg, "" if kicked else ", no kicks")).rstrip(),
             ".option method=trap klu",
             ""]
    lines += phases.supplies(vdd)
    lines += ["vreg vreg 0 %.6f" % vreg, ""]
    lines += _ring_and_loads(vdd, band, [(0, 1), (1e-9, 0)])
    lines += [phases.rule("kicks"),
              "* triangles of %.3g C into ph0" % KICK_CHARGE,
              "ikick 0 ph0 pwl("] + points + ["+ )",
              "",
              ".control",
              "tran %.4e %.4e 0 %.4e" % (step, stop, step),
              "wrdata %s %s" % (folder / ("%s.txt" % name), " ".join("v(ph%d)" % k for k in range(8))),
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def frozen_deck(corner, folder, vreg, band, points):
    """Ring held at cycle points by sources on its nodes, with .noise of the
    summed node currents. points is a list of eight node voltages each."""
    vdd = corner.vdd
    lines = [corner.preamble("ring device noise at %d frozen cycle points" % len(points)).rstrip(),
             ""]
    lines += phases.supplies(vdd)
    lines += ["vreg vreg 0 %.6f" % vreg,
              "* input of the analysis only; the output is the summed node current",
              "vin in 0 0 ac 1",
              "rin in 0 1k",
              ""]
    lines += _ring_and_loads(vdd, band, 0)
    lines += [phases.rule("node sources"),
              "* each node current is sensed as a voltage of one volt an ampere"]
    for k in range(8):
        lines.append("vf%d ph%d 0 %.6f" % (k, k, points[0][k]))
    lines.append("h0 s0 0 vf0 1")
    for k in range(1, 8):
        lines.append("h%d s%d s%d vf%d 1" % (k, k, k - 1, k))
    # Each noise run adds a spectrum plot and an integrated one, so the j-th
    # spectrum is noise(2j+1).
    lines += ["", ".control", "set filetype=ascii"]
    span = "dec 1 %g %g" % (RING_FREQS[0], RING_FREQS[-1])
    for j, volts in enumerate(points):
        for k in range(8):
            lines.append("alter vf%d dc=%.6f" % (k, volts[k]))
        lines += ["noise v(s7) vin %s 1" % span,
                  "setplot noise%d" % (2 * j + 1),
                  "write %s" % (folder / ("frozen%d.raw" % j))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- readers

def read_ascii_raw(path):
    """Vectors of one plot in an ngspice ASCII raw file, by name."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError("missing raw file %s" % path)
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(x for x in lines if x.startswith("No. Variables:")).split(":")[1])
        points = int(next(x for x in lines if x.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        body = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError("%s is not an ASCII raw file" % path) from None
    names = [lines[start + i].split()[1] for i in range(count)]
    numbers = []
    for line in lines[body:]:
        words = line.split()
        if words:
            numbers.append(words[-1])
    if len(numbers) != count * points:
        raise NoiseError("%s holds %d values, expected %d" % (path, len(numbers), count * points))
    try:
        data = np.array([float(n.split(",")[0]) for n in numbers]).reshape(points, count)
    except ValueError:
        raise NoiseError("%s holds a value that is not a number" % path) from None
    return {name: data[:, i] for i, name in enumerate(names)}


DEVICE = re.compile(r"^onoise\.m\.(xring\.x(?:p|n|kp|kn|st|sd|s)\d+|xbuf\d\.x\w+)\.msky130_\w+"
                    r"(?:\.(\w+))?$")


def device_role(path):
    """(role, node) of a device in the frozen deck, from its instance path.

    Instances of one role sit in the same place on every ring node, so they
    share one cycle of noise shifted by the node's delay."""
    if path.startswith("xring."):
        name = path[len("xring.x"):]
        match = re.match(r"^(kp|kn|p|n|st|sd|s)(\d)(\d?)$", name)
        if not match:
            raise NoiseError("unknown ring device %s" % path)
        role, node, bit = match.groups()
        if role in ("st", "sd"):
            role = "start"
        elif role == "s":
            role = "switch%s" % bit
        return role, int(node)
    match = re.match(r"^xbuf(\d)\.x(\w+)$", path)
    if not match:
        raise NoiseError("unknown device %s" % path)
    return "buffer_" + match.group(2), int(match.group(1))


def device_noise(vectors):
    """Per-device white and flicker current densities (A^2/Hz) by frequency.

    Returns (freq, {path: (white, flicker)}); white is the device total less
    its 1/f part, each an array over freq."""
    if "frequency" not in vectors:
        raise NoiseError("noise plot has no frequency vector")
    freq = _finite("noise frequency", vectors["frequency"], positive=True)
    parts = {}
    for name, values in vectors.items():
        match = DEVICE.match(name)
        if not match:
            continue
        path, part = match.groups()
        entry = parts.setdefault(path, {"total": None, "flicker": None})
        if part is None:
            entry["total"] = np.asarray(values, dtype=float) ** 2
        elif part == "1overf":
            entry["flicker"] = np.asarray(values, dtype=float) ** 2
    if not parts:
        raise NoiseError("noise plot holds no device contributions")
    result = {}
    for path, entry in parts.items():
        if entry["total"] is None or entry["flicker"] is None:
            raise NoiseError("device %s lacks its total or 1/f noise" % path)
        white = np.maximum(entry["total"] - entry["flicker"], 0.0)
        result[path] = (white, entry["flicker"])
    return freq, result


# ---------------------------------------------------------------- impulse sensitivity

def edge_shifts(kicked, clean, kicks, recovery=RECOVERY, start=0.0):
    """Kick phases and edge shifts from a kicked run against a clean one.

    kicked and clean are (rising, falling) crossing times of the kicked node
    in two runs that differ only by the kicks, so any drift of the ring
    cancels edge by edge. Edges inside `recovery` cycles after a kick and
    before start are skipped, and the edges between two kicks give the
    shift left by the first. Returns (period, phase of each kick in [0, 1)
    from the rising edge, shift of the edges by each kick in seconds,
    positive for later)."""
    kicks = _finite("kick times", kicks)
    if np.any(np.diff(kicks) <= 0):
        raise NoiseError("kick times must rise")
    differences, times = [], []
    for k in range(2):
        ours = _finite("kicked edges", kicked[k])
        theirs = _finite("clean edges", clean[k])
        count = min(ours.size, theirs.size)
        if count < 4 or abs(ours.size - theirs.size) > 2:
            raise NoiseError("kicked and clean runs have %d and %d edges" % (ours.size, theirs.size))
        differences.append(ours[:count] - theirs[:count])
        times.append(theirs[:count])
    rise = times[0]
    period = float(np.median(np.diff(rise[rise >= start])))
    if not period > 0:
        raise NoiseError("clean run has no period after %g s" % start)
    difference = np.concatenate(differences)
    time = np.concatenate(times)
    if np.max(np.abs(difference)) > period / 4:
        raise NoiseError("a kick moved the edges by more than a quarter period")

    bounds = np.concatenate([[start], kicks, [np.inf]])
    offsets = []
    for low, high in zip(bounds[:-1], bounds[1:]):
        first = low if low == start else low + recovery * period
        inside = (time >= first) & (time < high)
        if np.count_nonzero(inside) < 2:
            raise NoiseError("a window between kicks holds fewer than two edges")
        offsets.append(float(np.mean(difference[inside])))
    offsets = np.array(offsets)

    phases = []
    for kick, offset in zip(kicks, offsets[:-1]):
        before = rise[rise + offset <= kick]
        if before.size == 0:
            raise NoiseError("kick at %g s comes before the first rising edge" % kick)
        phases.append(((kick - before[-1] - offset) / period) % 1.0)
    return period, np.array(phases), np.diff(offsets)


def periodic_interp(x, xp, fp):
    """Linear interpolation of samples fp at phases xp, periodic in 1."""
    xp = np.mod(np.asarray(xp, dtype=float), 1.0)
    order = np.argsort(xp)
    xp, fp = xp[order], np.asarray(fp, dtype=float)[order]
    return np.interp(np.mod(x, 1.0), np.concatenate([xp - 1, xp, xp + 1]),
                     np.concatenate([fp, fp, fp]))


def ring_spectrum(isf_phase, isf_value, samples, freq):
    """Timing noise coefficients of the ring from its sensitivity and sources.

    isf_phase, isf_value: edge shift per charge (s/C) of a node against its
    phase. samples: {role: [(phase, node, white, flicker), ...]} where white
    and flicker are current densities (A^2/Hz, arrays over freq), with the
    phase of the node's own cycle, one entry per instance and cycle point.
    The instances of a role on different nodes sample one shared cycle, and
    each is an independent source.
    Returns (white, flicker, shares): single-sided timing density
    S_t(f) = (white + flicker(f)) / (2 pi f)^2, white in s^2 Hz taken at the
    highest frequency, flicker an array over freq, and shares
    {role: (white, flicker)}."""
    isf_phase = _finite("ISF phases", isf_phase)
    isf_value = _finite("ISF values", isf_value)
    if isf_phase.size != isf_value.size or isf_phase.size < 8:
        raise NoiseError("ISF needs at least eight matching samples")
    if not samples:
        raise NoiseError("no device noise samples")
    white_total, flicker_total, shares = 0.0, np.zeros(len(freq)), {}
    for role, entries in samples.items():
        phases = np.array([e[0] for e in entries], dtype=float)
        instances = len({e[1] for e in entries})
        whites = np.array([e[2] for e in entries], dtype=float)
        flickers = np.array([e[3] for e in entries], dtype=float)
        if whites.ndim != 2 or whites.shape[1] != len(freq) or flickers.shape != whites.shape:
            raise NoiseError("role %s has densities of the wrong length" % role)
        g = periodic_interp(phases, isf_phase, isf_value)

        # white: cycle mean of g^2 S for each instance
        white = instances * float(np.mean(g ** 2 * whites[:, -1]))

        # flicker: cycle mean of g alpha, squared, for each instance
        alpha = np.sqrt(np.maximum(flickers, 0.0))
        flicker = instances * np.mean(g[:, None] * alpha, axis=0) ** 2

        shares[role] = (white, flicker)
        white_total += white
        flicker_total = flicker_total + flicker
    return white_total, flicker_total, shares


def diffusion_jitter(white, f_ring=F_OUT):
    """Free-running period jitter (s) for white timing noise of S_t = white/(2 pi f)^2."""
    _finite("white coefficient", [white], positive=True)
    # S_t single-sided = c / (2 pi^2 f^2) for var(tau) = c tau, so c = 2 pi^2 white / (4 pi^2)
    c = white / 2.0
    return math.sqrt(c / f_ring)


# ---------------------------------------------------------------- spectra at the ring

def timing_from_white_fm(freq, kv_hz_per_v, sv, f_ring=F_OUT):
    """Single-sided timing density (s^2/Hz) of a ring of gain kv driven by
    supply noise of density sv (V^2/Hz): S_phi = kv^2 S_v / f^2."""
    freq = _finite("frequency", freq, positive=True)
    return kv_hz_per_v ** 2 * np.asarray(sv, dtype=float) / freq ** 2 / (2 * math.pi * f_ring) ** 2


def dither_density(freq, hz_per_code, f_ref=F_REF, f_ring=F_OUT):
    """Timing density of a first-order modulator's code error at the ring.

    The error e_n - e_(n-1), uniform e of variance 1/12, is held for a
    reference cycle and integrated by the ring."""
    freq = _finite("frequency", freq, positive=True)
    period = 1.0 / f_ref
    x = math.pi * freq * period
    shaped = 4 * np.sin(x) ** 2 * (np.sin(x) / x) ** 2
    two_sided = hz_per_code ** 2 / 12.0 * period * shaped / f_ring ** 2 / (2 * math.pi * freq) ** 2
    return 2 * two_sided


def quantisation_density(freq, variance, f_ref=F_REF):
    """Single-sided density of the detector's quantisation error, in detector
    units squared per Hz: its variance spread white up to f_ref/2."""
    freq = np.asarray(freq, dtype=float)
    return np.full(freq.shape, 2 * variance / f_ref)


def integrate(freq, density, low, high):
    """Integral of a density over [low, high] on a log grid (trapezoid in f)."""
    freq = _finite("frequency", freq, positive=True)
    density = _finite("density", density)
    if np.any(np.diff(freq) <= 0):
        raise NoiseError("frequency must rise")
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9) or low >= high:
        raise NoiseError("band %g to %g Hz lies outside the grid" % (low, high))
    inner = (freq > low) & (freq < high)
    f = np.concatenate([[low], freq[inner], [high]])
    d = np.concatenate([[np.interp(low, freq, density)], density[inner],
                        [np.interp(high, freq, density)]])
    return float(np.trapezoid(d, f))


def log_interp(freq, fp, dp):
    """Density at freq from samples (fp, dp), interpolated log-log and carried
    past either end along the end segment's slope."""
    fp = _finite("sample frequencies", fp, positive=True)
    dp = _finite("sample densities", dp)
    dp = np.maximum(dp, 1e-300)
    lf, ld = np.log(fp), np.log(dp)
    x = np.log(np.asarray(freq, dtype=float))
    out = np.interp(x, lf, ld)
    low, high = x < lf[0], x > lf[-1]
    if lf.size >= 2:
        out[low] = ld[0] + (x[low] - lf[0]) * (ld[1] - ld[0]) / (lf[1] - lf[0])
        out[high] = ld[-1] + (x[high] - lf[-1]) * (ld[-1] - ld[-2]) / (lf[-1] - lf[-2])
    return np.exp(out)


# ---------------------------------------------------------------- loop

def loop_shapes(freq, kbb, kp, ki, hz_per_code, regulator, latency=LATENCY,
                f_ref=F_REF, f_ring=F_OUT):
    """(|1/(1+G)|^2, |G/(1+G)|^2, |H_reg|^2) of the linearised loop at freq."""
    loop = budget.open_loop(freq, kbb, kp, ki, hz_per_code, f_ring, f_ref, latency, regulator)
    error = np.abs(1 / (1 + loop)) ** 2
    through = np.abs(loop / (1 + loop)) ** 2
    reg = np.abs(budget.second_order(freq, *regulator)) ** 2 if regulator else np.ones(len(freq))
    return error, through, reg


def budget_terms(freq, ring_density, chain_density, hz_per_code, kp, ki, regulator,
                 latency=LATENCY, sigma_s=None, band=BAND, f_ref=F_REF, f_ring=F_OUT):
    """Each source's output timing density and rms over band, through the loop.

    ring_density and chain_density are free-running timing densities at the
    ring (s^2/Hz over freq). With sigma_s None the detector's dither is found
    from the loop's own edge error, which sets the detector's linearised
    gain (a bang-bang gain while the error stays inside one TDC step).
    Returns a dict with the densities, the rms of each source (s), sigma_s,
    kbb, the bandwidth and the phase margin."""
    freq = _finite("frequency", freq, positive=True)
    dither = dither_density(freq, hz_per_code, f_ref, f_ring)
    peak, limit_rms = budget.limit_cycle(kp, hz_per_code, f_ring, f_ref, latency) \
        if kp > 0 else (0.0, 0.0)
    free = np.asarray(ring_density) + np.asarray(chain_density)

    def edge_error(sigma):
        kbb, variance = budget.tdc_detector(sigma, 1.0 / f_ring)
        error, through, reg = loop_shapes(freq, kbb, kp, ki, hz_per_code, regulator, latency,
                                          f_ref, f_ring)
        quant = quantisation_density(freq, variance, f_ref)
        total = (free + dither * reg) * error + quant / kbb ** 2 * through
        return math.sqrt(integrate(freq, total, freq[0], f_ref / 2) + limit_rms ** 2)

    if sigma_s is None:
        sigma = math.sqrt(integrate(freq, free, max(freq[0], 1e5), f_ref / 2)) or 1e-12
        for _ in range(60):
            new = edge_error(sigma)
            if abs(new - sigma) < 1e-4 * sigma:
                sigma = new
                break
            sigma = math.sqrt(sigma * new)
        else:
            raise NoiseError("detector dither did not converge (%.3g s)" % sigma)
    else:
        sigma = sigma_s
    kbb, variance = budget.tdc_detector(sigma, 1.0 / f_ring)
    quant = quantisation_density(freq, variance, f_ref)
    margin = budget.phase_margin(kbb, kp, ki, hz_per_code, f_ring, f_ref, latency, regulator)
    if margin <= 0:
        raise NoiseError("linearised loop is unstable (phase margin %.0f deg)" % margin)
    bandwidth = budget.closed_loop_bandwidth(kbb, kp, ki, hz_per_code, f_ring, f_ref, latency,
                                             regulator)
    error, through, reg = loop_shapes(freq, kbb, kp, ki, hz_per_code, regulator, latency,
                                      f_ref, f_ring)
    densities = {
        "ring": np.asarray(ring_density) * error,
        "chain": np.asarray(chain_density) * error,
        "dither": dither * reg * error,
        "quantisation": quant / kbb ** 2 * through,
    }
    rms = {name: math.sqrt(integrate(freq, d, *band)) for name, d in densities.items()}
    rms["limit_cycle"] = limit_rms
    return {"densities": densities, "rms": rms, "sigma_s": sigma, "kbb": kbb,
            "bandwidth_hz": bandwidth, "margin_deg": margin, "limit_peak_s": peak,
            "free": {"ring": np.asarray(ring_density), "chain": np.asarray(chain_density),
                     "dither": dither}}


def spur_dbc(peak_s, f_ring=F_OUT):
    """Fundamental of a triangular edge wander of peak peak_s, in dBc."""
    if not peak_s > 0:
        raise NoiseError("limit-cycle peak must be positive")
    beta = 2 * math.pi * f_ring * 8 * peak_s / math.pi ** 2
    return 20 * math.log10(beta / 2)


# ---------------------------------------------------------------- simulation

def node_delays(rise, period, window):
    """Delay of each node's rising edge after ph0's, in [0, period)."""
    start, stop = window
    reference = [t for t in rise[0] if start <= t <= stop]
    if len(reference) < 2:
        raise NoiseError("fewer than two clean cycles before the first kick")
    delays = []
    for edges in rise:
        inside = np.array([t for t in edges if start <= t <= stop + period])
        if inside.size == 0:
            raise NoiseError("a ring node does not switch")
        delays.append(float(np.mod(inside[0] - reference[0], period)))
    return np.array(delays), reference[0]


def ring_runs(corner, workdir, vreg, band, period_guess):
    """The kicked and the clean transient, as two tasks."""
    def task(kicked):
        name = "isf" if kicked else "clean"
        deck = isf_deck(corner, workdir, vreg, band, period_guess, kicked)
        spice.run(deck, name, workdir, timeout=1200)
        return spice.read_wrdata(workdir / ("%s.txt" % name), 8)
    return [lambda: task(True), lambda: task(False)]


def ring_part(corner, workdir, vreg, band, period_guess, kicked_run, clean_run):
    """Sensitivity from the two transients, then .noise at frozen cycle points."""
    t, nodes = clean_run
    level = vreg / 2
    clean = [measure.crossings(t, nodes[0], level, edge) for edge in ("rise", "fall")]
    t_kicked, kicked_nodes = kicked_run
    kicked = [measure.crossings(t_kicked, kicked_nodes[0], level, edge) for edge in ("rise", "fall")]
    kicks = kick_times(period_guess) + KICK_WIDTH / 2
    period, phases, shifts = edge_shifts(kicked, clean, kicks, start=SETTLE)
    isf = shifts / KICK_CHARGE

    rise = [measure.crossings(t, v, level, "rise") for v in nodes]
    delays, origin = node_delays(rise, period, (SETTLE, kicks[0] - 0.2 * period))
    times = origin + np.arange(BIAS_POINTS) * period / (8 * BIAS_POINTS)
    points = [[float(np.interp(tb, t, v)) for v in nodes] for tb in times]
    spice.run(frozen_deck(corner, workdir, vreg, band, points), "frozen", workdir, timeout=600)

    samples, freq = {}, None
    for j, tb in enumerate(times):
        vectors = read_ascii_raw(workdir / ("frozen%d.raw" % j))
        freq_j, devices = device_noise(vectors)
        if freq is None:
            freq = freq_j
        elif not np.allclose(freq, freq_j):
            raise NoiseError("frozen points have different frequency grids")
        for path, (white, flicker) in devices.items():
            role, node = device_role(path)
            phase = float(np.mod((tb - origin - delays[node]) / period, 1.0))
            samples.setdefault(role, []).append((phase, node, white, flicker))
    white, flicker, shares = ring_spectrum(phases, isf, samples, freq)
    return {"period": period, "isf_phase": phases, "isf": isf, "delays": delays,
            "freq": freq, "white": white, "flicker": flicker, "shares": shares}


def chain_part(corner, workdir, code, current):
    """Density at vreg (Hz, V^2/Hz) from the regulator bench's chain deck."""
    from benches import regulator
    path = workdir / "chain.txt"
    deck = regulator.noise_deck(corner, int(round(code)), current, path)
    spice.run(deck, "chain", workdir, timeout=600)
    freq, (density,) = spice.read_wrdata(path, 1)
    return _finite("chain frequency", freq, positive=True), _finite("chain density", density) ** 2


def _parallel(tasks, jobs):
    """Run callables, at most jobs at once; re-raise the first failure."""
    results, failures = [None] * len(tasks), []
    lock = threading.Lock()
    queue = list(enumerate(tasks))

    def worker():
        while True:
            with lock:
                if not queue or failures:
                    return
                index, task = queue.pop(0)
            try:
                results[index] = task()
            except Exception as error:
                with lock:
                    failures.append(error)

    threads = [threading.Thread(target=worker) for _ in range(max(1, jobs))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise failures[0]
    return results


# ---------------------------------------------------------------- estimate

def estimate(corner, params, workdir, jobs=2, log=print, gains=None, latency=LATENCY,
             sigma_s=None):
    """Integrated jitter at 800 MHz, 10 kHz to 50 MHz, and the reference spur.

    params: the fitted model parameters (ring table and codes, tuning
    operating points in 'detail', window_v, reg_bw_mhz, reg_zeta).
    gains: (kp, ki) of the tracking gear in codes per decision; by default
    the model bench's rule for the fitted DAC gain. sigma_s: the detector's
    dither; by default found from the budget itself.
    Returns a dict of figures (ps, dBc) and the spectra for plotting."""
    _need(params, "codes", "table", "detail", "window_v", "reg_bw_mhz", "reg_zeta")
    started = spice.cpu_seconds()
    workdir = Path(workdir)
    ring_dir, chain_dir = workdir / "ring", workdir / "chain"
    for folder in (ring_dir, chain_dir):
        folder.mkdir(parents=True, exist_ok=True)
    stale = [ring_dir / "isf.txt", ring_dir / "clean.txt", chain_dir / "chain.txt",
             workdir / "spectra.txt"]
    stale += [ring_dir / ("frozen%d.raw" % j) for j in range(BIAS_POINTS)]
    for path in stale:
        path.unlink(missing_ok=True)

    band, code, f_mhz = lock_point(params)
    vreg, current = operating_point(params, band, code)
    hz_per_code = fit.dac_gain(params["codes"], params["table"], band, code) * 1e6
    if not hz_per_code > 0:
        raise NoiseError("DAC gain at band %d code %.0f is not positive" % (band, code))
    kv = hz_per_code / (params["window_v"] / 512.0)
    if gains is None:
        from model import run
        # the model bench sets its registers from the gain at the search code
        registers = run.settings(fit.dac_gain(params["codes"], params["table"], band,
                                              fit.SEARCH_CODE))
        gains = (registers["kp_track"] / 256.0, registers["ki_track"] / 4096.0)
    kp, ki = gains
    regulator = (params["reg_bw_mhz"] * 1e6, params["reg_zeta"])
    log("noise: lock point band %d, code %.1f (%.1f MHz), vreg %.4f V, ring current %.2f mA, "
        "%.3f MHz a code, %.0f MHz/V" % (band, code, f_mhz, vreg, current * 1e3,
                                         hz_per_code / 1e6, kv / 1e6))

    period_guess = 1e-6 / f_mhz
    kicked_run, clean_run, (chain_freq, chain_sv) = _parallel(
        ring_runs(corner, ring_dir, vreg, band, period_guess)
        + [lambda: chain_part(corner, chain_dir, code, current)], jobs)
    ring = ring_part(corner, ring_dir, vreg, band, period_guess, kicked_run, clean_run)

    # free-running timing densities at the ring
    freq = GRID
    flicker = log_interp(freq, ring["freq"], ring["flicker"])
    ring_density = (ring["white"] + flicker) / (2 * math.pi * freq) ** 2
    sv = log_interp(freq, chain_freq, chain_sv)
    chain_density = timing_from_white_fm(freq, kv, sv)

    terms = budget_terms(freq, ring_density, chain_density, hz_per_code, kp, ki, regulator,
                         latency, sigma_s)
    rms = terms["rms"]
    total = budget.root_sum_square(*rms.values())
    spur = spur_dbc(terms["limit_peak_s"])
    f_ring = 1.0 / ring["period"]
    corner_hz = flicker_corner(ring["freq"], ring["flicker"], ring["white"])
    cpu = spice.cpu_seconds() - started

    log("noise: ring at %.1f MHz with vreg held, ISF from %d kicks of %.1f fC, edge shift "
        "%.3f to %.3f ps/fC (%.3f ps/fC rms), period jitter %.3f ps (white, estimate)"
        % (f_ring / 1e6, len(ring["isf"]), KICK_CHARGE * 1e15, ring["isf"].min() * 1e-3,
           ring["isf"].max() * 1e-3, math.sqrt(np.mean(ring["isf"] ** 2)) * 1e-3,
           diffusion_jitter(ring["white"]) * 1e12))
    log("noise: ring flicker corner %.3g MHz; free-running L(1 MHz) %.1f dBc/Hz (estimate)"
        % (corner_hz / 1e6, phase_noise_dbc(1e6, np.interp(1e6, freq, ring_density))))
    at = int(np.argmin(np.abs(ring["freq"] - 1e6)))
    parts = {role: white + flicker[at] for role, (white, flicker) in ring["shares"].items()}
    whole = sum(parts.values())
    log("noise: ring sources at 1 MHz: %s" % ", ".join(
        "%s %.0f %%" % (role, 100 * part / whole)
        for role, part in sorted(parts.items(), key=lambda item: -item[1]) if part > 0.01 * whole))
    log("noise: chain at vreg %.0f, %.0f, %.0f nV/rtHz at 10 kHz, 1 MHz, 20 MHz (.noise)"
        % tuple(1e9 * math.sqrt(np.interp(f, freq, sv)) for f in (1e4, 1e6, 2e7)))
    log("noise: loop kp %.4f, ki %.5f code, latency %d, detector dither %.2f ps, bandwidth "
        "%.2f MHz, phase margin %.0f deg (estimate)"
        % (kp, ki, latency, terms["sigma_s"] * 1e12, terms["bandwidth_hz"] / 1e6,
           terms["margin_deg"]))
    if terms["sigma_s"] > 1.0 / (16 * f_ring):
        log("noise: the edge error at the detector exceeds T/16, so the TDC works past its "
            "bang-bang step and the loop is not held in the lock this budget assumes")
    log("noise: at 800 MHz, 10 kHz to 50 MHz: ring devices %.2f ps, regulator chain %.2f ps, "
        "sigma-delta dither %.2f ps, TDC quantisation %.2f ps, limit cycle %.2f ps, "
        "total %.2f ps rms (estimate)"
        % (rms["ring"] * 1e12, rms["chain"] * 1e12, rms["dither"] * 1e12,
           rms["quantisation"] * 1e12, rms["limit_cycle"] * 1e12, total * 1e12))
    log("noise: limit-cycle tone at %.1f MHz, %.1f dBc (estimate); %.0f s of CPU with ngspice"
        % (F_REF / (2 * (latency + 1)) / 1e6, spur, cpu))

    result = {
        "jitter_ps": total * 1e12,
        "spur_dbc": spur,
        "chain_jitter_ps": rms["chain"] * 1e12,
        "shares_ps": {name: value * 1e12 for name, value in rms.items()},
        "sigma_ps": terms["sigma_s"] * 1e12,
        "bandwidth_mhz": terms["bandwidth_hz"] / 1e6,
        "margin_deg": terms["margin_deg"],
        "band": band,
        "code": code,
        "vreg_v": vreg,
        "ring_mhz": f_ring / 1e6,
        "freq": freq,
        "densities": terms["densities"],
        "free": terms["free"],
        "isf_phase": ring["isf_phase"],
        "isf": ring["isf"],
        "title": "%s corner, %.2f ps rms 10 kHz to 50 MHz; model estimate from the schematic's "
                 ".noise and kicks" % (corner.name, total * 1e12),
        "spectra_path": workdir / "spectra.txt",
    }
    write_spectra(result["spectra_path"], result)
    return result


def flicker_corner(freq, flicker, white):
    """Offset at which the flicker term falls to the white one (Hz)."""
    freq = _finite("frequency", freq, positive=True)
    above = np.nonzero(np.asarray(flicker) < white)[0]
    if above.size == 0:
        return float(freq[-1])
    k = above[0]
    if k == 0:
        return float(freq[0])
    return float(np.exp(np.interp(0.0, [math.log(flicker[k] / white), math.log(flicker[k - 1] / white)],
                                  [math.log(freq[k]), math.log(freq[k - 1])])))


def phase_noise_dbc(f, timing_density, f_ring=F_OUT):
    """L(f) in dBc/Hz from a single-sided timing density at carrier f_ring."""
    return 10 * math.log10((2 * math.pi * f_ring) ** 2 * timing_density / 2)


# ---------------------------------------------------------------- spectra file

SPECTRA_COLUMNS = ("frequency", "ring", "chain", "dither", "quantisation", "free_ring",
                   "free_chain")


def write_spectra(path, result):
    """Output timing densities by source, and the free-running ring and chain."""
    columns = [result["freq"]] + [result["densities"][n] for n in SPECTRA_COLUMNS[1:5]] \
        + [result["free"]["ring"], result["free"]["chain"]]
    header = "%s\n%s" % (result["title"], " ".join(SPECTRA_COLUMNS))
    np.savetxt(path, np.column_stack(columns), fmt="%.6e", header=header)


def read_spectra(path):
    """(title, {column: array}) from write_spectra's file; raises when garbled."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError("missing spectra file %s" % path)
    lines = path.read_text().splitlines()
    if len(lines) < 4 or not lines[0].startswith("# ") \
            or lines[1].split()[1:] != list(SPECTRA_COLUMNS):
        raise NoiseError("%s is not a spectra file" % path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise NoiseError("%s holds a value that is not a number" % path) from None
    if data.shape[1] != len(SPECTRA_COLUMNS):
        raise NoiseError("%s has %d columns" % (path, data.shape[1]))
    _finite("spectra", data)
    return lines[0][2:], dict(zip(SPECTRA_COLUMNS, data.T))


# ---------------------------------------------------------------- bench

def main(argv=None):
    parser = argparse.ArgumentParser(description="jitter budget at 800 MHz (estimate)")
    parser.add_argument("--plot", type=Path, help="also draw the phase noise by source as a PNG")
    args = parser.parse_args(argv)
    corner = spice.Corner()
    from model import run
    params = run.prepare(corner)
    result = estimate(corner, params, corner.dir / "noise")
    for name in ("jitter_ps", "spur_dbc", "chain_jitter_ps"):
        spice.figure(name, result[name])
    if args.plot:
        from model import phase_noise_plot
        phase_noise_plot.draw(result["spectra_path"], args.plot)
        print("plot written to %s" % args.plot)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, fit.FitError, budget.BudgetError, measure.MeasureError,
            NoiseError) as error:
        print("noise budget failed: %s" % error, file=sys.stderr)
        sys.exit(1)

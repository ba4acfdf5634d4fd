# ------------------------------------------------------------------------------
# tuning.py    ring frequency over bands and DAC codes
# ------------------------------------------------------------------------------

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import measure, phases, spice

BANDS = 32
CODES = 512
SETTLE = 12e-9
STRETCH = 4
RANGE_MHZ = (570.0, 840.0)

SEARCH_CODE = 272                # reset value of the search code P_s
TARGETS_MHZ = (600.0, 800.0)
GAIN_MHZ = 800.0
GAIN_SPAN = 32                   # codes either side of the search code
PROBE_BANDS = (0, 8, 16, 24, 31)
LOCK_TEMP = 27.0
DRIFT_TEMPS = (-40.0, 27.0, 125.0)
WORKERS = 2


# ---------------------------------------------------------------- deck

def _levels(value, count, high):
    return [high * bit for bit in phases.bits(value, count)]


def _stop_and_step(band, code, stretch=1):
    # The step is 1/50 of the shortest period that any corner reaches at this
    # band and code (1250 MHz at band 0 and code 511, 920 MHz at code 0), and
    # the window after SETTLE holds three cycles of the slowest signoff corner.
    # Slower rings (ss at -40 C near code 0) are run again with a stretch.
    f_bound = (920e6 + 330e6 * code / (CODES - 1)) / (1 + 0.023 * band)
    window = (8e-9 - 2e-9 * code / (CODES - 1)) * stretch
    return SETTLE + window, 1 / (50 * f_bound)


def deck(corner, points, folder, stretch=1):
    """ngspice deck that runs every (band, code) in points and writes one
    wrdata file per point into folder."""
    vdd = corner.vdd
    lines = [corner.preamble("tuning sweep at %s" % corner.name).rstrip(),
             ".option method=trap",
             ""]
    lines += phases.supplies(vdd, rails=["vddl"])
    lines += phases.controls(vdd, code=0, band=0, edge=80e-12)
    lines += phases.blocks(rails={"ldo": "vddl"})
    lines += phases.loads()
    lines += ["", ".control"]
    for band, code in points:
        stop, step = _stop_and_step(band, code, stretch)
        for k, level in enumerate(_levels(code, 9, vdd)):
            lines.append("alter vd%d dc=%g" % (k, level))
        for k, level in enumerate(_levels(band, 5, vdd)):
            lines.append("alter vb%d dc=%g" % (k, level))
        lines += [
            "tran %g %g 0 %g" % (step, stop, step),
            "wrdata %s v(clk0) v(vreg) i(vddl)" % (folder / _point_file(band, code)),
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _point_file(band, code):
    return "point_b%02d_c%03d.txt" % (band, code)


# ---------------------------------------------------------------- measurement

def settled_frequency(t, v, level, settle=SETTLE):
    """Mean frequency of rising crossings after the settling time."""
    t = np.asarray(t, dtype=float)
    keep = t >= settle
    if np.count_nonzero(keep) < 2:
        raise measure.MeasureError("no samples after %g s" % settle)
    return measure.frequency(t[keep], np.asarray(v, dtype=float)[keep], level)


def band_step_max(f_low, f_high, window=RANGE_MHZ):
    """Largest frequency step between adjacent bands inside window (MHz).

    The relative step of a pair of bands barely moves with the DAC code, so
    each pair takes the larger of its relative steps at the two DAC ends,
    applied at the highest frequency that the upper band reaches inside the
    window. Pairs whose upper band never enters the window are left out."""
    low, high = window
    f_low = np.asarray(f_low, dtype=float)
    f_high = np.asarray(f_high, dtype=float)
    if f_low.shape != f_high.shape or f_low.ndim != 1 or f_low.size < 2:
        raise measure.MeasureError("need equal lists of at least two bands")
    if not (np.all(np.isfinite(f_low)) and np.all(np.isfinite(f_high))
            and np.all(f_low > 0) and np.all(f_high > 0)):
        raise measure.MeasureError("band frequency is not finite and positive")
    steps = []
    for b in range(f_low.size - 1):
        bottom, top = sorted((f_low[b], f_high[b]))
        if top < low or bottom > high:
            continue
        relative = max(abs(f_low[b] - f_low[b + 1]) / f_low[b],
                       abs(f_high[b] - f_high[b + 1]) / f_high[b])
        steps.append(relative * min(top, high))
    if not steps:
        raise measure.MeasureError("no band reaches %g to %g MHz" % window)
    return float(max(steps))


def fine_ratio_min(f_low, f_high):
    """Least ratio of a band's frequency at code 511 to that at code 0."""
    f_low = np.asarray(f_low, dtype=float)
    f_high = np.asarray(f_high, dtype=float)
    if f_low.shape != f_high.shape or f_low.size == 0:
        raise measure.MeasureError("need equal lists of band frequencies")
    if not (np.all(np.isfinite(f_low)) and np.all(f_low > 0) and np.all(np.isfinite(f_high))):
        raise measure.MeasureError("band frequency is not finite and positive")
    return float(np.min(f_high / f_low))


def _checked(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise measure.MeasureError("%s needs at least two values" % name)
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("%s holds a non-finite value" % name)
    return values


def band_position(bands, f_mhz, target):
    """Fractional band at which the bank reaches target (MHz).

    The period is linear in the band code, so it is interpolated piecewise
    between the measured bands and extended from the end segments. The
    period must rise with the band code."""
    bands = _checked(bands, "band list")
    f_mhz = _checked(f_mhz, "band frequencies")
    if bands.shape != f_mhz.shape:
        raise measure.MeasureError("bands and frequencies differ in length")
    if np.any(f_mhz <= 0) or not target > 0:
        raise measure.MeasureError("frequencies must be positive")
    if np.any(np.diff(bands) <= 0):
        raise measure.MeasureError("bands must rise")
    period = 1 / f_mhz
    if np.any(np.diff(period) <= 0):
        raise measure.MeasureError("the period does not rise with the band code")
    goal = 1 / target
    k = int(np.clip(np.searchsorted(period, goal) - 1, 0, bands.size - 2))
    return float(bands[k] + (goal - period[k]) * (bands[k + 1] - bands[k]) / (period[k + 1] - period[k]))


def band_margin(bands, f_mhz, targets=TARGETS_MHZ, last=BANDS - 1):
    """Least number of bands between any target and either end of the bank."""
    if not targets:
        raise measure.MeasureError("no target frequency")
    positions = [band_position(bands, f_mhz, target) for target in targets]
    return float(min(min(p, last - p) for p in positions))


def search_band(bands, f_mhz, target, last=BANDS - 1):
    """Band on which the search ends: the last one at or above target."""
    return int(np.clip(np.floor(band_position(bands, f_mhz, target)), 0, last))


def lock_code(codes, f_mhz, target):
    """DAC code at which one band runs at target (MHz), interpolated
    piecewise and extended from the end segments. The frequency must rise
    with the code."""
    codes = _checked(codes, "code list")
    f_mhz = _checked(f_mhz, "code frequencies")
    if codes.shape != f_mhz.shape:
        raise measure.MeasureError("codes and frequencies differ in length")
    if np.any(np.diff(codes) <= 0):
        raise measure.MeasureError("codes must rise")
    if np.any(np.diff(f_mhz) <= 0):
        raise measure.MeasureError("the frequency does not rise with the DAC code")
    k = int(np.clip(np.searchsorted(f_mhz, target) - 1, 0, codes.size - 2))
    return float(codes[k] + (target - f_mhz[k]) * (codes[k + 1] - codes[k]) / (f_mhz[k + 1] - f_mhz[k]))


def drift_margin(codes, last=CODES - 1):
    """Least share of the window left between any lock code and its ends."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size == 0 or not np.all(np.isfinite(codes)):
        raise measure.MeasureError("need finite lock codes")
    return float(np.min(np.minimum(codes, last - codes)) / last)


def dac_gain(f_below, f_above, span):
    """MHz a code between two codes span apart on one band."""
    if not (np.isfinite(f_below) and np.isfinite(f_above)) or span <= 0:
        raise measure.MeasureError("need two finite frequencies and a positive span")
    gain = (f_above - f_below) / span
    if gain <= 0:
        raise measure.MeasureError("the frequency does not rise with the DAC code")
    return float(gain)


# ---------------------------------------------------------------- sweep

def sweep(corner, points, name="tuning", detail=None):
    """Buffered ring frequency at each (band, code), in MHz.

    corner  benches.spice.Corner of the run (models, netlist, folder, vdd)
    points  iterable of (band, code) pairs, band 0 to 31, DAC code 0 to 511
    name    deck name, so that two callers in one folder keep apart
    detail  optional dict, filled with (band, code): (mean vreg in V,
            mean regulator supply current in mA) over the measured cycles

    Returns {(band, code): f_mhz}. Bias, DAC, regulator, ring and eight
    buffers run as transistors in one ngspice process. Each point starts
    from the ring's start pattern with the references settled, and the
    frequency is taken from clk0 after 12 ns, and points with fewer than two
    cycles in their window are run once more with a four times longer one.
    Raises spice.SimError when the simulation fails and measure.MeasureError
    when a point still does not oscillate."""
    points = [(int(b), int(c)) for b, c in points]
    if not points:
        raise ValueError("no points to simulate")
    for band, code in points:
        if not (0 <= band < BANDS and 0 <= code < CODES):
            raise ValueError("point (%d, %d) outside bands 0..31 or codes 0..511" % (band, code))
    folder = corner.dir / name
    folder.mkdir(parents=True, exist_ok=True)
    result = {}
    for stretch in (1, STRETCH):
        for band, code in points:
            (folder / _point_file(band, code)).unlink(missing_ok=True)
        run_name = name if stretch == 1 else "%s_long" % name
        spice.run(deck(corner, points, folder, stretch), run_name, folder, timeout=3600)
        short = []
        for band, code in points:
            t, (clk, vreg, supply) = spice.read_wrdata(folder / _point_file(band, code), 3)
            try:
                f = settled_frequency(t, clk, corner.vdd / 2)
            except measure.MeasureError as error:
                if stretch == 1 and "whole cycles" in str(error):
                    short.append((band, code))
                    continue
                raise measure.MeasureError("band %d code %d: %s" % (band, code, error)) from None
            result[(band, code)] = f / 1e6
            if detail is not None:
                keep = t >= SETTLE
                detail[(band, code)] = (float(np.mean(vreg[keep])), float(-np.mean(supply[keep]) * 1e3))
        if not short:
            break
        print("%d points with under two cycles, run again with a %dx window" % (len(short), STRETCH))
        points = short
    return result


# ---------------------------------------------------------------- temperature

class AtTemperature:
    """The corner's models and supply at another temperature, in its own folder."""

    def __init__(self, corner, temp):
        self.corner = corner
        self.temp = float(temp)
        self.name = "%s at %g C" % (corner.name, temp)
        self.vdd = corner.vdd
        self.dir = corner.dir / ("temp_%+04d" % round(temp))

    def preamble(self, title):
        # a later .temp card overrides the one in the corner's header
        return self.corner.preamble(title) + ".temp %g\n" % self.temp


def at(corner, temp):
    return corner if float(temp) == corner.temp else AtTemperature(corner, temp)


def parallel(jobs):
    """Run sweep(*job) for each job, WORKERS at a time, in order."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return [future.result() for future in [pool.submit(sweep, *job) for job in jobs]]


# ---------------------------------------------------------------- bench

def main():
    corner = spice.Corner()
    ends = [(b, c) for b in range(BANDS) for c in (0, CODES - 1)]
    probes = [(b, SEARCH_CODE) for b in PROBE_BANDS]
    detail = {}

    # bank ends at the corner, and the search code at the corner and at 27 C
    jobs = [(corner, ends[:BANDS] + probes, "tuning_a", detail),
            (corner, ends[BANDS:], "tuning_b", detail)]
    if corner.temp != LOCK_TEMP:
        jobs.append((at(corner, LOCK_TEMP), probes, "probes"))
    results = parallel(jobs)
    f = {**results[0], **results[1]}
    f_lock = results[2] if corner.temp != LOCK_TEMP else f

    f_low = [f[(b, 0)] for b in range(BANDS)]
    f_high = [f[(b, CODES - 1)] for b in range(BANDS)]
    print("band  f(code 0) MHz  f(code 511) MHz  vreg V  regulator mA")
    for b in range(BANDS):
        print("%4d  %13.1f  %15.1f  %.3f/%.3f  %.2f/%.2f" % (
            b, f_low[b], f_high[b], detail[(b, 0)][0], detail[(b, CODES - 1)][0],
            detail[(b, 0)][1], detail[(b, CODES - 1)][1]))

    probe_f = [f[p] for p in probes]
    lock_f = [f_lock[p] for p in probes]
    print("code %d: %s MHz at bands %s (corner), %s MHz at %g C" % (
        SEARCH_CODE, " ".join("%.1f" % x for x in probe_f), PROBE_BANDS,
        " ".join("%.1f" % x for x in lock_f), LOCK_TEMP))

    # DAC gain near 800 MHz, and lock codes of the two targets at three temperatures
    gain_band = int(np.clip(round(band_position(PROBE_BANDS, probe_f, GAIN_MHZ)), 0, BANDS - 1))
    gain_points = [(gain_band, SEARCH_CODE - GAIN_SPAN), (gain_band, SEARCH_CODE + GAIN_SPAN)]
    lock_bands = {target: search_band(PROBE_BANDS, lock_f, target) for target in TARGETS_MHZ}
    # lock codes from the DAC ends, across which f is close to linear
    codes = (0, CODES - 1)
    known = {LOCK_TEMP: f_lock, corner.temp: f}
    jobs = []
    for temp in sorted(set(DRIFT_TEMPS) | {corner.temp}):
        points = sorted({(b, c) for b in lock_bands.values() for c in codes} - set(known.get(temp, {})))
        if temp == corner.temp:
            points += gain_points
        if points:
            jobs.append((at(corner, temp), points, "drift_%+04d" % round(temp)))
    measured = dict(zip([job[0].temp for job in jobs], parallel(jobs)))
    for temp in measured:
        known[temp] = {**known.get(temp, {}), **measured[temp]}
    f = known[corner.temp]

    gain = dac_gain(f[gain_points[0]], f[gain_points[1]], 2 * GAIN_SPAN)
    print("band %d: %.1f and %.1f MHz at codes %d and %d" % (
        gain_band, f[gain_points[0]], f[gain_points[1]], gain_points[0][1], gain_points[1][1]))
    locked = []
    for target, band in lock_bands.items():
        row = []
        for temp in DRIFT_TEMPS:
            code = lock_code(codes, [known[temp][(band, c)] for c in codes], target)
            row.append("%g C %.0f" % (temp, code))
            if temp != LOCK_TEMP:
                locked.append(code)
        print("%.0f MHz on band %d locks at code %s" % (target, band, ", ".join(row)))

    spice.figure("f_lowest_mhz", f[(BANDS - 1, 0)])
    spice.figure("f_highest_mhz", f[(0, CODES - 1)])
    spice.figure("overlap_min", measure.band_overlap(f_low, f_high))
    spice.figure("band_step_max_mhz", band_step_max(f_low, f_high))
    spice.figure("fine_ratio_min", fine_ratio_min(f_low, f_high))
    spice.figure("dac_gain_mhz", gain)
    spice.figure("band_margin", band_margin(PROBE_BANDS, probe_f))
    spice.figure("drift_margin", drift_margin(locked))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, ValueError) as error:
        print("tuning failed: %s" % error, file=sys.stderr)
        sys.exit(1)

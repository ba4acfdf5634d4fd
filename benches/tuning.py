# ------------------------------------------------------------------------------
# tuning.py    ring frequency over bands and DAC codes
# ------------------------------------------------------------------------------

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import measure, phases, running, spice
from model import registers

BANDS = 32
CODES = 512
SETTLE = 12e-9
# Each band runs before its window for GAP, and for GAP_PER_BAND more for
# every band beyond the first that the step crosses, up to GAP_MAX. The band
# bits reach the switch gates through 1 kohm and about 1.5 pF, so the first
# cycle after a step that turns many units is still moving at 2 ns, and after
# a step of eight bands the ring settles within 0.1 MHz in about 10 ns.
GAP = 4e-9
GAP_PER_BAND = 1e-9
GAP_MAX = 20e-9
# The chain's step is trimmed so that the 80 ps band edges never span a whole
# number of steps (16 ps at code 511), where ngspice lands 1e-23 s short of
# the edge's end and stops with a time step too small.
STEP_TRIM = 0.99
STRETCH = 4
EDGE = 80e-12

# Once the chain's first band has run in its start, each band waits
# LEAD_CYCLES periods of a bound after its gap and is then measured over
# WINDOW_CYCLES periods on all eight phases. The bound lengthens the first
# band's period by PERIOD_SLOPE a band (the bank's own slope is 0.030 to
# 0.032 at tt). The step gives STEPS_PER_CYCLE points a cycle of the first
# band, the fastest.
LEAD_CYCLES     = 1
WINDOW_CYCLES   = 2
PERIOD_SLOPE    = 0.04
STEPS_PER_CYCLE = 50
PHASES          = 8
RANGE_MHZ = (570.0, 840.0)

SEARCH_CODE = registers.SEARCH_CODE
TARGETS_MHZ = (600.0, 800.0)
GAIN_MHZ = 800.0
GAIN_SPAN = 32                   # codes either side of the search code
PROBE_BANDS = (0, 8, 16, 24, 31)
LOCK_TEMP = 27.0
DRIFT_TEMPS = (-40.0, 27.0, 125.0)
WORKERS = 2

# Load runs of a chain's start. The second lasts 10 ns, so that band 31 at
# ss and -40 C shows three whole periods after its first nanosecond.
LOAD_RUNS = ((16e-9, 8e-9), (10e-9, 1e-9))

# sweep against long runs from the held ring (python3 -m benches.tuning check)
CHECK_POINTS = ((0, 511), (10, 277), (31, 0))
CHECK_RUN = 400e-9
CHECK_TAIL = 50e-9
CHECK_LIMIT_MHZ = 0.5


# ---------------------------------------------------------------- deck

def _stop_and_step(band, code, stretch=1):
    # The step is 1/50 of the shortest period that any corner reaches at this
    # band and code (1250 MHz at band 0 and code 511, 920 MHz at code 0), and
    # the window after SETTLE holds three cycles of the slowest signoff corner.
    # Slower rings (ss at -40 C near code 0) are run again with a stretch.
    f_bound = (920e6 + 330e6 * code / (CODES - 1)) / (1 + 0.023 * band)
    window = (11e-9 - 4e-9 * code / (CODES - 1)) * stretch
    return SETTLE + window, 1 / (50 * f_bound)


def schedule(code, bands, stretch=1):
    """Band steps of one chained run at one DAC code.

    Returns ([(band, step time, window start, window end)], stop, time step).
    Each band runs its gap and then its window, and the time step is that of
    the fastest band, trimmed by STEP_TRIM."""
    if not bands:
        raise ValueError("a chain needs at least one band")
    rows = []
    time = 0.0
    for index, band in enumerate(bands):
        stop, _ = _stop_and_step(band, code, stretch)
        window = stop - SETTLE
        crossed = abs(band - bands[index - 1]) if index else 1
        gap = min(GAP + GAP_PER_BAND * (crossed - 1), GAP_MAX)
        rows.append((band, time, time + gap, time + gap + window))
        time += gap + window
    return rows, time, STEP_TRIM * min(_stop_and_step(band, code)[1] for band in bands)


def measured_schedule(code, bands, frequency, stretch=1):
    """Band steps of one chained run, timed from the first band's measured
    frequency (Hz) at its running point.

    Returns rows, stop and time step as schedule does. Each band's window
    follows its gap and LEAD_CYCLES periods of its bound, and holds
    WINDOW_CYCLES periods, both times stretch."""
    if not bands:
        raise ValueError("a chain needs at least one band")
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError("the first band needs a positive frequency, not %r" % (frequency,))
    rows = []
    time = 0.0
    for index, band in enumerate(bands):
        period = (1 + PERIOD_SLOPE * max(band - bands[0], 0)) / frequency * stretch
        crossed = abs(band - bands[index - 1]) if index else 1
        begin = time + min(GAP + GAP_PER_BAND * (crossed - 1), GAP_MAX) + LEAD_CYCLES * period
        rows.append((band, time, begin, begin + WINDOW_CYCLES * period))
        time = begin + WINDOW_CYCLES * period
    return rows, time, edge_safe(STEP_TRIM / (STEPS_PER_CYCLE * frequency))


def edge_safe(step, edge=EDGE):
    """step, shortened where a band edge would span a whole number of steps."""
    while abs(edge / step - round(edge / step)) < 0.02:
        step *= 0.98
    return step


def chain_deck(corner, code, rows, stop, step, levels, ring, data):
    """ngspice deck of one chained run: the band stepped as rows give, the
    regulator and ring started at their running point at code, with the
    bias and DAC outputs held at its levels."""
    vdd = corner.vdd
    lines = [corner.preamble("tuning chain at %s, code %d" % (corner.name, code)).rstrip(),
             ".option method=trap klu",
             ""]
    lines += phases.supplies(vdd, rails=["vddl"])
    lines += phases.controls(vdd, band=[(time, band) for band, time, _, _ in rows],
                             enable=None, charge=None, start=0, edge=80e-12)
    lines += running.held_blocks(levels, rails={"ldo": "vddl"})
    lines += phases.loads()
    lines += [phases.rule("regulator and ring at their running point")]
    lines += running.initial(levels, running.REGULATOR_NODES) + running.initial(ring, running.RING_NODES)
    lines += [
        "",
        ".control",
        "tran %g %g 0 %g" % (step, stop, step),
        "wrdata %s v(clk0) v(vreg) i(vddl) %s" % (data, " ".join("v(clk%d)" % k for k in range(1, PHASES))),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ---------------------------------------------------------------- measurement

def settled_frequency(t, v, level, settle=SETTLE, stop=None):
    """Mean frequency of rising crossings between settle and stop."""
    t = np.asarray(t, dtype=float)
    keep = (t >= settle) & (t <= (np.inf if stop is None else stop))
    if np.count_nonzero(keep) < 2:
        raise measure.MeasureError("no samples after %g s" % settle)
    return measure.frequency(t[keep], np.asarray(v, dtype=float)[keep], level)


def phase_frequency(t, clocks, level, begin, end):
    """Mean frequency over the whole cycles that each clock shows between
    begin and end, all clocks pooled. Every clock must show one."""
    if not clocks:
        raise measure.MeasureError("no clock to measure")
    cycles, span = 0, 0.0
    for k, clock in enumerate(clocks):
        edges = measure.crossings(t, clock, level)
        edges = edges[(edges >= begin) & (edges <= end)]
        if edges.size < 2:
            raise measure.MeasureError("clock %d shows no whole cycles between %g and %g s" % (k, begin, end))
        cycles += edges.size - 1
        span += edges[-1] - edges[0]
    return cycles / span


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

def chains(points):
    """Points grouped by DAC code in order of first appearance, each code's
    bands rising and without repeats."""
    grouped = {}
    for band, code in points:
        grouped.setdefault(code, set()).add(band)
    return [(code, sorted(bands)) for code, bands in grouped.items()]


def split(points, parts):
    """points shared out into at most parts lists, each code's points kept
    together, so that every list is one or more whole chains."""
    groups = sorted(chains(points), key=lambda chain: -len(chain[1]))
    shares = [[] for _ in range(max(1, min(int(parts), len(groups))))]
    for code, bands in groups:
        least = min(shares, key=len)
        least += [(band, code) for band in bands]
    return [share for share in shares if share]


def sweep(corner, points, name="tuning", detail=None):
    """Settled ring frequency at each (band, code), in MHz.

    corner  benches.spice.Corner of the run (models, netlist, folder, vdd)
    points  iterable of (band, code) pairs, band 0 to 31, DAC code 0 to 511
    name    folder name, so that two callers in one corner keep apart
    detail  optional dict, filled with (band, code): (mean vreg in V,
            mean regulator supply current in mA) over the measured cycles

    Returns {(band, code): f_mhz}. Bias, DAC, regulator, ring and eight
    buffers run as transistors in the start, and the chain holds the bias
    and DAC outputs at the start's levels. The points of one code form one
    chained run in which the band steps upwards, started from the
    regulator's running point (running.start), and each band is measured
    on clk0 to clk7 over its window, timed by measured_schedule (mean vreg
    and supply current over clk0's cycles in it). Points where a clock
    shows no whole cycle in its window are run once more with windows and
    waits four times as long. Raises spice.SimError when a simulation
    fails and measure.MeasureError when a point still does not oscillate."""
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
        short = []
        for code, bands in chains(points):
            data = "chain_c%03d_x%d.txt" % (code, stretch)
            (folder / data).unlink(missing_ok=True)
            point = running.start(corner, bands[0], code, folder, schedule(code, bands)[2],
                                  name="c%03d" % code, runs=LOAD_RUNS, steps=STEPS_PER_CYCLE)
            rows, stop, step = measured_schedule(code, bands, point.frequency, stretch)
            levels, ring = point.levels, point.ring
            spice.run(chain_deck(corner, code, rows, stop, step, levels, ring, data),
                      "chain_c%03d_x%d" % (code, stretch), folder, timeout=3600)
            t, columns = spice.read_wrdata(folder / data, 2 + PHASES)
            clk, vreg, supply = columns[:3]
            clocks = [clk] + columns[3:]
            for band, _, begin, end in rows:
                try:
                    f = phase_frequency(t, clocks, corner.vdd / 2, begin, end)
                except measure.MeasureError as error:
                    if stretch == 1 and "whole cycles" in str(error):
                        short.append((band, code))
                        continue
                    raise measure.MeasureError("band %d code %d: %s" % (band, code, error)) from None
                result[(band, code)] = f / 1e6
                if detail is not None:
                    edges = measure.crossings(t, clk, corner.vdd / 2)
                    edges = edges[(edges >= begin) & (edges <= end)]
                    volts, amps = running.cycle_mean(t, [vreg, -supply], edges)
                    detail[(band, code)] = (volts, amps * 1e3)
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


# ---------------------------------------------------------------- settling check

def long_run(corner, band, code, folder):
    """Frequency (MHz) over the last CHECK_TAIL of a CHECK_RUN run at band
    and code, started from the held ring."""
    _, step = _stop_and_step(band, code)
    name = "long_b%02d_c%03d" % (band, code)
    text = running.ring_load_deck(
        corner.preamble("long run at %s, band %d, code %d" % (corner.name, band, code)),
        corner.vdd, band, code, CHECK_RUN * 1e9, step * 1e12, name + ".dat")
    spice.run(text, name, folder, timeout=3600)
    t, (_, _, clock) = spice.read_wrdata(folder / (name + ".dat"), 3)
    return settled_frequency(t, clock, corner.vdd / 2, CHECK_RUN - CHECK_TAIL) / 1e6


def settling_check(corner):
    """Chained sweep against long runs at CHECK_POINTS; prints each pair and
    returns the largest difference in MHz."""
    folder = corner.dir / "settling_check"
    chained = [(b, code) for band, code in CHECK_POINTS
               for b in range(max(band - 1, 0), min(band + 2, BANDS))]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        sweeping = pool.submit(sweep, corner, chained, "settling_check")
        long = [pool.submit(long_run, corner, band, code, folder) for band, code in CHECK_POINTS]
        f_long = [future.result() for future in long]
        f_chain = sweeping.result()
    worst = 0.0
    for (band, code), reference in zip(CHECK_POINTS, f_long):
        error = f_chain[(band, code)] - reference
        worst = max(worst, abs(error))
        print("band %2d code %3d: sweep %.2f MHz, last %.0f ns of %.0f ns %.2f MHz, %+.2f MHz" % (
            band, code, f_chain[(band, code)], CHECK_TAIL * 1e9, CHECK_RUN * 1e9, reference, error))
    return worst


# ---------------------------------------------------------------- bench

def drift_points(corner_temp, lock_bands, gain_points, known):
    """Points still to run at each temperature: {temp: [(band, code)]}.

    Each lock band is needed at both DAC ends at every drift temperature and
    the corner's own, the gain points at the corner's. known maps a
    temperature to the points that other runs measure there."""
    lock_bands = list(lock_bands)
    if not lock_bands or not all(0 <= band < BANDS for band in lock_bands):
        raise ValueError("lock bands %s are not bands 0 to %d" % (lock_bands, BANDS - 1))
    codes = (0, CODES - 1)
    wanted = {(band, code) for band in lock_bands for code in codes}
    plan = {}
    for temp in sorted(set(DRIFT_TEMPS) | {corner_temp}):
        points = sorted(wanted - set(known.get(temp, ())))
        if temp == corner_temp:
            points += list(gain_points)
        if points:
            plan[temp] = points
    return plan


def main():
    corner = spice.Corner()
    ends = {code: [(b, code) for b in range(BANDS)] for code in (0, CODES - 1)}
    probes = [(b, SEARCH_CODE) for b in PROBE_BANDS]
    detail = {}

    # Every chain is a task of its own. The probes go first, because the drift
    # and gain points wait for them and the two bank ends do not.
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        probe_run = pool.submit(sweep, corner, probes, "tuning_probes", detail)
        lock_run = None
        if corner.temp != LOCK_TEMP:
            lock_run = pool.submit(sweep, at(corner, LOCK_TEMP), probes, "probes")
        end_runs = [pool.submit(sweep, corner, points, "tuning_c%03d" % code, detail)
                    for code, points in ends.items()]

        f_probe = probe_run.result()
        f_lock = lock_run.result() if lock_run is not None else f_probe
        probe_f = [f_probe[p] for p in probes]
        lock_f = [f_lock[p] for p in probes]
        gain_band = int(np.clip(round(band_position(PROBE_BANDS, probe_f, GAIN_MHZ)), 0, BANDS - 1))
        gain_points = [(gain_band, SEARCH_CODE - GAIN_SPAN), (gain_band, SEARCH_CODE + GAIN_SPAN)]
        lock_bands = {target: search_band(PROBE_BANDS, lock_f, target) for target in TARGETS_MHZ}

        # lock codes from the DAC ends, across which f is close to linear
        known = {LOCK_TEMP: f_lock, corner.temp: probes + ends[0] + ends[CODES - 1]}
        # The points of one temperature form one task, so that each later
        # chain's start borrows the ring of the first at the same band.
        drift_runs = []
        for temp, points in drift_points(corner.temp, lock_bands.values(), gain_points,
                                         known).items():
            drift_runs.append((temp, pool.submit(
                sweep, at(corner, temp), points, "drift_%+04d" % round(temp))))

        f = dict(f_probe)
        for run in end_runs:
            f.update(run.result())
        known = {LOCK_TEMP: dict(f_lock), corner.temp: f}
        for temp, run in drift_runs:
            known.setdefault(temp, {}).update(run.result())

    f_low = [f[(b, 0)] for b in range(BANDS)]
    f_high = [f[(b, CODES - 1)] for b in range(BANDS)]
    print("band  f(code 0) MHz  f(code 511) MHz  vreg V  regulator mA")
    for b in range(BANDS):
        print("%4d  %13.1f  %15.1f  %.3f/%.3f  %.2f/%.2f" % (
            b, f_low[b], f_high[b], detail[(b, 0)][0], detail[(b, CODES - 1)][0],
            detail[(b, 0)][1], detail[(b, CODES - 1)][1]))
    print("code %d: %s MHz at bands %s (corner), %s MHz at %g C" % (
        SEARCH_CODE, " ".join("%.1f" % x for x in probe_f), PROBE_BANDS,
        " ".join("%.1f" % x for x in lock_f), LOCK_TEMP))

    # DAC gain near 800 MHz, and lock codes of the two targets at three temperatures
    codes = (0, CODES - 1)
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
    spice.print_cpu("tuning")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["check"]:
            worst = settling_check(spice.Corner())
            print("largest difference %.2f MHz against %.2f allowed" % (worst, CHECK_LIMIT_MHZ))
            sys.exit(0 if worst <= CHECK_LIMIT_MHZ else 1)
        main()
    except (spice.SimError, measure.MeasureError, ValueError) as error:
        print("tuning failed: %s" % error, file=sys.stderr)
        sys.exit(1)

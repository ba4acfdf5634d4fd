# ------------------------------------------------------------------------------
# tuning.py    ring frequency over bands and DAC codes
# ------------------------------------------------------------------------------

import sys

import numpy as np

from benches import measure, phases, spice

BANDS = 32
CODES = 512
SETTLE = 12e-9
STRETCH = 4
RANGE_MHZ = (570.0, 840.0)


# ---------------------------------------------------------------- deck

def _levels(value, count, high):
    return [high * bit for bit in phases.bits(value, count)]


def _stop_and_step(band, code, stretch=1):
    # The step is 1/50 of the shortest period that any corner reaches at this
    # band and code (1750 MHz at band 0 and code 511, 650 MHz at code 0), and
    # the window after SETTLE holds three cycles of the slowest signoff corner.
    # Slower rings (ss at -40 C near code 0) are run again with a stretch.
    f_bound = (650e6 + 1100e6 * code / (CODES - 1)) / (1 + 0.02 * band)
    window = (12e-9 - 6e-9 * code / (CODES - 1)) * stretch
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


# ---------------------------------------------------------------- bench

def main():
    corner = spice.Corner()
    points = [(b, c) for b in range(BANDS) for c in (0, CODES - 1)]
    detail = {}
    f = sweep(corner, points, detail=detail)
    f_low = [f[(b, 0)] for b in range(BANDS)]
    f_high = [f[(b, CODES - 1)] for b in range(BANDS)]

    print("band  f(code 0) MHz  f(code 511) MHz  vreg V  regulator mA")
    for b in range(BANDS):
        print("%4d  %13.1f  %15.1f  %.3f/%.3f  %.2f/%.2f" % (
            b, f_low[b], f_high[b], detail[(b, 0)][0], detail[(b, CODES - 1)][0],
            detail[(b, 0)][1], detail[(b, CODES - 1)][1]))

    spice.figure("f_lowest_mhz", f[(BANDS - 1, 0)])
    spice.figure("f_highest_mhz", f[(0, CODES - 1)])
    spice.figure("overlap_min", measure.band_overlap(f_low, f_high))
    spice.figure("band_step_max_mhz", band_step_max(f_low, f_high))
    spice.figure("fine_ratio_min", fine_ratio_min(f_low, f_high))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, ValueError) as error:
        print("tuning failed: %s" % error, file=sys.stderr)
        sys.exit(1)

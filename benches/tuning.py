# ------------------------------------------------------------------------------
# tuning.py    ring frequency over bands and DAC codes
# ------------------------------------------------------------------------------

import sys

import numpy as np

from benches import measure, spice

BANDS = 32
CODES = 512
SETTLE = 12e-9
STRETCH = 4
RANGE_MHZ = (570.0, 840.0)


# ---------------------------------------------------------------- deck

def _levels(value, bits, high):
    return [high if (value >> k) & 1 else 0.0 for k in range(bits)]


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
             "",
             "* ---------------------------------------------------------------- supplies",
             "vdd     vdd     0  %g" % vdd,
             "vddl    vddl    0  %g" % vdd,
             "",
             "* ---------------------------------------------------------------- controls",
             "* logic-level drivers, 1 kohm output resistance",
             "ven     en_s    0  %g" % vdd,
             "ren     en_s    en 1k",
             "vch     ch_s    0  0",
             "rch     ch_s    charge 1k",
             "vlen    len_s   0  %g" % vdd,
             "rlen    len_s   ldo_en 1k",
             "vst     st_s    0  pulse(%g 0 0.2n 80p 80p 1 2)" % vdd,
             "rst     st_s    start 1k"]
    for k in range(9):
        lines += ["vd%d     d%d_s    0  0" % (k, k), "rd%d     d%d_s    d%d 1k" % (k, k, k)]
    for k in range(5):
        lines += ["vb%d     b%d_s    0  0" % (k, k), "rb%d     b%d_s    band%d 1k" % (k, k, k)]
    lines += [
        "",
        "* ---------------------------------------------------------------- blocks",
        "xbias   en charge vdd 0 nbias pbias vrefhi vreflo bias",
        "xdac    d0 d1 d2 d3 d4 d5 d6 d7 d8 vrefhi vreflo vdac vdd 0 dac",
        "xldo    ldo_en vdac nbias vreg vddl 0 ldo",
        "xring   vreg 0 start band0 band1 band2 band3 band4"
        " ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring",
    ]
    for k in range(8):
        lines.append("xbuf%d   ph%d clk%d vdd 0 clkbuf" % (k, k, k))
    lines += ["",
              "* ---------------------------------------------------------------- clock loads",
              "* spine wire estimate, then one gate for the 2 um inputs of samplers k",
              "* and k+4 with the 1 um counter clock NMOS (or its dummy), and the",
              "* counter clock PMOS"]
    for k in range(8):
        lines += [
            "cspine%d clk%d 0 60f" % (k, k),
            "xgn%d    0 clk%d 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6" % (k, k),
            "xgp%d    vdd clk%d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58" % (k, k),
        ]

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

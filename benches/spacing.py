# ------------------------------------------------------------------------------
# spacing.py    buffered phase spacing at 800 MHz
# ------------------------------------------------------------------------------

import sys

import numpy as np

from benches import spice
from benches.measure import MeasureError, crossings, frequency, spacing_error
from benches.phases import core

TARGET = 800e6
SEARCH_CODE = 256
PROBE_BANDS = (8, 24)
# long enough for three whole cycles at band 24 after the start pattern
PROBE_STOP = 16e-9
SETTLE = 14e-9
CYCLES = 8
# 100 steps a cycle move the error by 0.01 ps from 200 steps on the same
# mismatch samples, for half the run's CPU
STEPS = 100
# nodes set from the probe's operating point
SEEDED = ["vrefhi", "vreflo", "vdac", "nbias", "pbias", "vreg"] + \
         ["ph%d" % k for k in range(8)] + ["clk%d" % k for k in range(8)]


def deck(corner, runs, nodeset=None, operating=None):
    """One transient per (band, stop, step, file) in runs, each from the start
    pattern. The first run also writes the seeded nodes to the file operating."""
    # KLU solves faster than Sparse 1.3 and gives the same waveforms within 0.2 uV
    lines = [corner.preamble("spacing: buffered phases at %s" % corner.name).rstrip(),
             ".option method=trap klu", ""]
    lines += core(corner, SEARCH_CODE, [(0, 0)])
    if nodeset:
        lines += ["* operating point of the probe run, as a start for this one"]
        lines += [".nodeset v(%s)=%.9g" % (node, value) for node, value in sorted(nodeset.items())]
    lines += [".control"]
    for n, (band, stop, step, name) in enumerate(runs):
        for k in range(5):
            level = corner.vdd if (band >> k) & 1 else 0
            lines.append("alter vb%d dc=%g" % (k, level))
        lines += ["tran %g %g 0 %g" % (step, stop, step),
                  "wrdata %s %s" % (name, " ".join("v(clk%d)" % k for k in range(8)))]
        if n == 0 and operating:
            lines.append("wrdata %s %s" % (operating, " ".join("v(%s)" % node for node in SEEDED)))
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def band_for(periods, target=TARGET):
    """Band whose period is nearest 1/target, from periods at PROBE_BANDS.

    The period is linear in the band code because every band unit adds the
    same capacitance to each ring node."""
    (b0, b1), (t0, t1) = PROBE_BANDS, periods
    if not (t1 > t0 > 0):
        raise MeasureError("probe periods do not rise with the band code")
    band = b0 + (b1 - b0) * (1 / target - t0) / (t1 - t0)
    return int(np.clip(np.round(band), 0, 31))


def edges(corner, name, since):
    t, clocks = spice.read_wrdata(corner.dir / name, 8)
    keep = t >= since
    return [crossings(t[keep], v[keep], corner.vdd / 2, "rise") for v in clocks], t[keep], clocks[0][keep]


def operating_point(path):
    """Seeded node voltages at the first point of a probe run."""
    t, values = spice.read_wrdata(path, len(SEEDED))
    if t[0] != 0:
        raise MeasureError("%s does not start at the operating point" % path)
    return {node: float(v[0]) for node, v in zip(SEEDED, values)}


def pick_band(corner):
    """Band nearest 800 MHz at the search code, from two short probe runs."""
    runs = [(band, PROBE_STOP, 1 / (50 * 1.2e9), "probe%d.txt" % band) for band in PROBE_BANDS]
    (corner.dir / "operating.txt").unlink(missing_ok=True)
    spice.run(deck(corner, runs, operating="operating.txt"), "probe", corner.dir)
    periods = []
    for band in PROBE_BANDS:
        _, t, clk0 = edges(corner, "probe%d.txt" % band, PROBE_STOP / 2)
        periods.append(1 / frequency(t, clk0, corner.vdd / 2))
    band = band_for(periods)
    print("probe periods %s ps, band %d" % (" ".join("%.1f" % (p * 1e12) for p in periods), band))
    return band


def main():
    corner = spice.Corner()
    band = pick_band(corner)

    # The probe's operating point lets the run skip gmin stepping, about 3 s
    # of CPU a sample, and gives the same operating point within 10 nV.
    nodeset = operating_point(corner.dir / "operating.txt")
    stop = SETTLE + (CYCLES + 1) / TARGET * 1.1
    spice.run(deck(corner, [(band, stop, 1 / (STEPS * TARGET), "phases.txt")], nodeset),
              "spacing", corner.dir)
    phase_edges, t, clk0 = edges(corner, "phases.txt", SETTLE)
    f = frequency(t, clk0, corner.vdd / 2)
    error = spacing_error(phase_edges, 1 / f)

    spice.figure("f_mhz", f / 1e6)
    spice.figure("band", band, "%d")
    spice.figure("error_ps", error * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, MeasureError) as error:
        print("spacing failed: %s" % error)
        sys.exit(1)

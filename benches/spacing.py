# ------------------------------------------------------------------------------
# spacing.py    buffered phase spacing at 800 MHz
# ------------------------------------------------------------------------------

import sys

import numpy as np

from benches import running, spice
from benches.measure import MeasureError, crossings, frequency, spacing_error
from benches.phases import core, rule

TARGET = 800e6
SEARCH_CODE = 256
PROBE_BANDS = (8, 24)
# long enough for three whole cycles at band 24 after the start pattern
PROBE_STOP = 16e-9
CYCLES = 8
# 100 steps a cycle move the error by 0.01 ps from 200 steps on the same
# mismatch samples, for half the run's CPU
STEPS = 100
# running start
FIRST_BAND = 6
HELD_FAST = 1.09          # held ring 5 to 16 ns after its release, against settled
BAND_SLOPE = 0.032        # period added by one band, as a share of band 0's
# The held ring's frequency moves by under 0.5 % from 5 to 16 ns after its
# release, so the first load run stops at 10 ns.
LOAD_RUNS = ((10e-9, 5e-9), (6e-9, 1e-9))
LOAD_STEP = 1 / (50 * 1.2e9)
# A band step reaches the bank's gates through 1 kohm and about 1.5 pF, so
# the ring waits 4 ns after a step of one band and 2 ns more for every
# further band.
GAP = 4e-9
GAP_PER_BAND = 2e-9
GAP_MAX = 20e-9
LEAD = 1e-9


def deck(corner, runs):
    """One transient per (band, stop, step, file) in runs, each from the start
    pattern."""
    # KLU solves faster than Sparse 1.3 and gives the same waveforms within 0.2 uV
    lines = [corner.preamble("spacing: buffered phases at %s" % corner.name).rstrip(),
             ".option method=trap klu", ""]
    lines += core(corner, SEARCH_CODE, [(0, 0)])
    lines += [".control"]
    for band, stop, step, name in runs:
        for k in range(5):
            level = corner.vdd if (band >> k) & 1 else 0
            lines.append("alter vb%d dc=%g" % (k, level))
        lines += ["tran %g %g 0 %g" % (step, stop, step),
                  "wrdata %s %s" % (name, " ".join("v(clk%d)" % k for k in range(8))),
                  "destroy all"]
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


def pick_band(corner):
    """Band nearest 800 MHz at the search code, from two short runs of the
    held ring. They read the ring 7 to 8 % fast, in the regulator's settling
    tail, which the power bench accepts."""
    runs = [(band, PROBE_STOP, 1 / (50 * 1.2e9), "probe%d.txt" % band) for band in PROBE_BANDS]
    spice.run(deck(corner, runs), "probe", corner.dir)
    periods = []
    for band in PROBE_BANDS:
        _, t, clk0 = edges(corner, "probe%d.txt" % band, PROBE_STOP / 2)
        periods.append(1 / frequency(t, clk0, corner.vdd / 2))
    band = band_for(periods)
    print("probe periods %s ps, band %d" % (" ".join("%.1f" % (p * 1e12) for p in periods), band))
    return band


def nearest_band(period, band, target=TARGET, slope=BAND_SLOPE):
    """Band whose period is nearest 1/target, from the period at one band.

    The period is linear in the band code, each band adding slope times
    the period of band 0."""
    if not (period > 0 and 0 <= band <= 31 and slope > 0):
        raise MeasureError("need a positive period and slope and a band of the bank")
    base = period / (1 + slope * band)
    return int(np.clip(np.round((1 / (target * base) - 1) / slope), 0, 31))


def gap(step):
    """Wait after a step of the band code by step, before the ring is measured."""
    crossed = abs(int(step))
    return 0.0 if crossed == 0 else min(GAP + GAP_PER_BAND * (crossed - 1), GAP_MAX)


def window_deck(corner, band, levels, ring, stop, step):
    """Band at the search code from the running point, writing the eight clocks."""
    lines = [corner.preamble("spacing: buffered phases at %s, band %d" % (corner.name, band)).rstrip(),
             ".option method=trap klu", ""]
    lines += core(corner, SEARCH_CODE, [(0, band)], start=None)
    lines += [rule("running point")]
    lines += running.start_lines(levels, ring)
    lines += ["", ".control",
              "tran %g %g 0 %g" % (step, stop, step),
              "wrdata phases.txt %s" % " ".join("v(clk%d)" % k for k in range(8)),
              ".endc", ".end", ""]
    return "\n".join(lines)


def settled_band(corner):
    """Band nearest 800 MHz on the settled ring, with its running point.

    The held ring's first load run gives a first guess, and the second load
    run, on that band, gives the settled period from which the band is
    chosen. Returns the band, the second run's band, the levels and the
    ring nodes."""
    (held_stop, held_from), (stop, mean_from) = LOAD_RUNS
    folder = corner.dir
    ring, amps, volts, f_held = running.load_run(corner, FIRST_BAND, SEARCH_CODE, folder, "load1",
                                                 held_stop, held_from, LOAD_STEP)
    levels = running.regulator_levels(corner, SEARCH_CODE, folder, "regulator1", amps, volts)
    guess = nearest_band(HELD_FAST / f_held, FIRST_BAND)
    wait = gap(guess - FIRST_BAND)
    ring, amps, volts, f_guess = running.load_run(corner, guess, SEARCH_CODE, folder, "load2",
                                                  wait + stop, wait + mean_from, LOAD_STEP, levels, ring)
    levels = running.regulator_levels(corner, SEARCH_CODE, folder, "regulator2", amps, volts)
    band = nearest_band(1 / f_guess, guess)
    print("band %d held %.1f MHz, band %d settled %.1f MHz, band %d chosen" % (
        FIRST_BAND, f_held / 1e6, guess, f_guess / 1e6, band))
    return band, guess, levels, ring


def main():
    corner = spice.Corner()
    band, guess, levels, ring = settled_band(corner)

    settle = max(gap(band - guess), LEAD)
    stop = settle + (CYCLES + 1) / TARGET * 1.1
    spice.run(window_deck(corner, band, levels, ring, stop, 1 / (STEPS * TARGET)), "spacing", corner.dir)
    phase_edges, t, clk0 = edges(corner, "phases.txt", settle)
    f = frequency(t, clk0, corner.vdd / 2)
    error = spacing_error(phase_edges, 1 / f)
    periods = np.diff(phase_edges[0])
    print("band %d: %.2f MHz, clk0 period %+.3f %% from the window's first cycle to its last" % (
        band, f / 1e6, 100 * (periods[-1] / periods[0] - 1)))

    spice.figure("f_mhz", f / 1e6)
    spice.figure("band", band, "%d")
    spice.figure("error_ps", error * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, MeasureError) as error:
        print("spacing failed: %s" % error)
        sys.exit(1)

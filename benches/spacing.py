# ------------------------------------------------------------------------------
# spacing.py    buffered phase spacing at 800 MHz
# ------------------------------------------------------------------------------

import sys

import numpy as np

from benches import lockpoint, running, spice
from benches.measure import MeasureError, crossings, frequency, spacing_error
from benches.phases import core, rule

TARGET = lockpoint.TARGET
# Four cycles read the error within 0.03 ps and the frequency within 0.1 MHz
# of eight, on the same windows of three mismatch samples (tt)
CYCLES = 4
# 100 steps a cycle move the error by 0.01 ps from 200 steps on the same
# mismatch samples, for half the run's CPU
STEPS = 100
LEAD = 1e-9


def window_deck(corner, band, code, levels, ring, stop, step, data="phases.txt"):
    """Band and code from the running point, writing the eight clocks and
    printing the ring nodes at the end."""
    lines = [corner.preamble("spacing: buffered phases at %s, band %d, code %d"
                             % (corner.name, band, code)).rstrip(),
             ".option method=trap klu", ""]
    lines += core(corner, code, [(0, band)], start=None)
    lines += [rule("running point")]
    lines += running.start_lines(levels, ring)
    lines += ["", ".control",
              "tran %g %g 0 %g" % (step, stop, step)]
    lines += running.snapshot_lines(stop * 1e9 - 1e-3)
    lines += ["wrdata %s %s" % (data, " ".join("v(clk%d)" % k for k in range(8))),
              ".endc", ".end", ""]
    return "\n".join(lines)


def edges(corner, name, since):
    t, clocks = spice.read_wrdata(corner.dir / name, 8)
    keep = t >= since
    return [crossings(t[keep], v[keep], corner.vdd / 2, "rise") for v in clocks], t[keep], clocks[0][keep]


def window(corner, band, code, levels, ring, wait):
    """Window on band at code from the running point: its frequency, the
    ring nodes at its end and the rising edges of every phase."""
    since = max(wait, LEAD)
    stop = since + (CYCLES + 1) / TARGET * 1.1
    data = "phases_c%03d.txt" % code
    (corner.dir / data).unlink(missing_ok=True)
    log = spice.run(window_deck(corner, band, code, levels, ring, stop, 1 / (STEPS * TARGET), data),
                    "spacing_c%03d" % code, corner.dir)
    phase_edges, t, clk0 = edges(corner, data, since)
    f = frequency(t, clk0, corner.vdd / 2)
    return lockpoint.CodeRun(f, 0.0, 0.0, running.read_snapshot(log), phase_edges)


def main():
    corner = spice.Corner()
    lock = lockpoint.find_from_plan(corner, corner.dir, lambda *args: window(corner, *args))

    phase_edges, f = lock.result, lock.frequency
    error = spacing_error(phase_edges, 1 / f)
    periods = np.diff(phase_edges[0])
    print("band %d at code %d: %.2f MHz, clk0 period %+.3f %% from the window's first cycle to its last" % (
        lock.band, lock.code, f / 1e6, 100 * (periods[-1] / periods[0] - 1)))

    spice.figure("f_mhz", f / 1e6)
    spice.figure("band", lock.band, "%d")
    spice.figure("code", lock.code, "%d")
    spice.figure("error_ps", error * 1e12)
    spice.print_cpu("spacing")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, MeasureError) as error:
        print("spacing failed: %s" % error)
        sys.exit(1)

# ------------------------------------------------------------------------------
# power.py    analog supply power at 800 MHz in lock
# ------------------------------------------------------------------------------

import sys

import numpy as np

from benches import lockpoint, running, spice
from benches.measure import MeasureError, frequency
from benches.phases import core, level_source, rule

RAILS = ("bias", "dac", "ldo", "clkbuf", "saff", "refbuf", "counter")
STEPS = 50
REF_PERIOD = 10e-9
REF_EDGE = 100e-12
# The ring starts at its lock point, so the window opens after 1 ns and
# spans one reference period, which holds one decision of every sampler.
LEAD = 1e-9
WINDOW = REF_PERIOD


def deck(corner, lock, stop):
    vdd = corner.vdd
    period = REF_PERIOD * 1e12
    # KLU gives the same waveforms for about a third less CPU
    lines = [corner.preamble("power: analog blocks in lock at %s, band %d, code %d"
                             % (corner.name, lock.band, lock.code)).rstrip(),
             ".option method=trap klu", ""]
    lines += core(corner, lock.code, [(0, lock.band)], samplers="real", counter="real", start=None,
                  rails={name: "vdd_%s" % name for name in RAILS})
    lines += [rule("lock point")] + running.start_lines(lock.point.levels, lock.point.ring) + [""]
    lines += ["* ---------------------------------------------------------------- block supplies"]
    lines += ["vdd_%s vdd_%s 0 %g" % (name, name, vdd) for name in RAILS]
    lines += ["", "* ---------------------------------------------------------------- reference, counter off"]
    lines += level_source("ce", "cnt_en", vdd, [(0, 0)])
    lines += ["vref ref_s 0 pulse(0 %g 2n %gp %gp %gp %gp)" % (
                  vdd, REF_EDGE * 1e12, REF_EDGE * 1e12, period / 2 - REF_EDGE * 1e12, period),
              "rref ref_s ref_in 50",
              "xrefbuf ref_in ref vdd_refbuf 0 refbuf",
              "* count route to the logic (wire estimate)"]
    lines += ["ccnt%d cnt%d 0 10f" % (k, k) for k in range(5)]
    probes = ["v(clk0)", "i(vring)"] + ["i(vdd_%s)" % name for name in RAILS]
    step = 1 / (STEPS * lockpoint.TARGET)
    lines += ["", ".control",
              "tran %g %g 0 %g" % (step, stop, step),
              "wrdata power.txt %s" % " ".join(probes),
              ".endc", ".end", ""]
    return "\n".join(lines), len(probes)


def mean_power(t, current, vdd, start, stop):
    """Mean power in mW drawn through a source over [start, stop]."""
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError("no samples in the power window")
    return float(-vdd * np.trapezoid(current[keep], t[keep]) / (t[keep][-1] - t[keep][0]) * 1e3)


def main():
    corner = spice.Corner()
    vdd = corner.vdd
    lock = lockpoint.find_from_plan(corner, corner.dir)

    start, stop = LEAD, LEAD + WINDOW
    text, columns = deck(corner, lock, stop)
    (corner.dir / "power.txt").unlink(missing_ok=True)
    spice.run(text, "power", corner.dir)
    t, waves = spice.read_wrdata(corner.dir / "power.txt", columns)
    clk0, ring = waves[0], waves[1]
    inside = (t >= start) & (t <= stop)
    f = frequency(t[inside], clk0[inside], vdd / 2)
    print("band %d at code %d: %.2f MHz in the window, %.2f MHz in the last load run"
          % (lock.band, lock.code, f / 1e6, lock.frequency / 1e6))
    if lockpoint.missed(f):
        raise MeasureError("window at %.2f MHz, not within %.0f %% of %.0f MHz"
                           % (f / 1e6, 100 * lockpoint.ACCEPT, lockpoint.TARGET / 1e6))
    blocks = {name: mean_power(t, current, vdd, start, stop) for name, current in zip(RAILS, waves[2:])}

    # the ring draws through the regulator, so its share of the rail is vdd times its current
    ring_mw = -mean_power(t, ring, vdd, start, stop)
    spice.figure("f_mhz", f / 1e6)
    spice.figure("band", lock.band, "%d")
    spice.figure("code", lock.code, "%d")
    spice.figure("ring_mw", ring_mw)
    spice.figure("regulator_mw", blocks["ldo"] - ring_mw)
    spice.figure("dac_bias_mw", blocks["dac"] + blocks["bias"])
    spice.figure("buffers_mw", blocks["clkbuf"])
    spice.figure("samplers_mw", blocks["saff"] + blocks["refbuf"])
    spice.figure("counter_mw", blocks["counter"])
    spice.figure("total_mw", sum(blocks.values()))
    spice.print_cpu("power")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, MeasureError) as error:
        print("power failed: %s" % error)
        sys.exit(1)

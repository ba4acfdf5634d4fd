# ------------------------------------------------------------------------------
# regulator.py    regulator, DAC and reference block bench
# ------------------------------------------------------------------------------

import re
import sys

import numpy as np

from benches import regulation, spice

# ring current as a resistor at the window ends (linear between)
RING_CURRENT = (2.5e-3, 5.0e-3)
LOCK_CODE = 256
TONE = 20e6
SUPPLY_LOW = 1.71
SUPPLY_HIGH = 1.89
SUPPLY_STEP = 0.005
SUPPLY_POINTS = 99               # down to 1.40 V
SUPPLY_STRIDES = (20, 5, 1)      # grid points per pass, coarse to fine
DROP = 0.01
EN_TIME = 10e-9
CHARGE_TIME = 150e-9
# A run of 500 ns reads settling times up to 440 ns exactly, because a
# reference still outside its band in the run's last tenth gives the run's
# length as a lower bound. The references' long tail is not needed here.
SETTLE_STOP = 500e-9
SETTLE_STEP = 1e-9

# jitter estimate: ring gain, carrier and a type-II loop
RING_GAIN = 2.1e9
CARRIER = 800e6
LOOP_BANDWIDTH = 3e6
NOISE_BAND = (1e4, 50e6)
NOISE_POINTS = (1e4, 1e5, 1e6, 3e6, 10e6, 20e6)


def bias_block(vdd="vdd"):
    return "xbias en charge %s 0 nbias pbias vrefhi vreflo bias\n" % vdd


def dac_block(code, vdd="vdd"):
    lines = []
    for k in range(9):
        level = "{vdd}" if (code >> k) & 1 else "0"
        lines.append("vd%d d%d 0 %s" % (k, k, level))
    lines.append("xdac %s vrefhi vreflo vdac %s 0 dac" % (" ".join("d%d" % k for k in range(9)), vdd))
    return "\n".join(lines) + "\n"


def ring_current(vreg, window):
    low, high = window
    share = np.clip((vreg - low) / (high - low), 0, 1)
    return RING_CURRENT[0] + share * (RING_CURRENT[1] - RING_CURRENT[0])


def load(name, node, vreg, current):
    # stand-in for the ring's average current at this vreg
    return "rring%s %s 0 %.6g\n" % (name, node, vreg / current)


# ---------------------------------------------------------------- decks

def window_deck(corner, current):
    deck = corner.preamble("window references and chain supply current at code %d" % LOCK_CODE)
    deck += "vdd vdd 0 {vdd}\nven en 0 {vdd}\nvch charge 0 0\n"
    deck += bias_block() + dac_block(LOCK_CODE)
    deck += "xldo en vdac nbias vreg vdd 0 ldo\n"
    deck += "iring vreg 0 %.6g\n" % current
    deck += """
.control
op
print v(vrefhi) v(vreflo) v(vdac) v(vreg) i(vdd)
.endc
.end
"""
    return deck


def loop_deck(corner, loads):
    deck = corner.preamble("regulator loop and rail rejection at three ring loads")
    deck += "vdd vdd 0 dc {vdd} ac 0\nven en 0 {vdd}\nvch charge 0 0\n"
    deck += bias_block()
    for k, (vdac, vreg, current) in enumerate(loads):
        deck += "vdac%d dac%d 0 dc %.4f ac 1\n" % (k, k, vdac)
        deck += "xldo%d en dac%d nbias reg%d vdd 0 ldo\n" % (k, k, k)
        deck += load(str(k), "reg%d" % k, vreg, current)
    real = " ".join("real(v(reg%d)) imag(v(reg%d))" % (k, k) for k in range(len(loads)))
    deck += """
.control
ac dec 50 100k 1g
wrdata {dir}/loop.dat {real}
alter vdd ac = 1
%s
ac dec 50 100k 1g
wrdata {dir}/rail.dat {real}
.endc
.end
""".format(dir=corner.dir, real=real) % "\n".join("alter vdac%d ac = 0" % k for k in range(len(loads)))
    return deck


def noise_deck(corner, code, current, path):
    """Deck text of the whole chain's .noise at vreg for one corner and code.

    Bias, DAC and regulator run from one rail with the ring's average current
    drawn by a resistor. The density (V/rtHz) from 10 kHz to 100 MHz is
    written to path by wrdata, and the rail's transfer to vrefhi and vreflo
    beside it (path with suffix .refs)."""
    deck = corner.preamble("chain output noise and reference rail rejection at code %d" % code)
    deck += "vdd vdd 0 dc {vdd} ac 1\nven en 0 {vdd}\nvch charge 0 0\n"
    deck += bias_block() + dac_block(code)
    deck += "xldo en vdac nbias vreg vdd 0 ldo\n"
    deck += "* stand-in for the ring's average current\n"
    deck += "iring vreg 0 %.6g\n" % current
    deck += """
.control
op
print v(vdac) v(vreg) v(vrefhi) v(vreflo)
ac dec 50 100k 1g
wrdata {refs} real(v(vrefhi)) imag(v(vrefhi)) real(v(vreflo)) imag(v(vreflo))
noise v(vreg) vdd dec 20 10k 100meg
setplot noise1
wrdata {path} onoise_spectrum
.endc
.end
""".format(path=path, refs=str(path) + ".refs")
    return deck


def dropout_deck(corner, vdac, vreg, current, supplies, path):
    deck = corner.preamble("regulator dropout at the top of the window and the largest load")
    deck += "vdd vdd 0 {vdd}\nven en 0 {vdd}\nvch charge 0 0\n"
    deck += bias_block()
    deck += "vdac vdac 0 %.4f\n" % vdac
    deck += "xldo en vdac nbias vreg vdd 0 ldo\n"
    deck += load("", "vreg", vreg, current)
    deck += ".control\n"
    for supply in supplies:
        deck += "alter vdd dc = %.4f\nop\nprint v(vreg) >> %s\n" % (supply, path)
    deck += ".endc\n.end\n"
    return deck


def dropout_points(corner, vdac, vreg, current, supplies, name):
    """vreg at each supply, one operating point each."""
    path = corner.dir / ("%s.txt" % name)
    path.unlink(missing_ok=True)
    spice.run(dropout_deck(corner, vdac, vreg, current, supplies, path), name, corner.dir)
    if not path.is_file():
        raise spice.SimError("missing %s" % path)
    found = re.findall(r"^v\(vreg\) = (\S+)$", path.read_text(), re.M)
    if len(found) != len(supplies):
        raise spice.SimError("%s: expected %d vreg values, found %d" % (name, len(supplies), len(found)))
    return dict(zip(supplies, (float(value) for value in found)))


def dropout_sweep(measure):
    """vreg against the supply on the 5 mV grid from SUPPLY_HIGH down to 1.40 V.

    measure(supplies, name) returns vreg at each of the supplies. Every grid
    point costs a full operating point, so a coarse pass takes every
    twentieth point (and the top two, for the slope, and the last), and each
    finer pass fills in the grid only below the last point still within
    DROP. The dropout edge is then the whole grid's, unless vreg dips below
    the level and recovers between two coarse points."""
    grid = [round(SUPPLY_HIGH - SUPPLY_STEP * k, 4) for k in range(SUPPLY_POINTS)]
    levels = {}
    for stride, previous in zip(SUPPLY_STRIDES, (None,) + SUPPLY_STRIDES):
        if previous is None:
            wanted = {0, 1, SUPPLY_POINTS - 1} | set(range(0, SUPPLY_POINTS, stride))
        else:
            target = levels[grid[0]] - DROP
            below = [k for k, supply in enumerate(grid) if supply in levels and levels[supply] < target]
            if not below:
                break
            wanted = set(range(max(below[0] - previous, 0), below[0], stride))
        supplies = [grid[k] for k in sorted(wanted) if grid[k] not in levels]
        if supplies:
            found = measure(supplies, "dropout_%d" % round(SUPPLY_STEP * stride * 1e3))
            if sorted(found) != sorted(supplies):
                raise regulation.RegulationError("vreg missing at some supplies of the dropout pass")
            levels.update(found)
    supplies = np.array(sorted(levels))
    output = np.array([levels[supply] for supply in supplies])
    return supplies, output


def settle_deck(corner, vreg, current):
    deck = corner.preamble("reference settling from bias enable with fast charge")
    # en and charge come from the logic: 1 kohm and 100 ps edges
    deck += "vdd vdd 0 {vdd}\n"
    deck += "ven enraw 0 pwl(0 0 {t0} 0 {t1} {{vdd}})\nrsen enraw en 1k\n".format(
        t0=EN_TIME, t1=EN_TIME + 100e-12)
    deck += "vch chraw 0 pwl(0 0 {t0} 0 {t1} {{vdd}} {t2} {{vdd}} {t3} 0)\nrsch chraw charge 1k\n".format(
        t0=EN_TIME, t1=EN_TIME + 100e-12, t2=EN_TIME + CHARGE_TIME, t3=EN_TIME + CHARGE_TIME + 100e-12)
    deck += bias_block() + dac_block(LOCK_CODE)
    deck += "xldo en vdac nbias vreg vdd 0 ldo\n"
    deck += load("", "vreg", vreg, current)
    deck += """
.options method=trap klu
.control
tran {step} {stop}
wrdata {dir}/settle.dat v(vrefhi) v(vreflo)
.endc
.end
""".format(dir=corner.dir, step=SETTLE_STEP, stop=SETTLE_STOP)
    return deck


# ---------------------------------------------------------------- reading

def complex_columns(path, count):
    freq, columns = spice.read_wrdata(path, 2 * count)
    return freq, [columns[2 * k] + 1j * columns[2 * k + 1] for k in range(count)]


def printed(log, names):
    values = []
    for name in names:
        found = re.findall(r"^%s = (\S+)$" % re.escape(name), log, re.M)
        if len(found) != 1:
            raise spice.SimError("expected one value of %s, found %d" % (name, len(found)))
        values.append(float(found[0]))
    return values


# ---------------------------------------------------------------- bench

def main():
    corner = spice.Corner()
    print("regulator bench at corner %s, vdd %.3g V, %.4g C" % (corner.name, corner.vdd, corner.temp))

    # window and chain power
    middle = 0.5 * sum(RING_CURRENT)
    log = spice.run(window_deck(corner, middle), "window", corner.dir)
    high, low, vdac, vreg, supply = printed(log, ["v(vrefhi)", "v(vreflo)", "v(vdac)", "v(vreg)", "i(vdd)"])
    gain = vreg / vdac
    window = (low * gain, high * gain)
    print("vrefhi %.4f V, vreflo %.4f V, vdac %.4f V, vreg %.4f V at code %d, regulator gain %.4f"
          % (high, low, vdac, vreg, LOCK_CODE, gain))
    spice.figure("vrefhi_v", high)
    spice.figure("vreflo_v", low)
    spice.figure("window_low_v", window[0])
    spice.figure("window_high_v", window[1])
    # the ring's current passes the regulator and is not the chain's own
    spice.figure("chain_power_mw", (-supply - middle) * corner.vdd * 1e3)

    # loop and rail rejection
    loads = [(v, v * gain, ring_current(v * gain, window)) for v in (low, 0.5 * (low + high), high)]
    spice.run(loop_deck(corner, loads), "loop", corner.dir)
    freq, closed = complex_columns(corner.dir / "loop.dat", len(loads))
    rail_freq, rail = complex_columns(corner.dir / "rail.dat", len(loads))
    widths, margins, rejections = [], [], []
    for (level, target, current), response, ripple in zip(loads, closed, rail):
        # the loop gain of a regulator with gain G is H / (G - H)
        crossing, margin = regulation.crossover(freq, regulation.loop_from_follower(response / gain))
        widths.append(regulation.bandwidth(freq, response))
        margins.append(margin)
        rejections.append(regulation.rejection_db(rail_freq, ripple, TONE))
        print("load %.2f mA at vreg %.3f V: crossover %.1f MHz, margin %.1f deg, closed loop %.1f MHz, rail %.1f dB"
              % (current * 1e3, target, crossing / 1e6, margin, widths[-1] / 1e6, rejections[-1]))
    spice.figure("bandwidth_mhz", min(widths) / 1e6)
    spice.figure("phase_margin_deg", min(margins))
    spice.figure("psrr_20mhz_db", min(rejections))

    # dropout at the window top
    rail_sweep, output = dropout_sweep(
        lambda supplies, name: dropout_points(corner, high, window[1], RING_CURRENT[1], supplies, name))
    edge = regulation.dropout(rail_sweep, output, DROP)
    print("vreg %.4f V at %.2f V supply, 10 mV dropout at %.4f V supply"
          % (output[-1], rail_sweep[-1], edge))
    spice.figure("headroom_mv", 1e3 * (SUPPLY_LOW - edge))

    # noise of the whole chain and reference rejection
    path = corner.dir / "noise.dat"
    spice.run(noise_deck(corner, LOCK_CODE, ring_current(vreg, window), path), "noise", corner.dir)
    nfreq, (density,) = spice.read_wrdata(path, 1)
    for point in NOISE_POINTS:
        level = np.exp(np.interp(np.log(point), np.log(nfreq), np.log(density)))
        print("vreg noise at %g Hz: %.1f nV/rtHz" % (point, level * 1e9))
    spice.figure("noise_nv", 1e9 * regulation.band_average_density(nfreq, density, 3e6, 50e6))
    jitter = regulation.loop_jitter(nfreq, density, RING_GAIN, CARRIER, LOOP_BANDWIDTH, *NOISE_BAND)
    print("chain jitter estimate at %.1f GHz/V, %.0f MHz type-II loop, %g Hz to %g Hz"
          % ((RING_GAIN / 1e9, LOOP_BANDWIDTH / 1e6) + NOISE_BAND))
    spice.figure("chain_jitter_ps", jitter * 1e12)
    rfreq, (ref_high, ref_low) = complex_columns(str(path) + ".refs", 2)
    spice.figure("ref_psrr_20mhz_db", min(regulation.rejection_db(rfreq, ref_high, TONE),
                                          regulation.rejection_db(rfreq, ref_low, TONE)))

    # reference settling
    spice.run(settle_deck(corner, vreg, ring_current(vreg, window)), "settle", corner.dir)
    time, (ref_high, ref_low) = spice.read_wrdata(corner.dir / "settle.dat", 2)
    # against the operating point, because the filters' last creep is far
    # slower than the run
    tolerance = 0.005 * (high - low)
    for name, series, final in (("vrefhi", ref_high, high), ("vreflo", ref_low, low)):
        error = np.interp(EN_TIME + 250e-9, time, series) - final
        print("%s 250 ns after enable: %+.2f mV from its operating point (%.2f mV allowed)"
              % (name, error * 1e3, tolerance * 1e3))
    try:
        settle = regulation.settle_time(time, [ref_high, ref_low], EN_TIME, tolerance,
                                        finals=[high, low])
    except regulation.RegulationError:
        # A reference still outside the band near the end of the run fails the
        # row with the run's length, which is a lower bound.
        settle = time[-1] - EN_TIME
        print("a reference is still outside the band at the end of the run: "
              "ref_settle_ns is the run length, a lower bound")
    spice.figure("ref_settle_ns", settle * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, regulation.RegulationError, OSError) as error:
        print("regulator bench failed: %s" % error)
        spice.print_cpu("regulator")
        sys.exit(1)
    spice.print_cpu("regulator")

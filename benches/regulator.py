# ------------------------------------------------------------------------------
# regulator.py    regulator, DAC and reference block bench
# ------------------------------------------------------------------------------

import sys

from benches import regulation, spice

# ring load points: vdac, stand-in current at that vreg
LOADS = [(1.0, 2.0e-3), (1.2, 3.5e-3), (1.4, 5.0e-3)]
MID_CODE = 256
TONE = 20e6
SUPPLY_LOW = 1.71
SUPPLY_HIGH = 1.89
WINDOW = 0.4
EN_TIME = 10e-9
CHARGE_TIME = 150e-9


def bias_block(vdd="vdd"):
    return "xbias en charge %s 0 nbias pbias vrefhi vreflo bias\n" % vdd


def dac_block(code):
    lines = []
    for k in range(9):
        level = "{vdd}" if (code >> k) & 1 else "0"
        lines.append("vd%d d%d 0 %s" % (k, k, level))
    lines.append("xdac %s vrefhi vreflo vdac vdd 0 dac" % " ".join("d%d" % k for k in range(9)))
    return "\n".join(lines) + "\n"


def load(name, node, vreg, current):
    # stand-in for the ring's average current at this vreg
    return "rring%s %s 0 %.6g\n" % (name, node, vreg / current)


def loop_deck(corner):
    deck = corner.preamble("regulator loop and rail rejection at three ring loads")
    deck += "vdd vdd 0 dc {vdd} ac 0\nven en 0 {vdd}\nvch charge 0 0\n"
    deck += bias_block()
    saves = []
    for k, (vdac, current) in enumerate(LOADS):
        deck += "vdac%d dac%d 0 dc %.4f ac 1\n" % (k, k, vdac)
        deck += "xldo%d en dac%d nbias reg%d vdd 0 ldo\n" % (k, k, k)
        deck += load(str(k), "reg%d" % k, vdac, current)
        saves.append(k)
    real = " ".join("real(v(reg%d)) imag(v(reg%d))" % (k, k) for k in saves)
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
""".format(dir=corner.dir, real=real) % "\n".join("alter vdac%d ac = 0" % k for k in saves)
    return deck


def noise_deck(corner):
    vdac, current = LOADS[1]
    deck = corner.preamble("regulator output noise and reference rail rejection at code %d" % MID_CODE)
    deck += "vdd vdd 0 dc {vdd} ac 1\nven en 0 {vdd}\nvch charge 0 0\n"
    deck += bias_block() + dac_block(MID_CODE)
    deck += "xldo en vdac nbias vreg vdd 0 ldo\n"
    deck += load("", "vreg", vdac, current)
    deck += """
.control
op
print v(vdac) v(vreg) v(vrefhi) v(vreflo)
ac dec 50 100k 1g
wrdata {dir}/refs.dat real(v(vrefhi)) imag(v(vrefhi)) real(v(vreflo)) imag(v(vreflo))
noise v(vreg) vdd dec 50 1meg 100meg
setplot noise1
wrdata {dir}/noise.dat onoise_spectrum
.endc
.end
""".format(dir=corner.dir)
    return deck


def dropout_deck(corner):
    vdac, current = LOADS[-1]
    deck = corner.preamble("regulator dropout at the top of the window and the largest load")
    deck += "vdd vdd 0 {vdd}\nven en 0 {vdd}\nvch charge 0 0\n"
    deck += bias_block()
    deck += "vdac vdac 0 %.4f\n" % vdac
    deck += "xldo en vdac nbias vreg vdd 0 ldo\n"
    deck += load("", "vreg", vdac, current)
    deck += """
.control
dc vdd {high} 1.4 -0.005
wrdata {dir}/dropout.dat v(vreg)
.endc
.end
""".format(dir=corner.dir, high=SUPPLY_HIGH)
    return deck


def settle_deck(corner):
    vdac, current = LOADS[1]
    deck = corner.preamble("reference settling from bias enable with fast charge")
    # en and charge come from the logic: 50 ohm and 100 ps edges
    deck += "vdd vdd 0 {vdd}\n"
    deck += "ven enraw 0 pwl(0 0 {t0} 0 {t1} {{vdd}})\nrsen enraw en 50\n".format(
        t0=EN_TIME, t1=EN_TIME + 100e-12)
    deck += "vch chraw 0 pwl(0 0 {t0} 0 {t1} {{vdd}} {t2} {{vdd}} {t3} 0)\nrsch chraw charge 50\n".format(
        t0=EN_TIME, t1=EN_TIME + 100e-12, t2=EN_TIME + CHARGE_TIME, t3=EN_TIME + CHARGE_TIME + 100e-12)
    deck += bias_block() + dac_block(MID_CODE)
    deck += "xldo en vdac nbias vreg vdd 0 ldo\n"
    deck += load("", "vreg", vdac, current)
    deck += """
.options method=trap
.control
tran 0.2n 1.2u
wrdata {dir}/settle.dat v(vrefhi) v(vreflo)
.endc
.end
""".format(dir=corner.dir)
    return deck


def complex_columns(path, count):
    freq, columns = spice.read_wrdata(path, 2 * count)
    return freq, [columns[2 * k] + 1j * columns[2 * k + 1] for k in range(count)]


def main():
    corner = spice.Corner()
    print("regulator bench at corner %s, vdd %.3g V, %.4g C" % (corner.name, corner.vdd, corner.temp))

    # loop and rail rejection
    spice.run(loop_deck(corner), "loop", corner.dir)
    freq, closed = complex_columns(corner.dir / "loop.dat", len(LOADS))
    rail_freq, rail = complex_columns(corner.dir / "rail.dat", len(LOADS))
    widths, margins, rejections = [], [], []
    for (vdac, current), response, ripple in zip(LOADS, closed, rail):
        crossing, margin = regulation.crossover(freq, regulation.loop_from_follower(response))
        widths.append(regulation.bandwidth(freq, response))
        margins.append(margin)
        rejections.append(regulation.rejection_db(rail_freq, ripple, TONE))
        print("load %.1f mA at vdac %.2f V: crossover %.1f MHz, margin %.1f deg, closed loop %.1f MHz, rail %.1f dB"
              % (current * 1e3, vdac, crossing / 1e6, margin, widths[-1] / 1e6, rejections[-1]))
    spice.figure("bandwidth_mhz", min(widths) / 1e6)
    spice.figure("phase_margin_deg", min(margins))
    spice.figure("psrr_20mhz_db", min(rejections))

    # dropout
    spice.run(dropout_deck(corner), "dropout", corner.dir)
    supply, (vreg,) = spice.read_wrdata(corner.dir / "dropout.dat", 1)
    edge = regulation.dropout(supply, vreg, 0.01)
    print("vreg %.4f V at %.2f V supply, 10 mV dropout at %.4f V supply" % (vreg[0], supply[0], edge))
    spice.figure("headroom_mv", 1e3 * (SUPPLY_LOW - edge))

    # noise and reference rejection
    spice.run(noise_deck(corner), "noise", corner.dir)
    nfreq, (density,) = spice.read_wrdata(corner.dir / "noise.dat", 1)
    spice.figure("noise_nv", 1e9 * regulation.band_average_density(nfreq, density, 3e6, 50e6))
    rfreq, (high, low) = complex_columns(corner.dir / "refs.dat", 2)
    spice.figure("ref_psrr_20mhz_db", min(regulation.rejection_db(rfreq, high, TONE),
                                          regulation.rejection_db(rfreq, low, TONE)))

    # reference settling
    spice.run(settle_deck(corner), "settle", corner.dir)
    time, (high, low) = spice.read_wrdata(corner.dir / "settle.dat", 2)
    print("vrefhi %.4f V, vreflo %.4f V" % (high[-1], low[-1]))
    settle = regulation.settle_time(time, [high, low], EN_TIME, 0.005 * WINDOW)
    spice.figure("ref_settle_ns", settle * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, regulation.RegulationError, OSError) as error:
        print("regulator bench failed: %s" % error)
        sys.exit(1)

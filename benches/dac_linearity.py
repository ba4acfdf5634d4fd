# ------------------------------------------------------------------------------
# dac_linearity.py    static transfer of the DAC over all 512 codes
# ------------------------------------------------------------------------------

import re
import sys

import numpy as np

from benches import regulation, spice

CODES = 512
BITS = 9
LOAD_VREG = 1.2
LOAD_CURRENT = 3.5e-3


def sweep_deck(corner):
    deck = corner.preamble("DAC operating-point sweep over all codes, loaded by the regulator")
    deck += "vdd vdd 0 {vdd}\nven en 0 {vdd}\nvch charge 0 0\n"
    deck += "xbias en charge vdd 0 nbias pbias vrefhi vreflo bias\n"
    for k in range(BITS):
        deck += "vd%d d%d 0 0\n" % (k, k)
    deck += "xdac %s vrefhi vreflo vdac vdd 0 dac\n" % " ".join("d%d" % k for k in range(BITS))
    deck += "xldo en vdac nbias vreg vdd 0 ldo\n"
    # stand-in for the ring's average current
    deck += "rring vreg 0 %.6g\n" % (LOAD_VREG / LOAD_CURRENT)
    deck += ".control\n"
    previous = 0
    for code in range(CODES):
        for k in range(BITS):
            bit = (code >> k) & 1
            if code == 0 or bit != (previous >> k) & 1:
                deck += "alter vd%d dc = %.4f\n" % (k, corner.vdd * bit)
        deck += "op\nprint v(vdac) >> %s\n" % (corner.dir / "levels.log")
        previous = code
    deck += ".endc\n.end\n"
    return deck


def read_levels(path):
    if not path.is_file():
        raise spice.SimError("missing %s" % path)
    values = re.findall(r"^v\(vdac\) = (\S+)$", path.read_text(), re.M)
    if len(values) != CODES:
        raise spice.SimError("expected %d DAC levels, found %d" % (CODES, len(values)))
    return np.array([float(v) for v in values])


def main():
    corner = spice.Corner()
    print("DAC sweep at corner %s, vdd %.3g V, %.4g C" % (corner.name, corner.vdd, corner.temp))
    (corner.dir / "levels.log").unlink(missing_ok=True)
    spice.run(sweep_deck(corner), "sweep", corner.dir)
    levels = read_levels(corner.dir / "levels.log")
    np.savetxt(corner.dir / "levels.txt", levels)
    print("code 0 at %.4f V, code 511 at %.4f V" % (levels[0], levels[-1]))
    dnl, inl, monotonic = regulation.linearity(levels)
    spice.figure("dnl_max_lsb", dnl)
    spice.figure("inl_max_lsb", inl)
    spice.figure("monotonic", 1 if monotonic else 0, "%d")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, regulation.RegulationError, OSError) as error:
        print("DAC bench failed: %s" % error)
        sys.exit(1)

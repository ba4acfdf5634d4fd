# ------------------------------------------------------------------------------
# dac_linearity.py    static transfer of the DAC over all 512 codes
# ------------------------------------------------------------------------------

import re
import sys

import numpy as np

from benches import regulation, spice

CODES = 512
BITS = 9
LOAD_VREG = 1.4
LOAD_CURRENT = 3.5e-3

# carry steps: each code is held for HOLD from START, and every one-code step
# across a major carry is judged over the reference cycle that follows it
CARRY_SEQUENCE = [127, 128, 127, 255, 256, 255, 383, 384, 383]
START = 20e-9
HOLD = 30e-9
CYCLE = 10e-9
EDGE = 100e-12
DRIVE = "1k"
ANCHOR = 256                     # code whose bias state starts every point

# bit drivers inside the DAC, as ngspice names the kit's devices
INVERTERS = ("m.xdac.xi%dn.msky130_fd_pr__nfet_01v8", "m.xdac.xi%dp.msky130_fd_pr__pfet_01v8")

STATE_NODE = re.compile(r"^(xbias\.[\w.]+|xldo\.[\w.]+|vrefhi|vreflo|nbias|pbias|vdac|vreg) = (\S+)$", re.M)


def static_deck(corner, title):
    deck = corner.preamble(title)
    deck += ".option klu\n"
    deck += "vdd vdd 0 {vdd}\nven en 0 {vdd}\nvch charge 0 0\n"
    deck += "xbias en charge vdd 0 nbias pbias vrefhi vreflo bias\n"
    for k in range(BITS):
        deck += "vd%d d%d 0 0\n" % (k, k)
    deck += "xdac %s vrefhi vreflo vdac vdd 0 dac\n" % " ".join("d%d" % k for k in range(BITS))
    deck += "xldo en vdac nbias vreg vdd 0 ldo\n"
    # stand-in for the ring's average current
    deck += "rring vreg 0 %.6g\n" % (LOAD_VREG / LOAD_CURRENT)
    return deck


def driver_guess(code, vdd, previous=None):
    """alter lines that give each bit's inverter its settled drain and gate
    voltages as the starting point of the next operating point (only the bits
    that changed since previous)."""
    lines = []
    for k in range(BITS):
        bit = (code >> k) & 1
        if previous is not None and bit == (previous >> k) & 1:
            continue
        # vds, vgs, vbs of the n and p device, in their own polarity
        if bit:
            guesses = ((0.0, vdd), (-vdd, 0.0))
        else:
            guesses = ((vdd, 0.0), (0.0, -vdd))
        for device, (vds, vgs) in zip(INVERTERS, guesses):
            lines.append("alter @%s[ic] = [ %.4f %.4f 0 ]\n" % (device % k, vds, vgs))
    return "".join(lines)


def start_deck(corner, anchors, path):
    deck = static_deck(corner, "DAC operating points of bias and regulator at the anchor codes")
    deck += ".control\n"
    for code in anchors:
        deck += "".join("alter vd%d dc = %.4f\n" % (k, corner.vdd * ((code >> k) & 1)) for k in range(BITS))
        deck += driver_guess(code, corner.vdd)
        # to a file of its own, because the log mixes in the solver's notes
        deck += "op\necho state at code %d >> %s\nprint all >> %s\n" % (code, path, path)
    deck += ".endc\n.end\n"
    return deck


def start_states(log, anchors):
    """Node voltages of the bias and the regulator at each anchor code, from
    printed operating points."""
    states = {}
    parts = re.split(r"^state at code (\d+)$", log, flags=re.M)
    for code, text in zip(parts[1::2], parts[2::2]):
        found = STATE_NODE.findall(text)
        names = [name for name, _ in found]
        if "vrefhi" not in names or "vreflo" not in names or not any(n.startswith("xbias.") for n in names):
            raise spice.SimError("the operating point at code %s holds no bias node voltages" % code)
        states[int(code)] = [(name, float(value)) for name, value in found]
    if sorted(states) != sorted(anchors):
        raise spice.SimError("bias states found at codes %s, wanted %s" % (sorted(states), sorted(anchors)))
    return states


def sweep_deck(corner, state, codes, path):
    """Operating points at codes, each started from the node sets in state
    and from the settled bit drivers of its code."""
    deck = static_deck(corner, "DAC operating points at codes %d to %d, loaded by the regulator"
                       % (codes[0], codes[-1]))

    # From a cold start every operating point takes hundreds of Newton steps
    # of gmin stepping. Node sets at the bias and regulator state of one code
    # and the bit inverters' own voltages at each code bring that to about
    # ten at every corner. Without the inverters' guess the points at ff and
    # -40 C fall back to gmin stepping even at the anchor code. Node sets on
    # the ladder itself stop the convergence. The tighter tolerance puts each
    # level on the same fully converged value.
    if not state:
        raise spice.SimError("the sweep needs the bias state of its anchor code")
    deck += "".join(".nodeset v(%s)=%.9g\n" % item for item in state)
    deck += ".option reltol=1e-5\n"
    deck += ".control\n"
    previous = None
    for code in codes:
        for k in range(BITS):
            bit = (code >> k) & 1
            if previous is None or bit != (previous >> k) & 1:
                deck += "alter vd%d dc = %.4f\n" % (k, corner.vdd * bit)
        deck += driver_guess(code, corner.vdd, previous)
        # Every op keeps its plot, and each later op walks them all, so the
        # plot goes once its level is printed. Kept, they make 512 points
        # cost about four times the CPU.
        deck += "op\nprint v(vdac) >> %s\ndestroy all\n" % path
        previous = code
    deck += ".endc\n.end\n"
    return deck


def anchor_state(corner):
    """Bias and regulator node voltages at ANCHOR, from a cold operating point."""
    states_path = corner.dir / "states.log"
    states_path.unlink(missing_ok=True)
    spice.run(start_deck(corner, [ANCHOR], states_path), "start", corner.dir)
    if not states_path.is_file():
        raise spice.SimError("missing %s" % states_path)
    return start_states(states_path.read_text(), [ANCHOR])[ANCHOR]


def sweep(corner, state, path):
    """vdac at every code, in code order, one operating point each, all in
    one deck started from the anchor's state."""
    log = spice.run(sweep_deck(corner, state, list(range(CODES)), path), "sweep", corner.dir)
    print("%d of %d operating points fell back to gmin stepping"
          % (spice.gmin_steps(log, corner.dir / "sweep.err"), CODES))
    return read_levels(path)


def carry_deck(corner, path, state):
    vdd = corner.vdd
    # KLU gives the same waveforms for about a seventh less CPU
    lines = [corner.preamble("DAC major-carry steps driven like the logic").rstrip(),
             ".option method=trap klu",
             "vdd vdd 0 {vdd}", "ven en 0 {vdd}", "vch charge 0 0",
             "xbias en charge vdd 0 nbias pbias vrefhi vreflo bias",
             "",
             "* every bit from one clock edge: 1 kohm drivers, 100 ps edges"]
    for k in range(BITS):
        points = [(0.0, vdd * ((CARRY_SEQUENCE[0] >> k) & 1))]
        for n in range(1, len(CARRY_SEQUENCE)):
            at = START + n * HOLD
            before = vdd * ((CARRY_SEQUENCE[n - 1] >> k) & 1)
            after = vdd * ((CARRY_SEQUENCE[n] >> k) & 1)
            if before != after:
                points += [(at, before), (at + EDGE, after)]
        pwl = " ".join("%.6g %.6g" % point for point in points)
        lines += ["vd%d d%d_s 0 pwl(%s)" % (k, k, pwl), "rd%d d%d_s d%d %s" % (k, k, k, DRIVE)]
    lines += ["xdac %s vrefhi vreflo vdac vdd 0 dac" % " ".join("d%d" % k for k in range(BITS)),
              "xldo en vdac nbias vreg vdd 0 ldo",
              "* stand-in for the ring's average current",
              "rring vreg 0 %.6g" % (LOAD_VREG / LOAD_CURRENT),
              "",
              "* first operating point from the anchor's state"]
    lines += [".nodeset v(%s)=%.9g" % item for item in state]
    lines += ["",
              ".control",
              driver_guess(CARRY_SEQUENCE[0], vdd).rstrip(),
              "tran 10p %g 0 20p" % (START + len(CARRY_SEQUENCE) * HOLD),
              "wrdata %s v(vdac) v(vrefhi) v(vreflo)" % path,
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def carry_glitch(time, vdac, lsb):
    """Worst distance of vdac from its level before each one-code carry step,
    over the reference cycle after the step, in codes; with each step's value."""
    steps = []
    for n in range(1, len(CARRY_SEQUENCE)):
        if abs(CARRY_SEQUENCE[n] - CARRY_SEQUENCE[n - 1]) != 1:
            continue
        at = START + n * HOLD
        before = regulation.level_before(time, vdac, at, 5e-9)
        excursion = regulation.step_excursion(time, vdac, at, at + CYCLE, before, lsb)
        steps.append((CARRY_SEQUENCE[n - 1], CARRY_SEQUENCE[n], excursion))
    if not steps:
        raise regulation.RegulationError("the sequence holds no one-code carry step")
    return max(step[2] for step in steps), steps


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
    state = anchor_state(corner)
    levels = sweep(corner, state, corner.dir / "levels.log")
    np.savetxt(corner.dir / "levels.txt", levels)
    print("code 0 at %.4f V, code 511 at %.4f V" % (levels[0], levels[-1]))
    dnl, inl, monotonic = regulation.linearity(levels)
    spice.figure("dnl_max_lsb", dnl)
    spice.figure("inl_max_lsb", inl)
    spice.figure("monotonic", 1 if monotonic else 0, "%d")

    # carry glitch against the mean code step of the sweep
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    path = corner.dir / "carry.dat"
    path.unlink(missing_ok=True)
    spice.run(carry_deck(corner, path, state), "carry", corner.dir, timeout=1800)
    time, (vdac, high, low) = spice.read_wrdata(path, 3)
    worst, steps = carry_glitch(time, vdac, lsb)
    for first, second, excursion in steps:
        print("%d to %d: vdac moves up to %.2f codes in the cycle after the step" % (first, second, excursion))
    print("vrefhi moves %.2f mV and vreflo %.2f mV peak-to-peak over the carry run"
          % (1e3 * np.ptp(high[time > START]), 1e3 * np.ptp(low[time > START])))
    spice.figure("carry_glitch_codes", worst)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, regulation.RegulationError, OSError) as error:
        print("DAC bench failed: %s" % error)
        spice.print_cpu("dac_linearity")
        sys.exit(1)
    spice.print_cpu("dac_linearity")

# ------------------------------------------------------------------------------
# phases.py    deck of the ring core with buffered phases
# ------------------------------------------------------------------------------

DRIVE_OHMS = 1000
EDGE = 100e-12

# counter clock input, a NAND2 gate: matched dummy on the other seven phases
COUNTER_INPUT = [
    "sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    "sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
]
# the 2 um input gates of samplers k and k+4 together
SAMPLER_INPUTS = "sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58"


def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def level_source(name, node, vdd, steps):
    """Logic-level driver through DRIVE_OHMS, stepping at the given times.

    steps is a list of (time, level 0 or 1), the first at time 0."""
    if not steps or steps[0][0] != 0:
        raise ValueError("the first step of %s must be at time 0" % name)
    if all(level == steps[0][1] for _, level in steps):
        return ["v%s %s_s 0 %g" % (name, node, vdd * steps[0][1]),
                "r%s %s_s %s %d" % (name, node, node, DRIVE_OHMS)]
    points = ["0 %g" % (vdd * steps[0][1])]
    for (time, level), (_, before) in zip(steps[1:], steps[:-1]):
        if level != before:
            points += ["%.6gp %g" % (time * 1e12, vdd * before),
                       "%.6gp %g" % ((time + EDGE) * 1e12, vdd * level)]
    return ["v%s %s_s 0 pwl(%s)" % (name, node, " ".join(points)),
            "r%s %s_s %s %d" % (name, node, node, DRIVE_OHMS)]


def core(corner, code, bands, samplers="dummy", counter="dummy", start=0.2e-9, rails=None):
    """Bias, DAC at code, regulator, ring and eight loaded buffers.

    bands is a list of (time, band). samplers is "dummy" (gate loads) or
    "real" (eight saff on the net ref, which the caller must drive).
    counter is "dummy" (gate loads on every phase) or "real" (the counter on
    clk0 with ref and cnt_en, which the caller must drive, and dummies on the
    other seven). rails maps bias, dac, ldo, clkbuf, saff and counter to
    their own supply nets, which the caller must drive, and then the ring
    current is read in the source vring. Nets: vdd, vreg, ph0..ph7, clk0..clk7."""
    vdd = corner.vdd
    rail = dict.fromkeys(("bias", "dac", "ldo", "clkbuf", "saff", "counter"), "vdd")
    rail.update(rails or {})
    ring_supply = "vreg_ring" if rails else "vreg"
    lines = [
        "* ---------------------------------------------------------------- supply",
        "vdd vdd 0 %g" % vdd,
        "",
        "* ---------------------------------------------------------------- controls",
    ]
    lines += level_source("en", "bias_en", vdd, [(0, 1)])
    lines += level_source("ch", "charge", vdd, [(0, 0)])
    lines += level_source("le", "ldo_en", vdd, [(0, 1)])
    lines += level_source("st", "start", vdd, [(0, 1), (start, 0)])
    for k, level in enumerate(bits(code, 9)):
        lines += level_source("d%d" % k, "d%d" % k, vdd, [(0, level)])
    for k in range(5):
        lines += level_source("b%d" % k, "band%d" % k, vdd,
                              [(time, bits(band, 5)[k]) for time, band in bands])
    lines += [
        "",
        "* ---------------------------------------------------------------- blocks",
        "xbias bias_en charge %s 0 nbias pbias vrefhi vreflo bias" % rail["bias"],
        "xdac d0 d1 d2 d3 d4 d5 d6 d7 d8 vrefhi vreflo vdac %s 0 dac" % rail["dac"],
        "xldo ldo_en vdac nbias vreg %s 0 ldo" % rail["ldo"],
        "xring %s 0 start band0 band1 band2 band3 band4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring" % ring_supply,
    ]
    if rails:
        lines.append("vring vreg vreg_ring 0")
    lines += ["xbuf%d ph%d clk%d %s 0 clkbuf" % (k, k, k, rail["clkbuf"]) for k in range(8)]
    lines += ["", "* ---------------------------------------------------------------- phase loads",
              "* spines (wire estimate)"]
    lines += ["cspine%d clk%d 0 60f" % (k, k) for k in range(8)]
    if samplers == "real":
        lines += ["xsaff%d clk%d clk%d ref q%d %s 0 saff" % (k, k, (k + 4) % 8, k, rail["saff"]) for k in range(8)]
        lines += ["* sampler outputs to the logic (wire estimate)"]
        lines += ["cq%d q%d 0 10f" % (k, k) for k in range(8)]
    elif samplers == "dummy":
        lines += ["* inputs of samplers k and k+4"]
        lines += ["xsin%d 0 clk%d 0 0 %s" % (k, k, SAMPLER_INPUTS) for k in range(8)]
    else:
        raise ValueError("samplers must be dummy or real")
    if counter not in ("dummy", "real"):
        raise ValueError("counter must be dummy or real")
    lines += ["* counter input or its dummy"]
    for k in range(8):
        if k == 0 and counter == "real":
            lines.append("xcount clk0 ref cnt_en cnt0 cnt1 cnt2 cnt3 cnt4 %s 0 counter" % rail["counter"])
        else:
            lines += ["xcin%d 0 clk%d 0 0 %s" % (k, k, COUNTER_INPUT[0]),
                      "xcip%d vdd clk%d vdd vdd %s" % (k, k, COUNTER_INPUT[1])]
    lines.append("")
    return lines

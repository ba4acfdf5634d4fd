# ------------------------------------------------------------------------------
# phases.py    decks of the ring core and its clock loads
# ------------------------------------------------------------------------------

DRIVE_OHMS  = 1000
EDGE        = 100e-12
SPINE       = 60e-15      # clock spine, wire estimate
OUTPUT_WIRE = 10e-15      # sampler output route, wire estimate

CHAIN = ("bias", "dac", "ldo", "ring", "clkbuf")
RAILS = ("bias", "dac", "ldo", "clkbuf", "saff", "counter")

# input pair of a sampler, one gate of it on each of clk k and clk k+4
SAMPLER_INPUT = "sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58"

# clock input of the counter's NAND2 on clk0, matched dummy on the others
COUNTER_INPUT = [
    "sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    "sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
]


def rule(title):
    return "* " + "-" * 64 + " " + title


def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def _rails(rails):
    rail = dict.fromkeys(RAILS, "vdd")
    rail.update(rails or {})
    return rail


# ---------------------------------------------------------------- supplies and controls

def supplies(vdd, rails=(), ac=False):
    """The vdd source, with an AC input for .noise, and a source for each extra rail."""
    lines = [rule("supplies"),
             "vdd vdd 0 %s" % (("dc %g ac 1" % vdd) if ac else "%g" % vdd)]
    # a rail whose name starts with v names its own source, so i(vddl) reads it
    lines += ["%s %s 0 %g" % (net if net.startswith("v") else "v" + net, net, vdd) for net in rails]
    return lines + [""]


def level_source(name, node, vdd, steps, edge=EDGE):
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
                       "%.6gp %g" % ((time + edge) * 1e12, vdd * level)]
    return ["v%s %s_s 0 pwl(%s)" % (name, node, " ".join(points)),
            "r%s %s_s %s %d" % (name, node, node, DRIVE_OHMS)]


def _steps(value):
    if hasattr(value, "__iter__"):
        return [(time, int(level)) for time, level in value]
    return [(0, int(value))]


def controls(vdd, code=None, band=None, enable=1, charge=0, regulator=1,
             start=((0, 1), (0.2e-9, 0)), edge=EDGE):
    """Logic-level drivers of the block controls.

    Each control is a constant or a list of (time, value) steps from time 0,
    and None leaves its driver out. code is the 9-bit DAC word on d0..d8 and
    band the 5-bit band word on band0..band4. Sources are named ven, vch,
    vle, vst, vd0..vd8 and vb0..vb4, for alter."""
    lines = [rule("controls")]
    for name, node, value in (("en", "bias_en", enable), ("ch", "charge", charge),
                              ("le", "ldo_en", regulator), ("st", "start", start)):
        if value is not None:
            lines += level_source(name, node, vdd, _steps(value), edge)
    for prefix, node, word, count in (("d", "d", code, 9), ("b", "band", band, 5)):
        if word is None:
            continue
        steps = _steps(word)
        for k in range(count):
            lines += level_source("%s%d" % (prefix, k), "%s%d" % (node, k), vdd,
                                  [(time, bits(value, count)[k]) for time, value in steps], edge)
    return lines + [""]


# ---------------------------------------------------------------- blocks

def blocks(upto="clkbuf", rails=None, ring_probe=False):
    """Bias, DAC, regulator, ring and the eight clock buffers, cut after upto.

    rails maps a block to its own supply net, which the caller must drive.
    ring_probe puts the 0 V source vring in the ring supply. Nets: bias_en,
    charge, ldo_en, start, d0..d8, band0..band4, vrefhi, vreflo, vdac,
    nbias, vreg, ph0..ph7, clk0..clk7."""
    if upto not in CHAIN:
        raise ValueError("blocks end at one of %s" % ", ".join(CHAIN))
    rail = _rails(rails)
    ring_supply = "vreg_ring" if ring_probe else "vreg"
    cards = {
        "bias":   ["xbias bias_en charge %s 0 nbias pbias vrefhi vreflo bias" % rail["bias"]],
        "dac":    ["xdac d0 d1 d2 d3 d4 d5 d6 d7 d8 vrefhi vreflo vdac %s 0 dac" % rail["dac"]],
        "ldo":    ["xldo ldo_en vdac nbias vreg %s 0 ldo" % rail["ldo"]],
        "ring":   ["xring %s 0 start band0 band1 band2 band3 band4"
                   " ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring" % ring_supply],
        "clkbuf": ["xbuf%d ph%d clk%d %s 0 clkbuf" % (k, k, k, rail["clkbuf"]) for k in range(8)],
    }
    if ring_probe:
        cards["ring"].append("vring vreg vreg_ring 0")
    lines = [rule("blocks")]
    for name in CHAIN[:CHAIN.index(upto) + 1]:
        lines += cards[name]
    return lines + [""]


# ---------------------------------------------------------------- clock loads

def loads(samplers="dummy", counter="dummy", ref="ref", outputs="q",
          output_wire=OUTPUT_WIRE, rails=None):
    """The loads of clk0..clk7: spine, samplers k and k+4, counter input.

    samplers is "dummy" (their input gates) or "real" (eight saff clocked by
    ref, with outputs named outputs0..outputs7 and output_wire on each, None
    for none). counter is "dummy" (its clock input on clk0) or "real" (the
    counter on clk0 with ref, cnt_en and cnt0..cnt4). Every other phase
    carries a matched dummy of the counter input."""
    if samplers not in ("dummy", "real"):
        raise ValueError("samplers must be dummy or real")
    if counter not in ("dummy", "real"):
        raise ValueError("counter must be dummy or real")
    rail = _rails(rails)
    lines = [rule("clock loads"), "* spines (wire estimate)"]
    lines += ["cspine%d clk%d 0 %gf" % (k, k, SPINE * 1e15) for k in range(8)]
    if samplers == "real":
        lines += ["xsaff%d clk%d clk%d %s %s%d %s 0 saff" % (k, k, (k + 4) % 8, ref, outputs, k, rail["saff"])
                  for k in range(8)]
        if output_wire is not None:
            lines += ["* sampler outputs to the logic (wire estimate)"]
            lines += ["c%s%d %s%d 0 %gf" % (outputs, k, outputs, k, output_wire * 1e15) for k in range(8)]
    else:
        lines += ["* input gates of samplers k and k+4"]
        for k in range(8):
            lines += ["xsip%d 0 clk%d 0 0 %s" % (k, k, SAMPLER_INPUT),
                      "xsin%d 0 clk%d 0 0 %s" % (k, k, SAMPLER_INPUT)]
    lines += ["* counter clock input or its dummy"]
    for k in range(8):
        if k == 0 and counter == "real":
            lines.append("xcount clk0 %s cnt_en cnt0 cnt1 cnt2 cnt3 cnt4 %s 0 counter" % (ref, rail["counter"]))
        else:
            lines += ["xcin%d 0 clk%d 0 0 %s" % (k, k, COUNTER_INPUT[0]),
                      "xcip%d vdd clk%d vdd vdd %s" % (k, k, COUNTER_INPUT[1])]
    return lines + [""]


# ---------------------------------------------------------------- running core

def core(corner, code, bands, samplers="dummy", counter="dummy", start=0.2e-9, rails=None):
    """Bias, DAC at code, regulator, ring and eight loaded buffers, running.

    bands is a list of (time, band). samplers and counter are as in loads,
    with the reference on the net ref, which the caller must drive. rails
    maps bias, dac, ldo, clkbuf, saff and counter to their own supply nets,
    which the caller must drive, and then the ring current is read in the
    source vring. start is the release of the held ring, or None for a deck
    started at a running point, whose start input stays low."""
    vdd = corner.vdd
    lines = supplies(vdd)
    lines += controls(vdd, code, bands, start=0 if start is None else [(0, 1), (start, 0)])
    lines += blocks(rails=rails, ring_probe=bool(rails))
    lines += loads(samplers, counter, rails=rails)
    return lines

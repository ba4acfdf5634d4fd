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


# ---------------------------------------------------------------- held logic levels

# bias and regulator enabled, charge low, the bias timer run out and every
# enable switch on
BIAS_HELD      = {"enb": 0, "chf": 1, "chb": 0, "dly": 1, "cdb": 0, "cdf": 1, "tmr": 1,
                  "tmb": 0, "tdone": 1, "gmid": 1, "gear": 0, "gearb": 1, "gd": 0,
                  "sus": 0, "hits": 0, "lits": 0}
REGULATOR_HELD = {"enb": 0, "asg": 0, "asp": 1, "asx": 0, "tsw": 0, "cssw": 0}

# start high holds ph0 and ph7 low and pulls ph4 to ph6 up to vreg
RING_HELD_HIGH = (4, 5, 6)

# sampler nodes with its clock low: both sides precharged, set and reset off
SAMPLER_HELD   = {"sn": 1, "rn": 1, "dn": 1, "dp": 1, "set": 0, "rst": 0, "q_a": 1, "qb_a": 1}


def held_levels(vdd, code=None, enabled=False, ring_held=False, reference_low=False,
                samplers=False, counter=False):
    """Node voltages of the blocks' logic nodes in a known held state, as
    guesses for .nodeset.

    code sets the DAC's bit inverters (xdac.e0..e8). enabled gives the bias
    and regulator enabled and settled, ring_held the clock buffers of a ring
    held by start, reference_low the reference buffer (refpad, refclk) with
    its input low. samplers gives the eight saff of loads() with their clock
    low, their latches left to the solver. counter gives the counter of
    loads() with cnt_en low, both internal clocks low and every flop holding
    a one, the word that a cold operating point settles to at tt and ss."""
    levels = {}
    if code is not None:
        if not 0 <= code < 512:
            raise ValueError("DAC code %d is outside 0 to 511" % code)
        levels.update({"xdac.e%d" % k: vdd * (1 - bit) for k, bit in enumerate(bits(code, 9))})
    if enabled:
        levels.update({"xbias." + node: vdd * level for node, level in BIAS_HELD.items()})
        levels.update({"xldo." + node: vdd * level for node, level in REGULATOR_HELD.items()})
    if ring_held:
        for k in range(8):
            high = k in RING_HELD_HIGH
            levels["clk%d" % k] = vdd * high
            levels["xbuf%d.mid" % k] = vdd * (not high)
    if reference_low:
        levels.update({"refpad": 0.0, "refclk": 0.0, "xrefbuf.mid": vdd})
    if samplers:
        for k in range(8):
            levels.update({"xsaff%d.%s" % (k, node): vdd * level for node, level in SAMPLER_HELD.items()})
    if counter:
        levels.update(counter_held(vdd))
    return levels


def counter_held(vdd):
    """Counter nodes with cnt_en low and every flop holding a one."""
    return counter_state(vdd)


def counter_state(vdd, count=31, capture=31, synchroniser=(1, 1, 1), reference=0):
    """Counter nodes with cnt_en low, both internal clocks low, count in the
    count register, capture in the capture register, synchroniser on s1, s2
    and s3 and the reference at the given level.

    Each TSPC output and its keeper form a latch, which holds either level,
    so the held words are a choice. With both clocks low every stage's y node
    is precharged and its x node is the inverse of its data input. A stack
    node between two gates is given only where the gates below it are on."""
    for name, word in (("count", count), ("capture", capture)):
        if not 0 <= word < 32:
            raise ValueError("%s word %d is outside 0 to 31" % (name, word))
    if len(synchroniser) != 3 or any(level not in (0, 1) for level in synchroniser):
        raise ValueError("the synchroniser needs three levels of 0 or 1")
    if reference not in (0, 1):
        raise ValueError("the reference level must be 0 or 1")
    q = bits(count, 5)
    state = {}

    # clock gate off, capture clock low
    state.update({"ckb": 1, "ck": 0, "enb": 1, "ckn": 0, "gclkb": 1, "gclk": 0})

    # toggle data and carries of the count word
    carries = [int(all(q[:k])) for k in range(5)]
    state.update({"qn%d" % k: 1 - q[k] for k in range(5)})
    state.update({"d%d" % k: q[k] ^ carries[k] for k in range(1, 5)})
    state.update({"c%db" % k: 1 - carries[k] for k in range(2, 5)})
    state.update({"c%d" % k: carries[k] for k in range(2, 5)})
    state["s3n"] = 1 - synchroniser[2]
    for k in range(2, 5):
        for node in range(k - 1):
            if all(q[node + 1:k]):
                state["c%d_%d" % (k, node)] = 0

    # stage, its output, the output's level and its data input level
    inputs = (reference,) + tuple(synchroniser[:2])
    stages = ([("b0", "q0", q[0], 1 - q[0])]
              + [("b%d" % k, "q%d" % k, q[k], q[k] ^ carries[k]) for k in range(1, 5)]
              + [("s%d" % (k + 1), "s%d" % (k + 1), level, inputs[k]) for k, level in enumerate(synchroniser)]
              + [("r%d" % k, None, bit, q[k]) for k, bit in enumerate(bits(capture, 5))])
    for stage, output, level, data in stages:
        state.update({stage + "_qb": 1 - level, stage + "_y": 1, stage + "_e": 0, stage + "_x": 1 - data})
        if not data:
            state[stage + "_a"] = 1
        if output:
            state[output] = level

    levels = {"xcount." + node: vdd * level for node, level in state.items()}
    levels.update({"cnt%d" % k: vdd * bit for k, bit in enumerate(bits(capture, 5))})
    return levels


def nodeset_cards(levels):
    """.nodeset cards for a map of node to volts, in node order."""
    return [".nodeset v(%s)=%.6g" % (node, levels[node]) for node in sorted(levels)]

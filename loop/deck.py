# ------------------------------------------------------------------------------
# deck.py    ngspice deck of the whole transistor loop
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

from benches import phases
from benches.running import (GUIDED_NODES, LOAD_EXPONENT, REGULATOR_NODES, START_RELEASE_NS,
                             regulator_deck, ring_load_deck)

# d_cosim vector bits, LSB first, as laid out in loop/cosim.sv
SENSED = ["tdc_q%d" % k for k in range(8)] + ["cnt%d" % k for k in range(5)]
FROM_ANALOG = ["ref_logic", "rst_n"] + SENSED + ["boot_clk", "step_gains"]
TO_ANALOG = (["bias_en", "charge", "ldo_en", "ring_start", "cnt_en"]
             + ["band%d" % k for k in range(5)]
             + ["d%d" % k for k in range(9)]
             + ["locked", "fault"])

# traced only: release flag and the low ten bits of the filter level (four
# fractional), because the d_cosim output vector holds at most 32 bits
LEVEL_BITS = 10
PROBES = ["fine"] + ["level%d" % k for k in range(LEVEL_BITS)]

# analog nets written for the measurements, in wrdata column order; the
# alignment deck adds the sampler outputs and the ring's supply current
SAVED = ["refpad", "refclk", "clk0", "vreg"]
SAMPLERS = ["tdc_q%d" % k for k in range(8)]
RING_CURRENT = "i(vring)"

# Nodes held by a voltage source take no .ic, because KLU has no matrix
# entry to set them with.
SOURCE_NODES = ({"vdd", "refsrc", "rstsrc", "bootsrc", "startsrc", "gainsrc"}
                | {"drv_" + name for name in TO_ANALOG})

# The bench drives the ring's start input as the start-up sequence leaves it
# (held at the operating point, released 0.2 ns in), so the logic's own
# start output only sees its route.
NETS = {"ring_start": "start_logic"}

# event nodes written to the VCD file
TRACED = (["dig_" + name for name in TO_ANALOG + PROBES]
          + ["dig_" + name for name in FROM_ANALOG])


def preset_pattern(band, code):
    """Logic outputs of the fine loop in lock at the preset codes, LSB first."""
    bits = {"bias_en": 1, "ldo_en": 1, "locked": 1}
    bits.update({"band%d" % k: (band >> k) & 1 for k in range(5)})
    bits.update({"d%d" % k: (code >> k) & 1 for k in range(9)})
    return sum(bits.get(name, 0) << index for index, name in enumerate(TO_ANALOG))


@dataclass
class Timing:
    """Delays of the logic around the analog blocks."""

    clock_tree_ns: float = 0.5      # reference pad to the logic's flops
    clk_to_q_ns:   float = 0.35     # logic flop to its output pin
    edge_ps:       float = 100.0    # logic output edges
    drive_ohm:     float = 1000.0   # logic output resistance
    pin_ff:        float = 3.0      # logic input route


def reference_edges(first_ns, stop_ns, period_ns=10.0, step_cycle=0, step_ps=0.0):
    """Rising reference edges from first_ns, with every edge from number
    step_cycle on (the first edge is number 1) late by step_ps."""
    if period_ns <= 0 or stop_ns <= first_ns:
        raise ValueError("reference needs a positive period and a run past its first edge")
    edges = []
    index = 1
    while True:
        time = first_ns + (index - 1) * period_ns
        if step_cycle > 0 and index >= step_cycle:
            time += step_ps * 1e-3
        if time > stop_ns:
            return edges
        edges.append(time)
        index += 1


def reference_pwl(edges_ns, vdd, period_ns=10.0, edge_ps=100.0):
    """PWL points of a reference with the given rising edges, low before the first."""
    if not edges_ns:
        raise ValueError("reference has no edge")
    high = period_ns / 2
    points = ["0 0"]
    for time in edges_ns:
        points += ["%.6gn 0" % time, "%.6gn %.4g" % (time + edge_ps * 1e-3, vdd),
                   "%.6gn %.4g" % (time + high, vdd),
                   "%.6gn 0" % (time + high + edge_ps * 1e-3)]
    return "pwl(%s)" % " ".join(points)


def snapshot_cards(voltages):
    """.ic cards that start a deck from the node voltages of another run's end."""
    nodes = sorted(n for n in voltages if n not in SOURCE_NODES)
    if "vreg" not in nodes or not any(n.startswith("xring.") for n in nodes):
        raise ValueError("snapshot holds no regulator or ring nodes")
    return [".ic v(%s)=%.9g" % (n, voltages[n]) for n in nodes]


@dataclass
class LoopDeck:
    vdd:            float
    band:           int
    code:           int
    start_levels:   dict            # regulator node voltages at time zero (.ic)
    ref_edges_ns:   list            # rising reference edges; the first one releases the logic
    stop_ns:        float
    so_path:        str = ""        # empty for the alignment deck, with the logic held at the preset
    snapshot:       dict = None     # every node at the end of an alignment run, which this deck continues
    raw_path:       str = ""        # alignment deck: every node written here for the next deck's snapshot
    step_gains:     bool = False    # the logic boots with the step run's registers
    step_ps:        float = 25.0
    boot_cycles:    int = 64        # the controller is released after 54
    boot_period_ps: float = 100.0
    timing:         Timing = field(default_factory=Timing)

    # ---------------------------------------------------------------- pieces

    def supplies(self):
        return "\n".join([
            "* ---------------------------------------------------------------- supplies and reference",
            "vdd      vdd     0  %.4g" % self.vdd,
            "vrefsrc  refsrc  0  %s" % (reference_pwl(self.ref_edges_ns, self.vdd)
                                        if self.ref_edges_ns else "0"),
            "rrefsrc  refsrc  refpad  50",
            "cpad     refpad  0  150f    $ pad and routing, wire estimate",
            # a falling edge is needed for the logic's asynchronous reset to act
            "vrstn    rstsrc  0  pwl(0 %.4g 0.05n %.4g 0.07n 0 0.2n 0 0.22n %.4g)"
            % (self.vdd, self.vdd, self.vdd),
            # Every corner of a pulse is a breakpoint after which ngspice cuts
            # its step tenfold, so the boot clock is a triangle. Square edges
            # put 183 time points a nanosecond into the boot, against 46 after it.
            "vboot    bootsrc 0  pulse(0 %.4g 0.3n %.4gp %.4gp 0 %.4gp %d)"
            % (self.vdd, self.boot_period_ps / 2, self.boot_period_ps / 2, self.boot_period_ps,
               self.boot_cycles),
            self.start_source(),
            "rstart   startsrc start  %.4g" % self.timing.drive_ohm,
            "cstartl  start_logic 0  %.4gf    $ logic start output route, wire estimate"
            % self.timing.pin_ff,
            "",
        ])

    def start_source(self):
        # a deck continued from a snapshot finds the ring running
        if self.snapshot is not None:
            return "vstart   startsrc 0  0"
        return ("vstart   startsrc 0  pwl(0 %.4g %.4gn %.4g %.4gn 0)"
                % (self.vdd, START_RELEASE_NS, self.vdd, START_RELEASE_NS + self.timing.edge_ps * 1e-3))

    def blocks(self):
        lines = phases.blocks(ring_probe=True)
        lines += [
            "* reference buffer",
            "xrefbuf  refpad refclk vdd 0  refbuf",
            "crefclk  refclk 0  40f    $ reference tree to samplers and counter, wire estimate",
        ]
        lines += phases.loads(samplers="real", counter="real", ref="refclk", outputs="tdc_q",
                              output_wire=None)
        return "\n".join(lines)

    def pins(self):
        # each logic input is one flop's D gate pair plus its route
        lines = []
        for name in SENSED:
            lines.append("xpinn_%s  0 %s 0 0  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 "
                         "ad=0.12 as=0.12 pd=1.42 ps=1.42" % (name, name))
            lines.append("xpinp_%s  vdd %s vdd vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 "
                         "ad=0.19 as=0.19 pd=1.9 ps=1.9" % (name, name))
            lines.append("cpin_%s  %s 0  %.4gf    $ logic input route, wire estimate"
                         % (name, name, self.timing.pin_ff))
        lines.append("")
        return "\n".join(lines)

    def held(self):
        """Logic outputs held at the preset through the same drive resistance."""
        preset = preset_pattern(self.band, self.code)
        lines = ["* ---------------------------------------------------------------- logic held at the preset"]
        for index, name in enumerate(TO_ANALOG):
            lines.append("vdrv_%s  drv_%s 0  %.4g" % (name, name, self.vdd * ((preset >> index) & 1)))
            lines.append("rdrv_%s  drv_%s %s  %.4g" % (name, name, NETS.get(name, name),
                                                       self.timing.drive_ohm))
        lines.append("")
        return "\n".join(lines)

    def logic(self):
        timing = self.timing
        half = self.vdd / 2
        ins = ["rstsrc"] + SENSED + ["bootsrc", "gainsrc"]
        preset = preset_pattern(self.band, self.code)
        high = [n for i, n in enumerate(TO_ANALOG) if (preset >> i) & 1]
        low = [n for n in TO_ANALOG if n not in high]
        lines = [
            "* ---------------------------------------------------------------- logic, co-simulated",
            "vgains gainsrc 0  %.4g" % (self.vdd if self.step_gains else 0),
            "abclk  [refpad] [dig_ref_logic]  bclock",
            "abin   [%s] [%s]  bpin" % (" ".join(ins),
                                        " ".join("dig_" + n for n in FROM_ANALOG[1:])),
            ".model bclock adc_bridge in_low=%.4g in_high=%.4g rise_delay=%.4gn fall_delay=%.4gn"
            % (half, half, timing.clock_tree_ns, timing.clock_tree_ns),
            ".model bpin adc_bridge in_low=%.4g in_high=%.4g rise_delay=1p fall_delay=1p"
            % (half, half),
            # d_cosim lists each vector MSB first
            "actrl  [%s] [%s]  ctrl" % (
                " ".join("dig_" + n for n in reversed(FROM_ANALOG)),
                " ".join("dig_" + n for n in reversed(TO_ANALOG + PROBES))),
            ".model ctrl d_cosim simulation=\"%s\" delay=%.4gn" % (self.so_path, timing.clk_to_q_ns),
            "about  [%s] [%s]  bout" % (" ".join("dig_" + n for n in low),
                                        " ".join("drv_" + n for n in low)),
            "aboutn [%s] [%s]  boutn" % (" ".join("dig_" + n for n in high),
                                         " ".join("drv_" + n for n in high)),
            ".model bout dac_bridge out_low=0 out_high=%.4g t_rise=%.4gp t_fall=%.4gp"
            % (self.vdd, timing.edge_ps, timing.edge_ps),
            ".model boutn dac_bridge out_low=%.4g out_high=0 t_rise=%.4gp t_fall=%.4gp"
            % (self.vdd, timing.edge_ps, timing.edge_ps),
        ]
        for name in TO_ANALOG:
            lines.append("rdrv_%s  drv_%s %s  %.4g" % (name, name, NETS.get(name, name), timing.drive_ohm))
        lines.append("")
        return "\n".join(lines)

    def initial(self):
        if self.snapshot is not None:
            lines = ["* ---------------------------------------------------------------- every node at the alignment run's end"]
            return "\n".join(lines + snapshot_cards(self.snapshot) + [""])

        # The regulator's shunt (31 pF) settles over microseconds from an
        # operating point with the ring held, so its nodes start where the
        # running ring's load puts them.
        missing = [n for n in REGULATOR_NODES + GUIDED_NODES if n not in self.start_levels]
        if missing:
            raise ValueError("no start level for %s" % ", ".join(missing))
        lines = ["* ---------------------------------------------------------------- regulator at its running point"]
        lines += [".ic v(%s)=%.6g" % (n, self.start_levels[n]) for n in REGULATOR_NODES]

        # From a cold start Newton does not find the held counter, the
        # enable switches and the reference and clock buffers, and the
        # operating point falls to gmin stepping (thousands of iterations
        # at ff). Node sets at their held logic levels and at the bias and
        # DAC levels of the regulator's operating point avoid that.
        lines.append("* ---------------------------------------------------------------- held state, guesses only")
        guesses = {n: self.start_levels[n] for n in GUIDED_NODES}
        guesses.update(phases.held_levels(self.vdd, code=self.code, enabled=True, ring_held=True,
                                          reference_low=True, samplers=True, counter=True))
        lines += phases.nodeset_cards(guesses)
        lines.append("")
        return "\n".join(lines)

    def saved(self):
        if self.so_path:
            return ["v(%s)" % n for n in SAVED]
        return ["v(%s)" % n for n in SAVED + SAMPLERS] + [RING_CURRENT]

    def control(self, vcd, waves):
        lines = [
            "* ---------------------------------------------------------------- run",
            # device bypass takes the operating point to a bias state with the
            # references near 0.1 V, so it stays off
            ".option method=trap klu",
        ]
        # the snapshot needs every node, so a deck that writes one saves all
        if not self.raw_path:
            lines.append(".save %s" % " ".join(self.saved()))
        lines += [
            ".control",
            # ngspice cuts trtol to 1 where XSPICE devices are present, which
            # doubles the time points, and the bridges' edges are breakpoints
            # anyway, so the default of 7 is restored
            "set xtrtol=7",
            "tran %.4gp %.4gn" % (self.step_ps, self.stop_ns),
            "wrdata %s %s" % (waves, " ".join(self.saved())),
        ]
        if self.raw_path:
            lines += ["set filetype=binary", "write %s" % self.raw_path]
        if self.so_path:
            lines.append("eprvcd %s > %s" % (" ".join(TRACED), vcd))
        lines += ["rusage totiter trantime tranpoints traniter", "quit", ".endc", ".end", ""]
        return "\n".join(lines)

    def text(self, preamble, vcd="loop.vcd", waves="loop.dat"):
        drive = self.logic() if self.so_path else self.held()
        return "\n".join([preamble, self.supplies(), self.blocks(), drive, self.pins(),
                          self.initial(), self.control(vcd, waves)])

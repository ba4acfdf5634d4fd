# ------------------------------------------------------------------------------
# deck.py    ngspice deck of the whole transistor loop
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from benches import phases

PHASES = 8

# d_cosim vector bits, LSB first, as laid out in loop/cosim.sv
FROM_ANALOG = (["ref_logic", "rst_n"]
               + ["tdc_q%d" % k for k in range(8)]
               + ["cnt%d" % k for k in range(5)]
               + ["boot_clk"])
TO_ANALOG = (["bias_en", "charge", "ldo_en", "ring_start", "cnt_en"]
             + ["band%d" % k for k in range(5)]
             + ["d%d" % k for k in range(9)]
             + ["locked", "fault"])
PROBES = ["fine"]

# analog nets that differ from their logic names
NETS = {"ring_start": "start"}

# event nodes written to the VCD file
TRACED = (["dig_" + name for name in TO_ANALOG + PROBES]
          + ["dig_" + name for name in FROM_ANALOG])


def preset_pattern(band, code):
    """Logic outputs of the fine loop at the preset codes, LSB first."""
    bits = {"bias_en": 1, "ldo_en": 1}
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


@dataclass
class LoopDeck:
    vdd:            float
    band:           int
    code:           int
    vreg_ic:        float
    ref_delay_ns:   float           # first reference edge, sets the start phase error
    stop_ns:        float
    so_path:        str
    step_ps:        float = 25.0
    boot_cycles:    int = 24
    boot_period_ps: float = 200.0
    timing:         Timing = field(default_factory=Timing)

    # ---------------------------------------------------------------- pieces

    def supplies(self):
        period = 10.0
        high = period / 2 - 0.1
        return "\n".join([
            "* ---------------------------------------------------------------- supplies and reference",
            "vdd      vdd     0  %.4g" % self.vdd,
            "vrefsrc  refsrc  0  pulse(0 %.4g %.4gn 100p 100p %.4gn %.4gn)"
            % (self.vdd, self.ref_delay_ns, high, period),
            "rrefsrc  refsrc  refpad  50",
            "cpad     refpad  0  150f    $ pad and routing, wire estimate",
            # a falling edge is needed for the logic's asynchronous reset to act
            "vrstn    rstsrc  0  pwl(0 %.4g 0.05n %.4g 0.07n 0 0.2n 0 0.22n %.4g)"
            % (self.vdd, self.vdd, self.vdd),
            "vboot    bootsrc 0  pulse(0 %.4g 0.3n 20p 20p %.4gp %.4gp %d)"
            % (self.vdd, self.boot_period_ps / 2 - 20, self.boot_period_ps, self.boot_cycles),
            "",
        ])

    def blocks(self):
        lines = phases.blocks()
        lines += [
            "* reference buffer",
            "xrefbuf  refpad refclk vdd 0  refbuf",
            "crefclk  refclk 0  40f    $ reference tree to samplers and counter, wire estimate",
        ]
        lines += phases.loads(samplers="real", counter="real", ref="refclk", outputs="tdc_q",
                              output_wire=None)
        return "\n".join(lines)

    def logic(self):
        timing = self.timing
        half = self.vdd / 2
        ins = ["refpad", "rstsrc"] + FROM_ANALOG[2:-1] + ["bootsrc"]
        preset = preset_pattern(self.band, self.code)
        high = [n for i, n in enumerate(TO_ANALOG) if (preset >> i) & 1]
        low = [n for n in TO_ANALOG if n not in high]
        lines = [
            "* ---------------------------------------------------------------- logic, co-simulated",
            "abclk  [refpad] [dig_ref_logic]  bclock",
            "abin   [%s] [%s]  bpin" % (" ".join(ins[1:]),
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
        # each logic input is one flop's D gate pair plus its route
        for name in FROM_ANALOG[2:-1]:
            lines.append("xpinn_%s  0 %s 0 0  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 "
                         "ad=0.12 as=0.12 pd=1.42 ps=1.42" % (name, name))
            lines.append("xpinp_%s  vdd %s vdd vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 "
                         "ad=0.19 as=0.19 pd=1.9 ps=1.9" % (name, name))
            lines.append("cpin_%s  %s 0  %.4gf    $ logic input route, wire estimate"
                         % (name, name, timing.pin_ff))
        lines.append("")
        return "\n".join(lines)

    def initial(self):
        # Snapshot of a running ring: ph_k lags ph0 by k/8 of a cycle, so the
        # ring starts in its own mode and needs no start pulse.
        lines = ["* ---------------------------------------------------------------- preset voltages",
                 ".ic v(vreg)=%.4g" % self.vreg_ic]
        for k in range(PHASES):
            level = self.vreg_ic / 2 * (1 + math.sin(-2 * math.pi * k / PHASES))
            lines.append(".ic v(ph%d)=%.4g" % (k, level))
        lines.append("")
        return "\n".join(lines)

    def control(self, vcd, waves):
        return "\n".join([
            "* ---------------------------------------------------------------- run",
            ".option method=trap klu bypass=1",
            ".save v(refpad) v(clk0) v(vreg)",
            ".control",
            # ngspice cuts trtol to 1 where XSPICE devices are present, which
            # doubles the time points, and the bridges' edges are breakpoints
            # anyway, so the default of 7 is restored
            "set xtrtol=7",
            "tran %.4gp %.4gn" % (self.step_ps, self.stop_ns),
            "wrdata %s v(refpad) v(clk0) v(vreg)" % waves,
            "eprvcd %s > %s" % (" ".join(TRACED), vcd),
            "rusage trantime tranpoints traniter",
            "quit",
            ".endc",
            ".end",
            "",
        ])

    def text(self, preamble, vcd="loop.vcd", waves="loop.dat"):
        return "\n".join([preamble, self.supplies(), self.blocks(), self.logic(),
                          self.initial(), self.control(vcd, waves)])

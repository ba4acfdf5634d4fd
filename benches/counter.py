# ------------------------------------------------------------------------------
# counter.py    ring-edge counter read by the logic's flop
# ------------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

from benches import spice
from benches.counting import count_errors, expected_counts, sample_word
from benches.measure import MeasureError, crossings, frequency
from benches.phases import core, level_source

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

BANDS = (1, 16, 31)
SEARCH_CODE = 256
PHASES = 8
REF_PERIOD = 10e-9
REF_EDGE = 100e-12
TREE_DELAYS = (0.3e-9, 1.5e-9)
SETTLE = 12e-9
PROBE = 15e-9
READ_AFTER = 2e-9

# clock gates of one sampler (4 um tail, four precharge PMOS), eight times
SAMPLER_CLOCK = [
    "sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=8 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    "sky130_fd_pr__pfet_01v8 w=2.14 l=0.15 mult=8 m=8 ad=0.621 as=0.621 pd=4.86 ps=4.86",
]


def kit_cells(names, folder):
    """Copy the named sky130_fd_sc_hd subcircuits from the PDK into folder."""
    source = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_CELLS)
    if not source.is_file():
        raise spice.SimError("missing kit cell library %s" % source)
    text = source.read_text()
    cards = []
    for name in names:
        found = re.search(r"^\.subckt %s .*?^\.ends" % re.escape(name), text, re.S | re.M)
        if not found:
            raise spice.SimError("kit cell %s not found" % name)
        cards.append(found.group(0))
    path = Path(folder) / "kitcells.spice"
    path.write_text("* kit cells copied for this run\n" + "\n\n".join(cards) + "\n")
    return path


def deck(corner, bands, ref_edges, stop, step, flops=True):
    vdd = corner.vdd
    # KLU solves faster than Sparse 1.3 and gives the same waveforms within 0.2 uV
    lines = [corner.preamble("counter: ring, buffers, counter and the logic's flops at %s" % corner.name).rstrip(),
             ".option method=trap klu",
             ".include %s" % kit_cells(["sky130_fd_sc_hd__dfxtp_1"], corner.dir),
             ""]
    lines += core(corner, SEARCH_CODE, bands, counter="real")
    lines += ["* ---------------------------------------------------------------- reference and counter enable"]
    lines += level_source("ce", "cnt_en", vdd, [(0, 1)])
    lines += ["vref ref_s 0 pwl(%s)" % pulses(ref_edges, vdd),
              "rref ref_s ref_in 50",
              "xrefbuf ref_in ref vdd 0 refbuf",
              "* clock gates of the eight samplers",
              "xsampn 0 ref 0 0 %s" % SAMPLER_CLOCK[0],
              "xsampp vdd ref vdd vdd %s" % SAMPLER_CLOCK[1]]
    lines += ["* count route to the logic (wire estimate)"]
    lines += ["ccnt%d cnt%d 0 10f" % (k, k) for k in range(5)]
    probes = ["v(ref_in)", "v(clk0)"] + ["v(cnt%d)" % k for k in range(5)]
    if flops:
        lines += ["", "* ---------------------------------------------------------------- logic flops",
                  "* clocked from the reference through the estimated clock-tree delay"]
        for n, tree in enumerate(TREE_DELAYS):
            lines += ["vtree%d tree%d_s 0 pwl(%s)" % (n, n, pulses([e + tree for e in ref_edges], vdd)),
                      "rtree%d tree%d_s tree%d 50" % (n, n, n)]
            for k in range(5):
                lines.append("xflop%d_%d tree%d cnt%d 0 0 vdd vdd read%d_%d sky130_fd_sc_hd__dfxtp_1"
                             % (n, k, n, k, n, k))
                probes.append("v(read%d_%d)" % (n, k))
    lines += ["", ".control",
              "tran %g %g 0 %g" % (step, stop, step),
              "wrdata counter.txt %s" % " ".join(probes),
              ".endc", ".end", ""]
    return "\n".join(lines), len(probes)


def pulses(edges, vdd):
    """PWL of rising edges at the given times, each high for half a reference period."""
    points = ["0 0"]
    for edge in edges:
        for time, level in ((edge - REF_EDGE / 2, 0), (edge + REF_EDGE / 2, vdd),
                            (edge + REF_PERIOD / 2 - REF_EDGE / 2, vdd),
                            (edge + REF_PERIOD / 2 + REF_EDGE / 2, 0)):
            points.append("%.6gp %g" % (time * 1e12, level))
    return " ".join(points)


def probe_frequencies(corner):
    """Ring frequency at each band with the reference idle."""
    bands = [(PROBE * n, band) for n, band in enumerate(BANDS)]
    text, columns = deck(corner, bands, [], PROBE * len(BANDS), 15e-12, flops=False)
    spice.run(text, "probe", corner.dir)
    t, columns = spice.read_wrdata(corner.dir / "counter.txt", columns)
    (corner.dir / "counter.txt").rename(corner.dir / "probe.txt")
    result = []
    for n in range(len(BANDS)):
        keep = (t > PROBE * n + PROBE / 2) & (t < PROBE * (n + 1))
        result.append(frequency(t[keep], columns[1][keep], corner.vdd / 2))
    return result


def schedule(periods):
    """Band steps and reference edges: after SETTLE at each band, PHASES + 1
    edges spaced by a whole number of ring periods plus an eighth, the whole
    number chosen to keep the spacing near REF_PERIOD, so that the captures
    fall at PHASES evenly spread ring phases."""
    bands, edges, groups = [], [], []
    start = 0.0
    for band, period in zip(BANDS, periods):
        bands.append((start, band))
        first = start + SETTLE
        spacing = period * (np.round(REF_PERIOD / period) + 1.0 / PHASES)
        group = [first + n * spacing for n in range(PHASES + 1)]
        edges += group
        groups.append(group)
        start = group[-1] + READ_AFTER + max(TREE_DELAYS) + 1e-9
    # The count moves up to a ring period after the capture's own delay, past
    # 5.5 ns at ss and band 31, so the run holds a whole reference period after
    # the last edge.
    return bands, edges, groups, max(start, edges[-1] + REF_PERIOD) + 1e-9


def main():
    corner = spice.Corner()
    vdd = corner.vdd
    f_probe = probe_frequencies(corner)
    periods = [1 / f for f in f_probe]
    bands, edges, groups, stop = schedule(periods)
    step = min(periods) / 50
    text, columns = deck(corner, bands, edges, stop, step)
    spice.run(text, "counter", corner.dir, timeout=3600)
    t, waves = spice.read_wrdata(corner.dir / "counter.txt", columns)
    pin, clk, cnt, reads = waves[0], waves[1], waves[2:7], waves[7:]

    pin_edges = crossings(t, pin, vdd / 2, "rise")
    if pin_edges.size != len(edges):
        raise MeasureError("%d reference edges seen for %d sent" % (pin_edges.size, len(edges)))
    ring = crossings(t, clk, vdd / 2, "rise")

    errors = 0
    first, last = [], []
    for band, group in zip(BANDS, groups):
        group = np.asarray(group)
        allowed = [expected_counts(ring, a, b) for a, b in zip(group[:-2], group[1:-1])]
        for n, tree in enumerate(TREE_DELAYS):
            words = sample_word(t, reads[5 * n:5 * n + 5], vdd / 2, group[1:] + tree + READ_AFTER)
            bad = count_errors(words, allowed)
            errors += bad
            print("band %2d tree %.1f ns: reads %s, allowed %s, errors %d" % (
                band, tree * 1e9, " ".join(map(str, words)),
                " ".join("%d/%d" % pair for pair in allowed), bad))
        changes = [crossings(t, bit, vdd / 2, "both") for bit in cnt]
        for edge in group:
            moved = np.concatenate([c[(c > edge) & (c < edge + REF_PERIOD)] for c in changes])
            if moved.size == 0:
                raise MeasureError("band %d: count did not change after the edge at %.2f ns" % (band, edge * 1e9))
            first.append(moved.min() - edge)
            last.append(moved.max() - edge)
        inside = ring[(ring > group[0]) & (ring < group[-1])]
        print("band %2d: %.1f MHz, reference phases over the ring period: %s" % (
            band, (inside.size - 1) / (inside[-1] - inside[0]) / 1e6,
            " ".join("%.2f" % (((e - group[0]) % (1 / f_probe[BANDS.index(band)])) * f_probe[BANDS.index(band)])
                     for e in group[:-1])))

    spice.figure("count_errors", errors, "%d")
    spice.figure("capture_min_ns", min(first) * 1e9)
    spice.figure("capture_max_ns", max(last) * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, MeasureError) as error:
        print("counter failed: %s" % error)
        sys.exit(1)

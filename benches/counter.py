# ------------------------------------------------------------------------------
# counter.py    ring-edge counter read by the logic's flop
# ------------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

from benches import running, spice
from benches.counting import count_errors, expected_counts, phase_gap, ring_phases, sample_word
from benches.measure import MeasureError, crossings
from benches.phases import core, level_source, rule
from model import registers

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

BANDS = (1, 16, 31)
SEARCH_CODE = registers.SEARCH_CODE
PHASES = 8
REF_PERIOD = 10e-9
REF_EDGE = 100e-12
TREE_DELAYS = (0.3e-9, 1.5e-9)
# The counter is enabled after the operating point, because with clk0
# anywhere between the rails the TSPC stages left the operating point no
# solution that gmin or source stepping could find.
ENABLE = 0.5e-9
LEAD = 2e-9              # running start to the first reference edge
READ_AFTER = 2e-9
# The count moves up to two and a half ring periods after the reference
# edge plus the capture's own delay, so each run holds three periods and
# 1 ns after its last edge.
TAIL_PERIODS = 3
# Time steps a ring period. The counted run keeps the step of the last
# load run, so both see the same ring frequency and the edges keep their
# phases. A longer step saves nothing, because the truncation error then
# sets the step near 22 ps and each step takes more iterations.
STEPS = 50
# first load run: 50 steps a period of a bound on the ring's speed at the
# search code, which falls by about 2.3 % a band
LOAD_BOUND = 1.3e9
BAND_SLOPE = 0.023
# The second load run still settles from the first one's load, and its ring
# ran 0.3 to 0.5 % fast, which moved the edges off their phases by 0.03 of a
# period each. A third run, from the second one's levels, places the edges.
# The later runs last 10 ns, so that band 31 at 394 MHz (ss, -40 C) shows
# three whole periods after the first 1 ns.
LOAD_RUNS = (running.LOAD_RUNS[0], (10e-9, 1e-9), (10e-9, 1e-9))

# The bands follow each other in one counted run. A band step barely moves
# the ring's load, because the bank's capacitance and the frequency change
# by nearly the same ratio, so the ring runs within 2 MHz of its settled
# frequency 2 ns after the step.
SWITCH_LEAD = 2e-9
SEGMENT = 12e-9          # each further band in the frequency run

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


def deck(corner, bands, point, ref_edges, stop, step):
    """The counted run, started at the running point of the first band.

    bands is a list of (time, band), so one run can hold every band."""
    vdd = corner.vdd
    # KLU solves faster than Sparse 1.3 and gives the same waveforms within 0.2 uV
    lines = [corner.preamble("counter: ring, buffers, counter and the logic's flops at %s, bands %s"
                             % (corner.name, " ".join(str(band) for _, band in bands))).rstrip(),
             ".option method=trap klu",
             ".include %s" % (Path(corner.dir) / "kitcells.spice"),
             ""]
    lines += core(corner, SEARCH_CODE, bands, counter="real", start=None)
    lines += [rule("running point")] + running.start_lines(point.levels, point.ring) + [""]
    lines += ["* ---------------------------------------------------------------- reference and counter enable"]
    lines += level_source("ce", "cnt_en", vdd, [(0, 0), (ENABLE, 1)])
    lines += ["vref ref_s 0 pwl(%s)" % pulses(ref_edges, vdd),
              "rref ref_s ref_in 50",
              "xrefbuf ref_in ref vdd 0 refbuf",
              "* clock gates of the eight samplers",
              "xsampn 0 ref 0 0 %s" % SAMPLER_CLOCK[0],
              "xsampp vdd ref vdd vdd %s" % SAMPLER_CLOCK[1]]
    lines += ["* count route to the logic (wire estimate)"]
    lines += ["ccnt%d cnt%d 0 10f" % (k, k) for k in range(5)]
    probes = ["v(ref_in)", "v(clk0)"] + ["v(cnt%d)" % k for k in range(5)]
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


def schedule(period, lead=LEAD):
    """PHASES + 1 reference edges from lead, spaced by a whole number of ring
    periods plus an eighth, the whole number chosen to keep the spacing near
    REF_PERIOD, so that the captures fall at PHASES evenly spread ring
    phases. Returns the edges and the end of their reads."""
    if not period > 0:
        raise MeasureError("ring period must be positive")
    spacing = period * (np.round(REF_PERIOD / period) + 1.0 / PHASES)
    edges = lead + spacing * np.arange(PHASES + 1)
    tail = max(READ_AFTER + max(TREE_DELAYS), TAIL_PERIODS * period) + 1e-9
    return edges, edges[-1] + tail


def chain(frequencies):
    """Band switches and reference edges of one counted run over every band.

    Each band keeps its own schedule. The next band is switched in once the
    last reads are done, and its first edge follows SWITCH_LEAD later, but
    never sooner than a reference period after the last edge, so that every
    count change still falls in the window of its own edge. Returns the
    switch times, the edge groups and the stop time."""
    if not all(np.isfinite(f) and f > 0 for f in frequencies):
        raise MeasureError("ring frequencies must be positive")
    switches, groups, lead = [0.0], [], LEAD
    for number, frequency in enumerate(frequencies):
        edges, end = schedule(1 / frequency, lead)
        groups.append(edges)
        if number < len(frequencies) - 1:
            switches.append(end)
            lead = max(end + SWITCH_LEAD, edges[-1] + REF_PERIOD)
    return switches, groups, end


def frequency_run(corner, folder, point, bands):
    """Ring frequency of each further band, switched in turn from the
    running point of the first at the counted run's step.

    Each band runs for SEGMENT and is measured after SWITCH_LEAD, which is
    where its first edge falls in the counted run."""
    vdd = corner.vdd
    steps = [(n * SEGMENT, band) for n, band in enumerate(bands)]
    name = "bands"
    text = running.ring_load_deck(
        corner.preamble("ring at bands %s from the running point at %s, code %d"
                        % (" ".join(map(str, bands)), corner.name, SEARCH_CODE)),
        vdd, steps, SEARCH_CODE, len(bands) * SEGMENT * 1e9, point.step * 1e12, name + ".dat",
        point.levels, point.ring)
    (Path(folder) / (name + ".dat")).unlink(missing_ok=True)
    spice.run(text, name, folder, timeout=900)
    t, (_, _, clock) = spice.read_wrdata(Path(folder) / (name + ".dat"), 3)
    edges = crossings(t, clock, vdd / 2, "rise")
    found = []
    for n, band in enumerate(bands):
        inside = edges[(edges >= n * SEGMENT + SWITCH_LEAD) & (edges <= (n + 1) * SEGMENT)]
        if inside.size < 3:
            raise MeasureError("band %d shows %d ring edges in its segment" % (band, inside.size))
        found.append((inside.size - 1) / (inside[-1] - inside[0]))
    return found


def run_bands(corner):
    """Running start at the first band, the other bands' frequencies, and
    the counted run over every band: start frequencies, edge groups, waves."""
    folder = Path(corner.dir) / "bands"
    step = (1 + BAND_SLOPE * BANDS[0]) / (50 * LOAD_BOUND)
    point = running.start(corner, BANDS[0], SEARCH_CODE, folder, step, runs=LOAD_RUNS, steps=STEPS)
    frequencies = [point.frequency] + frequency_run(corner, folder, point, BANDS[1:])
    switches, groups, stop = chain(frequencies)
    edges = np.concatenate(groups)
    text, columns = deck(corner, list(zip(switches, BANDS)), point, edges, stop, point.step)
    (folder / "counter.txt").unlink(missing_ok=True)
    spice.run(text, "counter", folder, timeout=3600)
    t, waves = spice.read_wrdata(folder / "counter.txt", columns)
    return frequencies, groups, t, waves


def main():
    corner = spice.Corner()
    vdd = corner.vdd
    kit_cells(["sky130_fd_sc_hd__dfxtp_1"], corner.dir)
    frequencies, groups, t, waves = run_bands(corner)

    pin, clk, cnt, reads = waves[0], waves[1], waves[2:7], waves[7:]
    pin_edges = crossings(t, pin, vdd / 2, "rise")
    sent = sum(group.size for group in groups)
    if pin_edges.size != sent:
        raise MeasureError("%d reference edges seen for %d sent" % (pin_edges.size, sent))
    ring = crossings(t, clk, vdd / 2, "rise")
    changes = [crossings(t, bit, vdd / 2, "both") for bit in cnt]

    errors = 0
    first, last = [], []
    for band, f_start, group in zip(BANDS, frequencies, groups):
        allowed = [expected_counts(ring, a, b) for a, b in zip(group[:-2], group[1:-1])]
        for n, tree in enumerate(TREE_DELAYS):
            words = sample_word(t, reads[5 * n:5 * n + 5], vdd / 2, group[1:] + tree + READ_AFTER)
            bad = count_errors(words, allowed)
            errors += bad
            print("band %2d tree %.1f ns: reads %s, allowed %s, errors %d" % (
                band, tree * 1e9, " ".join(map(str, words)),
                " ".join("%d/%d" % pair for pair in allowed), bad))
        # The first capture of a band only sets the base of the count. After
        # the enable at ss the strobe left over from the operating point moved
        # the count 0.5 ns after that edge.
        for edge in group[1:]:
            moved = np.concatenate([c[(c > edge) & (c < edge + REF_PERIOD)] for c in changes])
            if moved.size == 0:
                raise MeasureError("band %d: count did not change after the edge at %.2f ns" % (band, edge * 1e9))
            first.append(moved.min() - edge)
            last.append(moved.max() - edge)
        inside = ring[(ring > group[0]) & (ring < group[-1])]
        # the first edge only sets the count's base and may come before
        # the ring's first rising edge at the slowest band
        phases = ring_phases(ring, group[1:])
        print("band %2d at code %d: %.1f MHz at the start, %.1f MHz across the edges, ring phases %s, "
              "largest gap %.3f" % (band, SEARCH_CODE, f_start / 1e6, (inside.size - 1) / (inside[-1] - inside[0]) / 1e6,
                                    " ".join("%.2f" % phase for phase in phases), phase_gap(phases)))

    spice.figure("count_errors", errors, "%d")
    spice.figure("capture_min_ns", min(first) * 1e9)
    spice.figure("capture_max_ns", max(last) * 1e9)
    spice.print_cpu("counter")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, MeasureError) as error:
        print("counter failed: %s" % error)
        sys.exit(1)

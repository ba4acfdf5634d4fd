# ------------------------------------------------------------------------------
# counter.py    ring-edge counter read by the logic's flop
# ------------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

from benches import running, spice
from benches.counting import count_errors, expected_counts, phase_gap, ring_phases, sample_word, step_error
from benches.measure import MeasureError, crossings
from benches.phases import EDGE, bits, controls, counter_state, level_source, loads, rule, supplies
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
# conductance that holds a running node in its band's operating point
CLAMP_SIEMENS = 1e3

# Time steps a ring period. Each counted run keeps the step of the run that
# gave its frequency, so both see the same ring frequency and the edges keep
# their phases. A longer step saves nothing, because the truncation error then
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

# Bands 16 and 31 start from the running point of band 1. A band step barely
# moves the ring's load, because the bank's capacitance and the frequency
# change by nearly the same ratio, so each further band takes the last two
# load runs of a running start, not all three. Each run starts from the ring
# nodes at the end of the one before, because a band's counted run started
# with band 1's nodes ran 0.5 % off the frequency of a 10 ns run started the
# same way.
BAND_RUNS = LOAD_RUNS[1:]

# The logic's flops read the recorded count in a run of their own, and only
# their D inputs (X5 and X21 of the kit cell) load the count bits in the
# counted runs, where the flops held a quarter of the devices. The count
# bits move only between the flops' clock edges, and every source edge is a
# breakpoint, so the flops' run takes a step cap of 250 ps and drops
# count-bit wiggles under 20 mV. It gave the same reads as 100 ps and 1 mV.
READS_STEP = 250e-12
READS_TOLERANCE = 0.02
JOIN_GAP = 5e-9
FLOP_INPUT = [
    "sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15",
    "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
]

# The counter has no reset, so its flops power up in any state. In the
# power-up run the search's go comes on the first reference edge, which is
# still high when cnt_en rises, so s1 to s3 powered up high can hide that
# edge from the synchroniser and leave the capture register stale.
POWER_UP_BAND = 16
POWER_UP_SYNCHRONISER = (1, 1, 1)
POWER_UP_CAPTURE = 16
POWER_UP_COUNT = 0
POWER_UP_ENABLE = 0.5e-9     # cnt_en after the go edge, as the logic sets it

# enable and the counter's state after the count bits, power-up run only
POWER_UP_PROBES = (["v(cnt_en)"] + ["v(xcount.s%d)" % k for k in (1, 2, 3)]
                   + ["v(xcount.q%d)" % k for k in range(5)])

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


def deck(corner, runs, power_up=None):
    """The counted run of every band in one ngspice process, each band from
    its own running point. runs holds (band, point, ref_edges, stop, step,
    data) of each band, and each band's transient writes its own data.
    power_up, in the same form, adds a last run with the counter in its
    power-up state and cnt_en rising POWER_UP_ENABLE after its first edge.
    Returns the deck and the number of waves that each run writes."""
    vdd = corner.vdd
    first_band, first, first_edges = runs[0][:3]
    clamped = running.REGULATOR_NODES + running.RING_NODES
    title = "counter: ring, buffers, counter and the logic's flops at %s, bands %s" % (
        corner.name, " ".join(str(run[0]) for run in runs))
    if power_up is not None:
        title += ", power-up at band %d" % power_up[0]
    # KLU solves faster than Sparse 1.3 and gives the same waveforms within 0.2 uV
    lines = [corner.preamble(title).rstrip(),
             ".option method=trap klu",
             ".include %s" % (Path(corner.dir) / "kitcells.spice"),
             ""]
    lines += supplies(vdd)
    lines += controls(vdd, band=first_band, enable=None, charge=None, start=0)
    lines += running.held_blocks(first.levels)
    lines += loads(counter="real")

    # An .ic card would start every band from the first band's nodes, so a
    # clamp that is on only in the operating point holds each node at a
    # source that is altered before each band.
    lines += [rule("running point, clamped in the operating point"),
              "vclampon clampon 0 pwl(0 1 1p 0)"]
    levels = clamp_levels(first, clamped)
    for k, node in enumerate(clamped):
        lines += ["vclamp%d clamp%d 0 %.9g" % (k, k, levels[k]),
                  "bclamp%d %s 0 i=v(clampon)*%g*(v(%s)-v(clamp%d))" % (k, node, CLAMP_SIEMENS, node, k)]
    lines += [""]

    # The power-up state is clamped in the same way, by a switch that only
    # the power-up run turns on, so the bands' runs keep their own points.
    # Every node that the state fixes is clamped, because with only the
    # flops' outputs and keeper nodes clamped that run's operating point
    # fell back to gmin stepping.
    if power_up is not None:
        state = counter_state(vdd, POWER_UP_COUNT, POWER_UP_CAPTURE, POWER_UP_SYNCHRONISER)
        lines += [rule("counter power-up state, clamped in the power-up run's operating point"),
                  "vstateon stateon 0 pwl(0 0 1p 0)"]
        lines += ["bstate%d %s 0 i=v(stateon)*%g*(v(%s)-%.6g)" % (k, node, CLAMP_SIEMENS, node, state[node])
                  for k, node in enumerate(sorted(state))]
        lines += [""]

    lines += [rule("reference and counter enable")]
    lines += level_source("ce", "cnt_en", vdd, [(0, 0), (ENABLE, 1)])
    lines += ["vref ref_s 0 pwl(%s)" % pwl(pulses(first_edges, vdd)),
              "rref ref_s ref_in 50",
              "xrefbuf ref_in ref vdd 0 refbuf",
              "* clock gates of the eight samplers",
              "xsampn 0 ref 0 0 %s" % SAMPLER_CLOCK[0],
              "xsampp vdd ref vdd vdd %s" % SAMPLER_CLOCK[1]]
    lines += ["* count route to the logic (wire estimate)"]
    lines += ["ccnt%d cnt%d 0 10f" % (k, k) for k in range(5)]
    lines += ["* D inputs of the logic's flops, one device for the flops of both trees"]
    flops = len(TREE_DELAYS)
    lines += ["xdinp%d vdd cnt%d dinp%d vdd %s mult=%d m=%d" % (k, k, k, FLOP_INPUT[0], flops, flops) for k in range(5)]
    lines += ["xdinn%d 0 cnt%d dinn%d 0 %s mult=%d m=%d" % (k, k, k, FLOP_INPUT[1], flops, flops) for k in range(5)]

    probes = ["v(ref_in)", "v(clk0)"] + ["v(cnt%d)" % k for k in range(5)]
    columns = [len(probes)] * len(runs)
    lines += ["", ".control"]
    for index, (band, point, edges, stop, step, data) in enumerate(runs):
        if index:
            lines += alters(vdd, band, point, edges, clamped)
        lines += ["tran %g %g 0 %g" % (step, stop, step),
                  "wrdata %s %s" % (data, " ".join(probes)),
                  "destroy all"]

    # power-up run
    if power_up is not None:
        band, point, edges, stop, step, data = power_up
        enable = edges[0] + POWER_UP_ENABLE
        watched = probes + POWER_UP_PROBES
        lines += alters(vdd, band, point, edges, clamped)
        lines += ["alter @vce[pwl] = [ %s ]" % pwl([(0.0, 0), (enable, 0), (enable + EDGE, vdd)]),
                  "alter @vstateon[pwl] = [ 0p 1 1p 0 ]",
                  "tran %g %g 0 %g" % (step, stop, step),
                  "wrdata %s %s" % (data, " ".join(watched)),
                  "destroy all"]
        columns.append(len(watched))
    lines += [".endc", ".end", ""]
    return "\n".join(lines), columns


def alters(vdd, band, point, edges, clamped):
    """Control lines that move the deck to a band, its running point and its
    reference edges."""
    lines = ["alter vb%d dc = %g" % (k, vdd * bit) for k, bit in enumerate(bits(band, 5))]
    lines += ["alter v%s dc = %.9g" % (n, point.levels[n]) for n in running.HELD_NODES]
    lines += ["alter vclamp%d dc = %.9g" % item for item in enumerate(clamp_levels(point, clamped))]
    lines += ["alter @vref[pwl] = [ %s ]" % pwl(pulses(edges, vdd))]
    return lines


def clamp_levels(point, nodes):
    """Running point's level of each clamped node."""
    known = {**point.levels, **point.ring}
    missing = [n for n in nodes if n not in known]
    if missing:
        raise running.LoadError("no start level for %s" % ", ".join(missing))
    return [known[n] for n in nodes]


def trace(t, v, tolerance=1e-3):
    """PWL points of a recorded wave that keep every step beyond tolerance (V)."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.size < 2 or v.shape != t.shape or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise MeasureError("a recorded wave needs finite values on a rising time axis")
    keep = np.zeros(t.size, dtype=bool)
    keep[[0, -1]] = True
    moving = np.abs(np.diff(v)) > tolerance
    keep[:-1] |= moving
    keep[1:] |= moving
    points, last = [], None
    for time, level in zip(t[keep], v[keep]):
        text = "%.12g" % time
        if text != last:
            points.append("%s %.6g" % (text, level))
            last = text
    return " ".join(points)


def reads_deck(corner, t, counts, ref_edges, stop, step):
    """The logic's flops reading the count bits recorded in the counted run."""
    vdd = corner.vdd
    lines = [corner.preamble("counter reads: the logic's flops on the recorded count at %s" % corner.name).rstrip(),
             ".option method=trap klu",
             ".include %s" % (Path(corner.dir) / "kitcells.spice"),
             "",
             rule("supply"),
             "vdd vdd 0 %g" % vdd,
             "",
             rule("count bits of the counted run")]
    lines += ["vcnt%d cnt%d 0 pwl(%s)" % (k, k, trace(t, wave, READS_TOLERANCE)) for k, wave in enumerate(counts)]
    lines += ["", rule("logic flops"),
              "* clocked from the reference through the estimated clock-tree delay"]
    probes = []
    for n, tree in enumerate(TREE_DELAYS):
        lines += ["vtree%d tree%d_s 0 pwl(%s)" % (n, n, pwl(pulses([e + tree for e in ref_edges], vdd))),
                  "rtree%d tree%d_s tree%d 50" % (n, n, n)]
        for k in range(5):
            lines.append("xflop%d_%d tree%d cnt%d 0 0 vdd vdd read%d_%d sky130_fd_sc_hd__dfxtp_1"
                         % (n, k, n, k, n, k))
            probes.append("v(read%d_%d)" % (n, k))
    lines += ["", ".control",
              "tran %g %g 0 %g" % (step, stop, step),
              "wrdata reads.txt %s" % " ".join(probes),
              ".endc", ".end", ""]
    return "\n".join(lines), len(probes)


def pulses(edges, vdd):
    """PWL points of rising edges at the given times, each high for half a
    reference period."""
    points = [(0.0, 0)]
    for edge in edges:
        points += [(edge - REF_EDGE / 2, 0), (edge + REF_EDGE / 2, vdd),
                   (edge + REF_PERIOD / 2 - REF_EDGE / 2, vdd),
                   (edge + REF_PERIOD / 2 + REF_EDGE / 2, 0)]
    return points


def pwl(points):
    """PWL text of (time, level) points, times in ps."""
    return " ".join("%.6gp %g" % (time * 1e12, level) for time, level in points)


def schedule(period, lead=LEAD):
    """PHASES + 1 reference edges from lead, spaced by a whole number of ring
    periods plus an eighth, the whole number chosen to keep the spacing near
    REF_PERIOD, so that the captures fall at PHASES evenly spread ring
    phases. Returns the edges and the end of their reads."""
    if not period > 0:
        raise MeasureError("ring period must be positive")
    spacing = period * (np.round(REF_PERIOD / period) + 1.0 / PHASES)
    edges = lead + spacing * np.arange(PHASES + 1)
    return edges, edges[-1] + tail(period)


def power_up_schedule(period, discards, lead=LEAD):
    """Reference edges REF_PERIOD apart from the search's go at lead to the
    edge of the later read of its first difference, which comes discards
    edges after the go. Returns the edges and the end of their reads."""
    if not period > 0:
        raise MeasureError("ring period must be positive")
    if discards < 2:
        raise MeasureError("the first difference needs two reads after the go edge, not %d" % discards)
    edges = lead + REF_PERIOD * np.arange(discards + 1)
    return edges, edges[-1] + tail(period)


def tail(period):
    """Time from the last reference edge to the end of its reads."""
    return max(READ_AFTER + max(TREE_DELAYS), TAIL_PERIODS * period) + 1e-9


def band_step(step, band):
    """The first band's time step scaled to another band by the band slope,
    which keeps at least 50 steps a period of the slower ring."""
    return step * (1 + BAND_SLOPE * band) / (1 + BAND_SLOPE * BANDS[0])


def joined(runs, gap=JOIN_GAP):
    """Times of several runs laid end to end, each gap after the one before.

    runs holds (t, waves, edges, stop) of each run. Returns the joined time
    axis and waves, the offset of every run, and the joined edges and stop."""
    if not runs:
        raise MeasureError("no runs to join")
    times, columns, offsets, edges = [], None, [], []
    offset = 0.0
    for t, waves, marks, stop in runs:
        t = np.asarray(t, dtype=float)
        if t.size < 2 or t[0] < 0 or np.any(np.diff(t) <= 0) or not stop > 0:
            raise MeasureError("a run's time axis must rise from 0")
        if columns is None:
            columns = [[] for _ in waves]
        if len(waves) != len(columns):
            raise MeasureError("the runs hold different numbers of waves")
        times.append(t + offset)
        for column, wave in zip(columns, waves):
            column.append(np.asarray(wave, dtype=float))
        offsets.append(offset)
        edges.append(np.asarray(marks, dtype=float) + offset)
        offset += max(stop, t[-1]) + gap
    return (np.concatenate(times), [np.concatenate(column) for column in columns],
            offsets, np.concatenate(edges), offset - gap)


def band_point(corner, folder, band, point, step):
    """Running point of a further band, reached from the first band's.

    These are the second and third load runs of a running start, the first
    of them from the first band's running point in place of the held ring."""
    load, guide, ring = (point.amps, point.volts), point.levels, point.ring
    held = {n: point.levels[n] for n in running.GUIDED_NODES}
    for number, (stop, mean_from) in enumerate(BAND_RUNS, 1):
        name = "band%02d_load%d" % (band, number)
        ring, guide, levels, amps, volts, frequency = running.load_run(
            corner, band, SEARCH_CODE, folder, name, stop, mean_from, step, load, guide, ring,
            closing=number == len(BAND_RUNS), held=held)
        load = (amps, volts)
    return running.Point(levels, ring, frequency, amps, volts, step)


def counted(corner, folder, points, steps, discards):
    """Every band's counted run from its running point, and the power-up
    run from the running point of its band: t, waves, edges and stop of
    each band and last of the power-up run."""
    runs = []
    for band, point, step in zip(BANDS, points, steps):
        edges, stop = schedule(1 / point.frequency)
        runs.append((band, point, edges, stop, step, "counter%02d.txt" % band))
    index = BANDS.index(POWER_UP_BAND)
    edges, stop = power_up_schedule(1 / points[index].frequency, discards)
    power_up = (POWER_UP_BAND, points[index], edges, stop, steps[index], "power_up.txt")
    for run in runs + [power_up]:
        (Path(folder) / run[-1]).unlink(missing_ok=True)
    text, columns = deck(corner, runs, power_up)
    log = spice.run(text, "counter", folder, timeout=3600)
    print("counted runs: %d of %d operating points fell back to gmin stepping"
          % (spice.gmin_steps(log, Path(folder) / "counter.err"), len(runs) + 1))
    records = []
    for (_, _, edges, stop, _, data), count in zip(runs + [power_up], columns):
        t, waves = spice.read_wrdata(Path(folder) / data, count)
        records.append((t, waves, edges, stop))
    return records


def run_bands(corner, discards):
    """Running start at the first band, the other bands' running points
    reached from it, a counted run at each band and the power-up run, and
    the flops' reads of all."""
    folder = Path(corner.dir) / "bands"
    step = (1 + BAND_SLOPE * BANDS[0]) / (50 * LOAD_BOUND)
    point = running.start(corner, BANDS[0], SEARCH_CODE, folder, step, runs=LOAD_RUNS, steps=STEPS)
    steps = [point.step] + [band_step(point.step, band) for band in BANDS[1:]]
    points = [point] + [band_point(corner, folder, band, point, step) for band, step in zip(BANDS[1:], steps[1:])]
    runs = counted(corner, folder, points, steps, discards)

    # the flops read every run's count in one run, the runs laid end to end
    t, waves, offsets, edges, stop = joined([(t, waves[2:7], marks, end) for t, waves, marks, end in runs])
    text, columns = reads_deck(corner, t, waves, edges, stop, READS_STEP)
    (folder / "reads.txt").unlink(missing_ok=True)
    spice.run(text, "reads", folder, timeout=1800)
    t_reads, reads = spice.read_wrdata(folder / "reads.txt", columns)
    return [p.frequency for p in points], runs, offsets, t_reads, reads


def power_up_state(t, waves, vdd):
    """Levels of s1 to s3, the count word and the capture word at the start
    of the power-up run, from its waves."""
    if len(waves) != 7 + len(POWER_UP_PROBES):
        raise MeasureError("the power-up run holds %d waves, not %d" % (len(waves), 7 + len(POWER_UP_PROBES)))
    start = [t[0]]
    synchroniser = tuple(int(sample_word(t, [wave], vdd / 2, start)[0]) for wave in waves[8:11])
    count = int(sample_word(t, waves[11:16], vdd / 2, start)[0])
    capture = int(sample_word(t, waves[2:7], vdd / 2, start)[0])
    return synchroniser, count, capture


def main():
    corner = spice.Corner()
    vdd = corner.vdd
    discards = registers.SEARCH_DISCARDS
    kit_cells(["sky130_fd_sc_hd__dfxtp_1"], corner.dir)
    frequencies, runs, offsets, t_reads, reads = run_bands(corner, discards)

    errors = 0
    first, last = [], []
    for band, f_start, (t, waves, group, _), offset in zip(BANDS, frequencies, runs[:len(BANDS)], offsets):
        pin, clk, cnt = waves[0], waves[1], waves[2:7]
        pin_edges = crossings(t, pin, vdd / 2, "rise")
        if pin_edges.size != group.size:
            raise MeasureError("band %d: %d reference edges seen for %d sent" % (band, pin_edges.size, group.size))
        ring = crossings(t, clk, vdd / 2, "rise")

        allowed = [expected_counts(ring, a, b) for a, b in zip(group[:-2], group[1:-1])]
        for n, tree in enumerate(TREE_DELAYS):
            words = sample_word(t_reads, reads[5 * n:5 * n + 5], vdd / 2, group[1:] + offset + tree + READ_AFTER)
            bad = count_errors(words, allowed)
            errors += bad
            print("band %2d tree %.1f ns: reads %s, allowed %s, errors %d" % (
                band, tree * 1e9, " ".join(map(str, words)),
                " ".join("%d/%d" % pair for pair in allowed), bad))
        # The first capture follows the counter's enable and only sets the
        # base of the count, and at ss the strobe left over from the
        # operating point moved the count 0.5 ns after that edge.
        changes = [crossings(t, bit, vdd / 2, "both") for bit in cnt]
        for edge in group[1:]:
            moved = np.concatenate([c[(c > edge) & (c < edge + REF_PERIOD)] for c in changes])
            if moved.size == 0:
                raise MeasureError("band %d: count did not change after the edge at %.2f ns" % (band, edge * 1e9))
            first.append(moved.min() - edge)
            last.append(moved.max() - edge)
        inside = ring[(ring > group[0]) & (ring < group[-1])]
        # the first edge only sets the count's base and may come before
        # the ring's first rising edge at the slowest band
        spread = ring_phases(ring, group[1:])
        print("band %2d at code %d: %.1f MHz at the start, %.1f MHz across the edges, ring phases %s, "
              "largest gap %.3f" % (band, SEARCH_CODE, f_start / 1e6, (inside.size - 1) / (inside[-1] - inside[0]) / 1e6,
                                    " ".join("%.2f" % phase for phase in spread), phase_gap(spread)))

    # power-up run: the first difference that the search takes after its go
    t, waves, group, _ = runs[-1]
    state = power_up_state(t, waves, vdd)
    if state != (POWER_UP_SYNCHRONISER, POWER_UP_COUNT, POWER_UP_CAPTURE):
        raise MeasureError("power-up run started with s1 to s3 at %s, count %d and capture %d" % state)
    pin_edges = crossings(t, waves[0], vdd / 2, "rise")
    enable = crossings(t, waves[7], vdd / 2, "rise")
    if pin_edges.size != group.size or enable.size != 1:
        raise MeasureError("power-up run: %d reference edges seen for %d sent, cnt_en rose %d times"
                           % (pin_edges.size, group.size, enable.size))
    ring = crossings(t, waves[1], vdd / 2, "rise")
    allowed = expected_counts(ring, group[discards - 2], group[discards - 1])
    times = group[discards - 1:] + offsets[-1] + READ_AFTER
    pairs = [sample_word(t_reads, reads[5 * n:5 * n + 5], vdd / 2, times + tree) for n, tree in enumerate(TREE_DELAYS)]
    print("power-up at band %d, code %d: s1 s2 s3 %s, capture %d, count %d, cnt_en %.2f ns after the go edge; "
          "reads of edges %d and %d after it: %s; allowed %d/%d" % (
              POWER_UP_BAND, SEARCH_CODE, " ".join(map(str, POWER_UP_SYNCHRONISER)), POWER_UP_CAPTURE,
              POWER_UP_COUNT, (enable[0] - pin_edges[0]) * 1e9, discards - 1, discards,
              ", ".join("tree %.1f ns %d %d error %d" % (tree * 1e9, pair[0], pair[1], step_error([pair], allowed))
                        for tree, pair in zip(TREE_DELAYS, pairs)), allowed[0], allowed[1]))

    spice.figure("count_errors", errors, "%d")
    spice.figure("capture_min_ns", min(first) * 1e9)
    spice.figure("capture_max_ns", max(last) * 1e9)
    spice.figure("start_error", step_error(pairs, allowed), "%d")
    spice.print_cpu("counter")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, MeasureError) as error:
        print("counter failed: %s" % error)
        sys.exit(1)

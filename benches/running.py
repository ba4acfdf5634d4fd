# ------------------------------------------------------------------------------
# running.py    regulator and ring started at their running point
# ------------------------------------------------------------------------------

from pathlib import Path
from typing import NamedTuple

import numpy as np

from benches import measure, phases, spice

# The start-up sequence holds the ring's start input until the references
# have settled and releases it one logic edge later.
START_RELEASE_NS = 0.2

# regulator nodes set from the operating point with the ring's running load
REGULATOR_NODES = ["vreg", "xldo.gate", "xldo.shmid", "xldo.vcas"]

# Bias and DAC nodes given as .nodeset from the same operating point, because
# without them every deck started at the running point needed gmin stepping.
GUIDED_NODES = ["nbias", "pbias", "vrefhi", "vreflo", "vdac"]

# ring and buffer nodes carried from a running ring into the next deck
RING_NODES = (["ph%d" % k for k in range(8)]
              + ["xring.ph%db%d" % (k, bit) for k in range(8) for bit in range(5)]
              + ["xbuf%d.mid" % k for k in range(8)]
              + ["clk%d" % k for k in range(8)])

LOAD_EXPONENT = 2.0     # ring supply current against vreg, about C V f with f near V

# load runs of a running start: stop and start of the mean, s
LOAD_RUNS = ((16e-9, 8e-9), (8e-9, 1e-9))


class LoadError(ValueError):
    pass


# ---------------------------------------------------------------- decks

def initial(levels, nodes):
    """.ic cards of the given nodes, each of which levels must hold."""
    missing = [n for n in nodes if n not in levels]
    if missing:
        raise LoadError("no start level for %s" % ", ".join(missing))
    return [".ic v(%s)=%.6g" % (n, levels[n]) for n in nodes]


def guides(levels):
    """.nodeset cards of the GUIDED_NODES that levels holds."""
    return [".nodeset v(%s)=%.6g" % (n, levels[n]) for n in GUIDED_NODES if n in levels]


def snapshot_lines(time_ns, nodes=RING_NODES):
    """Control lines that print each node at time_ns as snapN = value."""
    return ["meas tran snap%d find v(%s) at=%.6gn" % (k, n, time_ns) for k, n in enumerate(nodes)]


def read_snapshot(log, nodes=RING_NODES):
    """Node voltages printed by snapshot_lines."""
    return {n: spice.printed(log, "snap%d" % k) for k, n in enumerate(nodes)}


def ring_load_deck(preamble, vdd, band, code, stop_ns, step_ps, data, levels=None,
                   ring=None, snapshot_ns=None):
    """Bias, DAC, regulator, ring and its loaded buffers; writes vreg, the
    ring's supply current and clk0.

    Without levels the deck starts as the tuning sweep once did, with the
    ring held at the operating point and released after START_RELEASE_NS.
    levels sets the regulator nodes, and ring the ring and buffer nodes
    with the start input low throughout, so the ring runs from time zero.
    snapshot_ns prints the ring and buffer nodes at that time."""
    start = 0 if ring is not None else [(0, 1), (START_RELEASE_NS * 1e-9, 0)]
    lines = [preamble.rstrip(), ""]
    lines += phases.supplies(vdd)
    lines += phases.controls(vdd, code=code, band=band, start=start)
    lines += phases.blocks(ring_probe=True)
    lines += phases.loads()
    if levels is not None:
        lines += initial(levels, REGULATOR_NODES) + guides(levels)
    if ring is not None:
        lines += initial(ring, RING_NODES)
    lines += [
        ".option method=trap klu",
        ".control",
        "tran %.4gp %.4gn" % (step_ps, stop_ns),
    ]
    if snapshot_ns is not None:
        lines += snapshot_lines(snapshot_ns)
    lines += [
        "wrdata %s v(vreg) i(vring) v(clk0)" % data,
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def regulator_deck(preamble, vdd, code, current_a, vreg_v, exponent=LOAD_EXPONENT):
    """Operating point of the bias, DAC and regulator with the running ring
    as a load current drawn from vreg; prints the regulator's nodes.

    This deck only sets the initial conditions of other decks, so a
    behavioural load stands in for the ring."""
    if not (current_a > 0 and vreg_v > 0):
        raise ValueError("ring load needs a positive current and voltage")
    lines = [preamble.rstrip(), ""]
    lines += phases.supplies(vdd)
    lines += phases.controls(vdd, code=code, start=None)
    lines += phases.blocks(upto="ldo")
    lines += [
        # no load below 0 V, which leaves the operating point no solution
        # with vreg pulled negative
        "bring vreg 0 i=%.6g*pow(max(v(vreg), 0)/%.6g, %.3g)" % (current_a, vreg_v, exponent),
        ".nodeset v(vreg)=%.6g" % vreg_v,
        ".option method=trap klu",
        ".control",
        "op",
        "print %s" % " ".join("v(%s)" % n for n in REGULATOR_NODES + GUIDED_NODES),
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ---------------------------------------------------------------- measurement

def cycle_mean(t, values, edges):
    """Time average of each series in values from the first to the last edge."""
    t = np.asarray(t, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or not np.all(np.isfinite(edges)) or edges[-1] <= edges[0]:
        raise LoadError("need two rising edges for a mean over whole cycles")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise LoadError("edges lie outside the record")
    means = []
    for value in values:
        value = np.asarray(value, dtype=float)
        if value.shape != t.shape or not np.all(np.isfinite(value)):
            raise LoadError("series does not match the time axis")
        inside = (t > edges[0]) & (t < edges[-1])
        time = np.concatenate(([edges[0]], t[inside], [edges[-1]]))
        level = np.interp(time, t, value)
        means.append(float(np.trapezoid(level, time) / (edges[-1] - edges[0])))
    return means


def running_load(t, vreg, current, clock, level, start, stop=None):
    """Mean ring supply current (A) and vreg (V) over the whole cycles of
    clock between start and stop (s)."""
    edges = measure.crossings(t, clock, level)
    edges = edges[(edges >= start) & (edges <= (t[-1] if stop is None else stop))]
    if edges.size < 3:
        raise LoadError("ring shows %d cycles after %g s" % (max(edges.size - 1, 0), start))
    amps, volts = cycle_mean(t, [np.abs(np.asarray(current, dtype=float)), vreg], edges)
    if not (amps > 0 and volts > 0):
        raise LoadError("ring load is not positive")
    return amps, volts


# ---------------------------------------------------------------- running start

class Point(NamedTuple):
    levels: dict        # regulator nodes, V
    ring: dict          # ring and buffer nodes, V
    frequency: float    # clk0 over the last load run's mean, Hz
    amps: float         # ring supply current over that mean, A
    volts: float        # vreg over that mean, V
    step: float         # time step of the last load run, s


def load_run(corner, band, code, folder, name, stop, mean_from, step, levels=None, ring=None):
    """One ring load run: the ring nodes at its end, and the mean current,
    vreg and clk0 frequency over its whole cycles from mean_from."""
    vdd = corner.vdd
    text = ring_load_deck(
        corner.preamble("ring load %s at %s, band %d, code %d" % (name, corner.name, band, code)),
        vdd, band, code, stop * 1e9, step * 1e12, name + ".dat", levels, ring, snapshot_ns=stop * 1e9)
    log = spice.run(text, name, folder, timeout=900)
    ring = read_snapshot(log)
    t, (vreg, current, clock) = spice.read_wrdata(Path(folder) / (name + ".dat"), 3)
    amps, volts = running_load(t, vreg, current, clock, vdd / 2, mean_from)
    edges = measure.crossings(t, clock, vdd / 2)
    edges = edges[edges >= mean_from]
    return ring, amps, volts, (edges.size - 1) / (edges[-1] - edges[0])


def regulator_levels(corner, code, folder, name, amps, volts):
    """Regulator nodes at the operating point with the ring's running load."""
    vdd = corner.vdd
    text = regulator_deck(corner.preamble("regulator at ring load %s at %s, code %d" % (name, corner.name, code)),
                          vdd, code, amps, volts)
    log = spice.run(text, name, folder, timeout=600)
    levels = {n: spice.printed(log, "v(%s)" % n) for n in REGULATOR_NODES + GUIDED_NODES}
    if not all(0 < level < vdd for level in levels.values()):
        raise spice.SimError("regulator levels at code %d are off: %s" % (
            code, ", ".join("%s %.4f V" % item for item in levels.items())))
    return levels


def start(corner, band, code, folder, step, name="start", runs=LOAD_RUNS, steps=None):
    """Running point of the regulator and ring at band and code.

    The first load run starts from the held ring. Its load sets the
    regulator's operating point, which with the ring nodes at the end of
    that run starts the next load run, and so on. The levels returned come
    from the last run's load, and the ring nodes from its end, so a deck
    started from them has the ring settled at its first edge. step is the
    time step of the first run, and with steps every later run takes that
    many steps a period of the run before it."""
    levels, ring = None, None
    for number, (stop, mean_from) in enumerate(runs, 1):
        if steps and number > 1:
            step = 1 / (steps * frequency)
        ring, amps, volts, frequency = load_run(corner, band, code, folder, "%s_load%d" % (name, number),
                                                stop, mean_from, step, levels, ring)
        levels = regulator_levels(corner, code, folder, "%s_regulator%d" % (name, number), amps, volts)
    return Point(levels, ring, frequency, amps, volts, step)


def start_lines(levels, ring):
    """.ic and .nodeset cards that start a deck at a running point."""
    return initial(levels, REGULATOR_NODES) + guides(levels) + initial(ring, RING_NODES)

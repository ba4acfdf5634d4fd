# ------------------------------------------------------------------------------
# startup.py    ring start-up from zero, latch escape, first sample
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from benches import measure, spice, tuning
from model import registers

# ---------------------------------------------------------------- sequence
# Times follow the start-up sequencer at its reset waits (reference cycles of
# 10 ns): bias, charge, regulator and start at EN, charge released 11 cycles
# later, start 5 after that, first search count 0.30 us after EN. The ring's
# start time runs from the regulator's enable, which is EN.
EN = 5e-9
LDO_ON = EN
CHARGE_OFF = EN + registers.CHARGE_S
START_OFF = CHARGE_OFF + registers.START_HOLD_S
SAMPLE = (EN + 300e-9, EN + 312e-9)
STOP = SAMPLE[1] + 0.5e-9
EDGE = 100e-12

BAND = 16
CODE = registers.SEARCH_CODE
CYCLES = 8
# 50 steps a cycle of the fastest ring that any corner gives at this band and code
STEP = tuning._stop_and_step(BAND, CODE)[1]

# latched pattern: start held off for LATCH_WAIT, then pulsed like the sequencer
LATCH_WAIT = 100e-9
# 25 ns after the pulse holds about twice the 8 cycles that every corner needs
LATCH_STOP = LATCH_WAIT + 50e-9 + 25e-9
OFFSET = 1e-3

# Runs whose ring is held still for a long stretch are split in two. The held
# part runs at HELD_STEP up to SPLIT and keeps its record from CHECK, where
# ph0 must be still. Its end state starts the running part at STEP. The
# latched run's check starts before the start pulse, which would stop a ring
# that had escaped by itself. The held part's step is only a cap on the
# solver's own, and 500 ps gave the figures of 100 ps within 0.002 ns.
HELD_STEP = 500e-12
SPLIT = {"sequence": START_OFF - 5e-9, "latched": LATCH_WAIT + 45e-9}
CHECK = {"sequence": START_OFF - 15e-9, "latched": LATCH_WAIT - 10e-9}
STILL = 0.5                      # largest ph0 swing after CHECK, share of the supply

# The sequence run goes on in three parts. The ring starts at STEP until
# 205 ns after the regulator's enable, past the row's limit, and the first
# search sample is taken at STEP from 10 ns before its window. In between
# only the regulator settles under the running ring, so that part coasts at
# COAST_STEP, which moved the first sample's error by 0.001 to 0.023 points.
# Each part starts from the node levels at the end of the last, which
# wrnodev writes to six digits.
COAST = (LDO_ON + 205e-9, SAMPLE[0] - 10e-9)
COAST_STEP = 2 * STEP
PARTS = {"sequence": ("running", "coasting", "sampling"), "latched": ("running",)}


# ---------------------------------------------------------------- deck

def _pwl(points):
    return "pwl(%s)" % " ".join("%.4g %.4g" % point for point in points)


def _step(t0, low, high):
    return [(0, low), (t0, low), (t0 + EDGE, high)]


def _pulse(t0, t1, low, high):
    return [(0, low), (t0, low), (t0 + EDGE, high), (t1, high), (t1 + EDGE, low)]


def shifted(points, origin):
    """pwl points seen from origin: the level at origin, then the later points."""
    times = [time for time, _ in points]
    levels = [level for _, level in points]
    start = float(np.interp(origin, times, levels))
    return [(0, start)] + [(time - origin, level) for time, level in points if time > origin]


def sources(mode, vdd):
    """pwl points of en, charge, ldo_en and start, and the stop time of a run."""
    if mode == "sequence":
        en, charge = _step(EN, 0, vdd), _pulse(EN, CHARGE_OFF, 0, vdd)
        ldo_en, start = _step(LDO_ON, 0, vdd), _pulse(LDO_ON, START_OFF, 0, vdd)
        stop = STOP
    elif mode == "settled":
        en, charge, ldo_en = [(0, vdd)], [(0, 0)], [(0, vdd)]
        start = [(0, vdd), (0.2e-9, vdd), (0.2e-9 + EDGE, 0)]
        stop, _ = tuning._stop_and_step(BAND, CODE)
    elif mode == "latched":
        en, charge, ldo_en = [(0, vdd)], [(0, 0)], [(0, vdd)]
        start = _pulse(LATCH_WAIT, LATCH_WAIT + 50e-9, 0, vdd)
        stop = LATCH_STOP
    else:
        raise ValueError("unknown start-up run %r" % mode)
    return (en, charge, ldo_en, start), stop


def span(mode, part):
    """Start, stop and step of one part of a split run."""
    stop = sources(mode, 0)[1]
    if part == "running" and mode == "sequence":
        return SPLIT[mode], COAST[0], STEP
    if part == "running" and mode in SPLIT:
        return SPLIT[mode], stop, STEP
    if part == "coasting" and mode == "sequence":
        return COAST[0], COAST[1], COAST_STEP
    if part == "sampling" and mode == "sequence":
        return COAST[1], stop, STEP
    raise ValueError("the %s run has no %s part" % (mode, part))


def part_name(mode, part):
    return {"whole": mode, "running": mode}.get(part, "%s_%s" % (mode, part))


def deck(corner, mode, folder, part="whole", state=None):
    """Deck for one of three runs: 'sequence' (from zero through the
    sequencer's steps), 'settled' (references and regulator settled at the
    same band and code) or 'latched' (ring released from its latched pattern).

    part 'held' runs a split run up to its SPLIT and writes every node. The
    later parts ('running', then 'coasting' and 'sampling' for the sequence)
    go on from there, each started from the node levels in state."""
    vdd = corner.vdd
    (en, charge, ldo_en, start), stop = sources(mode, vdd)
    name, step, first = part_name(mode, part), STEP, 0
    if part == "held":
        step, stop, first = HELD_STEP, SPLIT[mode], CHECK[mode]
    elif part != "whole":
        origin, end, step = span(mode, part)
        if not state:
            raise ValueError("the %s part needs the node levels of the part before" % part)
        en, charge, ldo_en, start = (shifted(points, origin) for points in (en, charge, ldo_en, start))
        stop = end - origin

    # KLU gives the same waveforms for about a fifth less CPU
    lines = [corner.preamble("start-up %s run at %s" % (mode, corner.name)).rstrip(),
             ".option method=trap klu",
             "",
             "* ---------------------------------------------------------------- supply",
             "vdd     vdd     0  %g" % vdd,
             "",
             "* ---------------------------------------------------------------- sequencer outputs",
             "* logic-level drivers, 1 kohm output resistance, 100 ps edges",
             "ven     en_s    0  %s" % _pwl(en),
             "ren     en_s    en 1k",
             "vch     ch_s    0  %s" % _pwl(charge),
             "rch     ch_s    charge 1k",
             "vlen    len_s   0  %s" % _pwl(ldo_en),
             "rlen    len_s   ldo_en 1k",
             "vst     st_s    0  %s" % _pwl(start),
             "rst     st_s    start 1k"]
    for k in range(9):
        level = vdd if (CODE >> k) & 1 else 0
        lines += ["vd%d     d%d_s    0  %g" % (k, k, level), "rd%d     d%d_s    d%d 1k" % (k, k, k)]
    for k in range(5):
        level = vdd if (BAND >> k) & 1 else 0
        lines += ["vb%d     b%d_s    0  %g" % (k, k, level), "rb%d     b%d_s    band%d 1k" % (k, k, k)]
    lines += [
        "",
        "* ---------------------------------------------------------------- blocks",
        "xbias   en charge vdd 0 nbias pbias vrefhi vreflo bias",
        "xdac    d0 d1 d2 d3 d4 d5 d6 d7 d8 vrefhi vreflo vdac vdd 0 dac",
        "xldo    ldo_en vdac nbias vreg vdd 0 ldo",
        "xring   vreg 0 start band0 band1 band2 band3 band4"
        " ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring",
    ]
    if part not in ("whole", "held"):
        lines += ["",
                  "* ---------------------------------------------------------------- last part's end"]
        lines += [".ic v(%s)=%.9g" % item for item in sorted(state.items())]
    elif mode == "latched":
        # Both halves equal, stages alternating, ph0 1 mV above ph4. The high
        # level is the regulator's nominal output at this code.
        high = 1.06 + 0.34 * CODE / 511
        lines += ["",
                  "* ---------------------------------------------------------------- latched pattern",
                  ".ic v(ph0)=%g v(ph4)=0 v(ph5)=%.3f v(ph1)=%.3f" % (OFFSET, high, high),
                  ".ic v(ph2)=0 v(ph6)=0 v(ph7)=%.3f v(ph3)=%.3f" % (high, high)]
    lines += ["",
              ".control",
              "tran %g %g %g %g" % (step, stop, first, step)]
    if part == "held":
        lines += ["set wr_vecnames",
                  "wrdata %s all" % (folder / ("%s.txt" % name))]
    else:
        lines += ["wrdata %s v(ph0) v(vreg) v(vdac)" % (folder / ("%s.txt" % name))]
    if part != PARTS.get(mode, ("whole",))[-1] and part not in ("whole", "held"):
        lines += ["wrnodev %s" % (folder / ("%s.ic" % name))]
    lines += [".endc",
              ".end",
              ""]
    return "\n".join(lines)


def read_state(path, node="ph0", supply="vreg"):
    """Node levels at the end of a held part, and the swing of node against
    the supply over the part that it kept.

    The file holds time and value pairs with a header of names. Branch
    currents and device-internal nodes are left out of the levels."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimError("missing held state %s" % path)
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise spice.SimError("%s holds fewer than two time points" % path)
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise spice.SimError("%s: %s" % (path, error))
    if data.ndim != 2 or data.shape[1] != len(names) or len(names) % 2:
        raise spice.SimError("%s: names and columns differ" % path)
    levels = {}
    for k in range(1, len(names), 2):
        name = names[k].lower()
        if name == "time" or "#" in name:
            continue
        levels[name] = float(data[-1, k])
    for wanted in (node, supply):
        if wanted not in levels:
            raise spice.SimError("%s holds no %s" % (path, wanted))
    column = {names[k].lower(): k for k in range(1, len(names), 2)}
    swing = np.ptp(data[:, column[node]]) / max(float(np.max(data[:, column[supply]])), 0.3)
    return levels, float(swing)


def read_ic(path):
    """Node levels that ngspice's wrnodev wrote at the end of a part, as
    .ic lines. Device-internal nodes are left out."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimError("missing end state %s" % path)
    levels = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        words = line.replace("=", " = ").split()
        if len(words) != 4 or words[0].lower() != ".ic" or words[2] != "=" \
                or not words[1].lower().startswith("v(") or not words[1].endswith(")"):
            raise spice.SimError("%s: unreadable line %r" % (path, line))
        name = words[1][2:-1].lower()
        try:
            value = float(words[3])
        except ValueError:
            raise spice.SimError("%s: unreadable line %r" % (path, line))
        if "#" not in name:
            levels[name] = value
    for wanted in ("ph0", "vreg"):
        if wanted not in levels:
            raise spice.SimError("%s holds no %s" % (path, wanted))
    return levels


# ---------------------------------------------------------------- measurement

def full_swing_ends(t, v, supply, low=0.1, high=0.9):
    """End times of full-swing cycles of v against the local supply.

    A cycle runs between rising crossings of half the supply, and it is full
    swing when v falls below low and rises above high (shares of the supply)
    inside it. Supplies under 0.3 V count as 0.3 V."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if supply.shape != t.shape:
        raise measure.MeasureError("supply and time differ in length")
    if not np.all(np.isfinite(supply)):
        raise measure.MeasureError("supply holds a non-finite value")
    share = v / np.maximum(supply, 0.3)
    edges = measure.crossings(t, share, 0.5, "rise")
    ends = []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (t >= first) & (t <= last)
        if share[inside].min() <= low and share[inside].max() >= high:
            ends.append(last)
    return np.asarray(ends)


def start_time(t, v, supply, origin, cycles=CYCLES):
    """Time from origin to the end of the ring's cycles-th full-swing cycle."""
    ends = full_swing_ends(t, v, supply)
    ends = ends[ends > origin]
    if ends.size < cycles:
        raise measure.MeasureError("%d full-swing cycles after %g s, %d needed"
                                   % (ends.size, origin, cycles))
    return float(ends[cycles - 1] - origin)


def window_frequency(t, v, supply, window):
    """Mean frequency of v inside a time window, at half the mean supply."""
    t, v, supply = (np.asarray(x, dtype=float) for x in (t, v, supply))
    inside = (t >= window[0]) & (t <= window[1])
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("no samples in the window")
    level = 0.5 * float(np.mean(supply[inside]))
    return measure.frequency(t[inside], v[inside], level)


# ---------------------------------------------------------------- bench

def _simulate(corner, mode, folder, part="whole", state=None):
    name = part_name(mode, part)
    for suffix in (".txt", ".ic"):
        (folder / (name + suffix)).unlink(missing_ok=True)
    spice.run(deck(corner, mode, folder, part, state), name, folder, timeout=1800)
    return folder / ("%s.txt" % name)


def joined(pieces):
    """Waveforms of consecutive parts as one record. Each part's first point
    repeats the last part's end and is dropped."""
    t = np.concatenate([piece[0] if k == 0 else piece[0][1:] for k, piece in enumerate(pieces)])
    if np.any(np.diff(t) <= 0):
        raise measure.MeasureError("the parts of a split run overlap in time")
    columns = [np.concatenate([piece[1][n] if k == 0 else piece[1][n][1:] for k, piece in enumerate(pieces)])
               for n in range(len(pieces[0][1]))]
    return t, columns


def _run(corner, mode):
    folder = corner.dir / "startup"
    folder.mkdir(parents=True, exist_ok=True)
    if mode not in SPLIT:
        t, (ph0, vreg, vdac) = spice.read_wrdata(_simulate(corner, mode, folder), 3)
        return t, ph0, vreg, vdac
    state, swing = read_state(_simulate(corner, mode, folder, "held"))
    if swing >= STILL:
        # A ring that moved while it should be held is run whole, so that
        # its start is seen.
        print("ph0 swung %.2f of the supply between %.0f and %.0f ns in the %s run; it runs whole"
              % (swing, CHECK[mode] * 1e9, SPLIT[mode] * 1e9, mode))
        t, (ph0, vreg, vdac) = spice.read_wrdata(_simulate(corner, mode, folder), 3)
        return t, ph0, vreg, vdac
    pieces = []
    for part in PARTS[mode]:
        t, columns = spice.read_wrdata(_simulate(corner, mode, folder, part, state), 3)
        pieces.append((t + span(mode, part)[0], columns))
        if part != PARTS[mode][-1]:
            state = read_ic(folder / ("%s.ic" % part_name(mode, part)))
    t, (ph0, vreg, vdac) = joined(pieces)
    return t, ph0, vreg, vdac


def main():
    corner = spice.Corner()

    t, ph0, vreg, vdac = _run(corner, "sequence")
    cycles = full_swing_ends(t, ph0, vreg)
    if np.count_nonzero(cycles > LDO_ON) < CYCLES:
        # A ring that has not started by the end of the run fails the row with
        # the run's length, which is a lower bound and longer than the limit.
        print("the ring made %d full-swing cycles in the %.1f ns after the regulator's enable, "
              "%d needed: it did not start; ring_start_ns is the run length, a lower bound"
              % (np.count_nonzero(cycles > LDO_ON), (STOP - LDO_ON) * 1e9, CYCLES))
        spice.figure("ring_start_ns", (STOP - LDO_ON) * 1e9)
        return 0
    # The row's figure is printed before the other runs, which judge the
    # start pulse alone and may find a ring that does not start.
    spice.figure("ring_start_ns", start_time(t, ph0, vreg, LDO_ON) * 1e9)
    first = window_frequency(t, ph0, vreg, SAMPLE)
    inside = (t >= SAMPLE[0]) & (t <= SAMPLE[1])
    first_levels = float(np.mean(vdac[inside])), float(np.mean(vreg[inside]))

    t, ph0, vreg, vdac = _run(corner, "settled")
    keep = t >= tuning.SETTLE
    try:
        settled = tuning.settled_frequency(t, ph0, 0.5 * float(np.mean(vreg[keep])))
    except measure.MeasureError as error:
        print("from the start pulse with vreg settled the ring did not run (%s); "
              "the first sample's error is not measured" % error)
        settled = None
    if settled is not None:
        settled_levels = float(np.mean(vdac[keep])), float(np.mean(vreg[keep]))
        first_error = (first - settled) / settled * 100
        print("band %d, code %d: %.1f MHz at the first search sample, %.1f MHz settled, "
              "signed error %+.2f %%" % (BAND, CODE, first / 1e6, settled / 1e6, first_error))
        print("vdac and vreg: %.4f V and %.4f V at the first search sample, %.4f V and %.4f V settled"
              % (first_levels + settled_levels))

    t, ph0, vreg, vdac = _run(corner, "latched")
    try:
        latch = start_time(t, ph0, vreg, 0.0)
    except measure.MeasureError as error:
        print("from the latched pattern the ring did not start in the %.0f ns run (%s); "
              "latch_start_ns is the run length, a lower bound" % (LATCH_STOP * 1e9, error))
        latch = LATCH_STOP
    print("from the latched pattern the ring %s" % (
        "started by itself" if latch < LATCH_WAIT else "needed the start pulse at %g ns" % (LATCH_WAIT * 1e9)))
    spice.figure("latch_start_ns", latch * 1e9)
    if settled is not None:
        spice.figure("first_sample_error_pct", abs(first_error))


if __name__ == "__main__":
    try:
        status = main()
    except (spice.SimError, measure.MeasureError, ValueError) as error:
        print("startup failed: %s" % error, file=sys.stderr)
        status = 1
    spice.print_cpu("startup")
    sys.exit(status)

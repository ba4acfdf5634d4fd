# ------------------------------------------------------------------------------
# supply.py    jitter at 800 MHz from a 20 MHz rail tone
# ------------------------------------------------------------------------------

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import lockpoint, measure, phases, running, spice

TONE           = 20e6
TONE_PP        = 20e-3
WINDOW         = 2 / TONE
# The window figures at tt moved by up to 0.07 ps between 200 and 150 steps a
# cycle, with no trend, and by no more at 100 steps, so the window runs at 100.
STEPS          = 100
DRIFT_MAX      = 0.003       # quiet frequency change across the window
WORKERS        = 2

RAILS = ("vdd", "vddr", "vddb")
BLOCK_RAILS = {"bias": "vddr", "dac": "vddr", "ldo": "vddr", "clkbuf": "vddb"}

# figure, the rails that carry the tone, and the tone's lead on its window.
# vddr feeds the bias, DAC and regulator, vddb the buffers, and vdd the dummy
# clock loads. A tone starting on vddr leaves an offset in the mean edge
# shift that decays most slowly at ss, where it still moves by 0.1 ps between
# the two tone periods of a window that opens 110 ns after the tone starts.
# The buffers alone settle within a few ring periods.
CASES = [("jitter_pp_ps",         ("vdd", "vddr", "vddb"), 110e-9),
         ("regulator_rail_pp_ps", ("vddr",),               110e-9),
         ("buffer_rail_pp_ps",    ("vddb",),               10e-9)]
QUIET = "quiet"


# ---------------------------------------------------------------- measurement

def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3:
        raise measure.MeasureError("%s: fewer than three edges" % name)
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("%s: edge times must be finite and rising" % name)
    return edges


def paired_shift(toned, quiet, tone=TONE):
    """Quiet edge times and the shift of the toned edge paired with each.

    The edges are paired by nearness, and every quiet edge must have its own
    toned edge within a quarter period."""
    toned = _edges(toned, "toned run")
    quiet = _edges(quiet, "quiet run")
    period = float(np.median(np.diff(quiet)))
    # an edge at either end of the window may have left it in one run only
    quiet = quiet[(quiet > toned[0] - period / 4) & (quiet < toned[-1] + period / 4)]
    if quiet.size < 3:
        raise measure.MeasureError("toned and quiet runs share fewer than three edges")
    index = np.clip(np.searchsorted(toned, quiet), 1, toned.size - 1)
    index = np.where(np.abs(toned[index - 1] - quiet) < np.abs(toned[index] - quiet),
                     index - 1, index)
    shift = toned[index] - quiet
    if np.any(np.abs(shift) > period / 4) or np.unique(index).size != index.size:
        raise measure.MeasureError("toned and quiet edges do not pair within a quarter period")
    if quiet[-1] - quiet[0] < 1 / tone:
        raise measure.MeasureError("the window is shorter than one tone period")
    return quiet, shift


def edge_shift(toned, quiet, tone=TONE):
    """Shift of each toned edge against the same edge of the quiet twin.

    A common offset and a common rate are removed by a least-squares fit
    that also carries the tone's sine and cosine, so that the tone itself
    does not bias the rate. Returns (quiet edge times, shift)."""
    quiet, shift = paired_shift(toned, quiet, tone)
    phase = 2 * np.pi * tone * (quiet - quiet[0])
    time = quiet - quiet[0]
    basis = np.column_stack([np.ones_like(time), time, np.sin(phase), np.cos(phase)])
    coeff = np.linalg.lstsq(basis, shift, rcond=None)[0]
    return quiet, shift - basis[:, :2] @ coeff[:2]


def shift_pp(toned, quiet, tone=TONE):
    """Peak-to-peak of the edge shift, and that of its tone component alone."""
    time, shift = edge_shift(toned, quiet, tone)
    phase = 2 * np.pi * tone * (time - time[0])
    basis = np.column_stack([np.sin(phase), np.cos(phase)])
    coeff = np.linalg.lstsq(basis, shift - shift.mean(), rcond=None)[0]
    return float(shift.max() - shift.min()), float(2 * np.hypot(*coeff))


def shift_means(toned, quiet, tone=TONE):
    """Mean edge shift over the first and over the last tone period, before
    any offset or rate is removed."""
    time, shift = paired_shift(toned, quiet, tone)
    first = shift[time < time[0] + 1 / tone]
    last = shift[time > time[-1] - 1 / tone]
    if time[-1] - time[0] < 2 / tone * 0.95 or first.size < 3 or last.size < 3:
        raise measure.MeasureError("the window holds fewer than two tone periods")
    return float(first.mean()), float(last.mean())


def drift(edges, span):
    """Relative frequency change from the first span of edges to the last."""
    edges = _edges(edges, "quiet run")
    if edges[-1] - edges[0] < 2 * span:
        raise measure.MeasureError("the run is shorter than two spans of %g s" % span)
    first = edges[edges <= edges[0] + span]
    last = edges[edges >= edges[-1] - span]
    if first.size < 3 or last.size < 3:
        raise measure.MeasureError("too few edges in a span of %g s" % span)
    f_first = (first.size - 1) / (first[-1] - first[0])
    f_last = (last.size - 1) / (last[-1] - last[0])
    return float(f_last / f_first - 1)


def window_changes(quiet, leads, window=WINDOW):
    """Frequency change of the quiet twin across each toned window, as
    (lead, change) from the earliest window to the latest."""
    quiet = _edges(quiet, "quiet run")
    changes = []
    for lead in sorted(set(leads)):
        inside = quiet[(quiet >= lead) & (quiet <= lead + window)]
        if inside.size < 3 or inside[-1] - inside[0] < window * 0.95:
            raise measure.MeasureError("the quiet run does not cover the window from %g s" % lead)
        changes.append((lead, drift(inside, window / 4)))
    return changes


# ---------------------------------------------------------------- deck

def deck(corner, band, code, toned, control, point=None):
    vdd = corner.vdd
    title = "supply tone at %s, band %d, code %d, tone on %s" % (
        corner.name, band, code, " ".join(toned) or "no rail")
    # KLU solves faster than Sparse 1.3 and gives the same waveforms within 0.2 uV
    lines = [corner.preamble(title).rstrip(), ".option method=trap klu", "",
             phases.rule("supplies")]
    for rail in RAILS:
        if rail in toned:
            lines.append("v%s %s 0 sin(%g %g %g)" % (rail, rail, vdd, TONE_PP / 2, TONE))
        else:
            lines.append("v%s %s 0 %g" % (rail, rail, vdd))
    lines.append("")
    # a run from the running point starts with the ring running
    start = 0 if point else [(0, 1), (0.2e-9, 0)]
    lines += phases.controls(vdd, code, band, start=start, edge=80e-12)
    lines += phases.blocks(rails=BLOCK_RAILS)
    lines += phases.loads(rails=BLOCK_RAILS)
    if point:
        lines += [phases.rule("running point")]
        lines += running.start_lines(point.levels, point.ring) + [""]
    lines += [".control"] + control + [".endc", ".end", ""]
    return "\n".join(lines)


def window(corner, band, code, toned, point, name, start, stop):
    """Edges of clk0 from start to stop in a run from the running point."""
    folder = corner.dir / name
    path = folder / "clk0.dat"
    path.unlink(missing_ok=True)
    step = 1 / (STEPS * lockpoint.TARGET)
    control = ["tran %g %g %g %g" % (step, stop, start, step),
               "wrdata %s v(clk0)" % path]
    spice.run(deck(corner, band, code, toned, control, point), name, folder, timeout=3600)
    t, (clk,) = spice.read_wrdata(path, 1)
    return measure.crossings(t, clk, corner.vdd / 2, "rise")


def spans(cases=CASES, window=WINDOW):
    """Start and stop of every run, the quiet twin first. The twin pairs
    edges by time, so it covers every toned window."""
    if not cases:
        raise ValueError("no toned runs")
    leads = [lead for _, _, lead in cases]
    if min(leads) < 0:
        raise ValueError("a lead must not be negative")
    return ([(QUIET, (), min(leads), max(leads) + window)]
            + [(name, toned, lead, lead + window) for name, toned, lead in cases])


# ---------------------------------------------------------------- bench

def main():
    corner = spice.Corner()
    print("supply bench at corner %s (transistors, noiseless: deterministic supply-induced jitter)"
          % corner.name)
    lock = lockpoint.find_from_plan(corner, corner.dir / "lock")
    band, code, point = lock.band, lock.code, lock.point

    # quiet twin and toned runs from one running point; ngspice is
    # deterministic, so whatever the quiet run still does is removed edge
    # by edge
    runs = spans()
    with ThreadPoolExecutor(max_workers=spice.workers(WORKERS)) as pool:
        jobs = [pool.submit(window, corner, band, code, toned, point, name, start, stop)
                for name, toned, start, stop in runs]
        edges = dict(zip([name for name, *_ in runs], [job.result() for job in jobs]))

    _, _, start, stop = runs[0]
    quiet = edges[QUIET]
    quiet = quiet[quiet >= start]
    f = (quiet.size - 1) / (quiet[-1] - quiet[0])
    changes = window_changes(quiet, [lead for _, _, lead in CASES])
    print("quiet run: band %d at code %d, %.2f MHz, %d edges in %.0f ns, frequency change %s"
          % (band, code, f / 1e6, quiet.size, (stop - start) * 1e9,
             " and ".join("%+.3f %% across the window from %.0f ns" % (100 * change, lead * 1e9)
                          for lead, change in changes)))
    if lockpoint.missed(f):
        raise measure.MeasureError("quiet ring at %.2f MHz, not within %.0f %% of %.0f MHz"
                                   % (f / 1e6, 100 * lockpoint.ACCEPT, lockpoint.TARGET / 1e6))
    for lead, change in changes:
        if abs(change) > DRIFT_MAX:
            raise measure.MeasureError("quiet ring not settled: %+.3f %% across the window from %.0f ns"
                                       % (100 * change, lead * 1e9))
    for name, toned, lead in CASES:
        total, tone = shift_pp(edges[name], quiet)
        first, last = shift_means(edges[name], quiet)
        print("%s: tone on %s from %.0f ns before the window, shift %.3f ps pp, %.3f ps pp at %.0f MHz, "
              "mean %+.3f ps over the first tone period and %+.3f ps over the last, drift %+.3f ps"
              % (name, " ".join(toned), lead * 1e9, total * 1e12, tone * 1e12, TONE / 1e6, first * 1e12,
                 last * 1e12, (last - first) * 1e12))
        spice.figure(name, total * 1e12)
    spice.print_cpu("supply")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, OSError, ValueError) as error:
        print("supply bench failed: %s" % error)
        sys.exit(1)

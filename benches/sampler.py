# ------------------------------------------------------------------------------
# sampler.py    sampler decision and settling across a phase crossing
# ------------------------------------------------------------------------------

import sys

import numpy as np

from benches import spice
from benches.counter import kit_cells
from benches.counting import last_change, slow_window
from benches.measure import MeasureError, crossings

RING_PERIOD = 1.25e-9
RING_SWING = 1.2
RING_EDGE = 200e-12
RING_SOURCE_OHMS = 500
REF_EDGE = 100e-12
REF_HIGH = 1.2e-9
SETTLE_LIMIT = 1e-9
DECIDED = 100e-12
STEP = 2e-12
# Edge times come from the sources' breakpoints, so 10 ps steps moved the
# aperture by 0.03 ps against 4 ps steps. The coarse and bracket passes only
# place the fine one and run at 20 ps. The fine pass keeps 10 ps, because at
# 20 ps the latest settling of the sweep came 50 ps sooner.
MAX_STEP = 10e-12
PLACING_STEP = 20e-12

COARSE = np.arange(-160e-12, 61e-12, 10e-12)
FINE = np.arange(-5e-12, 5.01e-12, 0.5e-12)
FAR = (-200e-12, -100e-12, 100e-12, 200e-12)
GUESS = 30e-12
COARSE_STRIDE = 4
BRACKET_POINTS = COARSE_STRIDE - 1
IDLE_SAMPLERS = 6


def ref_pwl(edges, highs, vdd):
    points = [(0.0, 0.0)]
    for edge, high in zip(edges, highs):
        for time, level in ((edge - REF_EDGE / 2, 0.0), (edge + REF_EDGE / 2, vdd),
                            (edge + high - REF_EDGE / 2, vdd), (edge + high + REF_EDGE / 2, 0.0)):
            points.append((time, level))
    return " ".join("%.4fp %.4g" % (time * 1e12, level) for time, level in points)


def deck(corner, ref, stop, max_step=MAX_STEP):
    vdd = corner.vdd
    half = RING_PERIOD / 2 - RING_EDGE
    lines = [
        corner.preamble("sampler: refbuf and saff across a phase crossing"),
        ".include %s" % kit_cells(["sky130_fd_sc_hd__dfxtp_1"], corner.dir),
        "",
        "* ---------------------------------------------------------------- supply",
        "vdd vdd 0 %g" % vdd,
        "",
        "* ---------------------------------------------------------------- ring phases k and k+4",
        "vpa pa_src 0 pulse(0 %g 100p %gp %gp %gp %gp)" % (RING_SWING, RING_EDGE * 1e12,
                                                         RING_EDGE * 1e12, half * 1e12, RING_PERIOD * 1e12),
        "vpb pb_src 0 pulse(%g 0 100p %gp %gp %gp %gp)" % (RING_SWING, RING_EDGE * 1e12,
                                                         RING_EDGE * 1e12, half * 1e12, RING_PERIOD * 1e12),
        "rpa pa_src pa %d" % RING_SOURCE_OHMS,
        "rpb pb_src pb %d" % RING_SOURCE_OHMS,
        "xba pa clka vdd 0 clkbuf",
        "xbb pb clkb vdd 0 clkbuf",
        "",
        "* spines (wire estimate) and the counter input dummies",
        "cspa clka 0 60f",
        "cspb clkb 0 60f",
        "xdna 0 clka 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xdpa vdd clka vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xdnb 0 clkb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xdpb vdd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "",
        "* ---------------------------------------------------------------- reference",
        "vref ref_src 0 pwl(%s)" % ref,
        "rref ref_src ref_pin 50",
        "xref ref_pin ref vdd 0 refbuf",
        "",
        "* ---------------------------------------------------------------- samplers",
        "xsk clka clkb ref qk vdd 0 saff",
        "xsj clkb clka ref qj vdd 0 saff",
    ]
    # The six idle samplers see the same inputs, so one instance with m=6
    # loads the reference exactly as they do, for about half the CPU.
    lines.append("xsidle vdd 0 ref qidle vdd 0 saff m=%d" % IDLE_SAMPLERS)
    lines += [
        "* counter reference input dummy",
        "xdnr 0 ref 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
        "xdpr vdd ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "",
        "* ---------------------------------------------------------------- logic inputs",
        "xfk 0 qk 0 0 vdd vdd fqk sky130_fd_sc_hd__dfxtp_1",
        "xfj 0 qj 0 0 vdd vdd fqj sky130_fd_sc_hd__dfxtp_1",
        "cqk qk 0 10f",
        "cqj qj 0 10f",
        "",
        ".option klu",
        ".control",
        "tran %gp %gp 0 %gp" % (STEP * 1e12, stop * 1e12, max_step * 1e12),
        "wrdata sampler.txt v(ref_pin) v(ref) v(clka) v(clkb) v(qk) v(qj)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def waves(corner, name):
    if (corner.dir / "sampler.txt").is_file():
        (corner.dir / "sampler.txt").rename(corner.dir / ("%s.txt" % name))
    t, (pin, ref, clka, clkb, qk, qj) = spice.read_wrdata(corner.dir / ("%s.txt" % name), 6)
    return t, pin, ref, clka - clkb, qk, qj


def sweep(corner, name, shifts, max_step=MAX_STEP):
    """One sample a ring period and a half: even samples near a rising crossing
    of clk_k over clk_k+4, odd ones near the falling crossing, each at the
    ring-source edge plus a shift. Returns offsets against the crossing at the
    sampler clock, the delay of the last q change after the reference pin edge
    (NaN for none, inf for unresolved) and the final q, for both samplers.

    The reference is compressed to one edge every 1.875 ns. The latch is
    precharged within 0.3 ns, so the shorter low phase leaves every decision
    as it would be at 100 MHz."""
    vdd = corner.vdd
    pins = np.array([RING_PERIOD * (2 + 1.5 * n) + 100e-12 + RING_EDGE / 2 + shift
                     for n, shift in enumerate(shifts)])
    stop = pins[-1] + REF_HIGH + 0.4e-9
    spice.run(deck(corner, ref_pwl(pins, [REF_HIGH] * len(pins), vdd), stop, max_step), name, corner.dir)
    return analyse(corner, name, pins.size)


def analyse(corner, name, count):
    vdd = corner.vdd
    t, pin, ref, diff, qk, qj = waves(corner, name)
    clock = crossings(t, ref, vdd / 2, "rise")
    starts = crossings(t, pin, vdd / 2, "rise")
    if clock.size != count or starts.size != count:
        raise MeasureError("%s: %d reference edges at the samplers for %d sent" % (name, clock.size, count))
    rising = crossings(t, diff, 0.0, "rise")
    falling = crossings(t, diff, 0.0, "fall")
    offsets = []
    for n, edge in enumerate(clock):
        near = rising if n % 2 == 0 else falling
        offsets.append(edge - near[np.argmin(np.abs(near - edge))])

    window = REF_HIGH - 0.05e-9
    results = []
    for q in (qk, qj):
        delays = last_change(t, q, vdd / 2, starts, window)
        final = np.interp(starts + window, t, q)
        delays[(final > 0.2 * vdd) & (final < 0.8 * vdd)] = np.inf
        results.append((delays, final > vdd / 2))
    return np.array(offsets), results


def boundary(offsets, high, rising):
    """Decision boundary of q_k and the spread of its two outcomes.

    The boundary lies midway between the latest offset that still gives the
    value before the crossing and the earliest that gives the value after
    it. The spread is the first minus the second, negative where the two
    outcomes overlap."""
    offsets = np.asarray(offsets, dtype=float)
    after = np.asarray(high if rising else ~np.asarray(high), dtype=bool)
    if after.all() or not after.any():
        raise MeasureError("decision boundary not inside the sweep")
    latest, earliest = offsets[~after].max(), offsets[after].min()
    return 0.5 * (latest + earliest), latest - earliest


def inside(grid, high, rising):
    """The COARSE points between the two grid points that bracket the
    decision boundary, padded with the nearest points outside the bracket to
    BRACKET_POINTS."""
    after = np.asarray(high if rising else ~np.asarray(high), dtype=bool)
    if after.all() or not after.any():
        raise MeasureError("decision boundary not inside the coarse sweep")
    k = int(np.argmax(after))
    if k == 0:
        raise MeasureError("decision boundary before the first coarse point")
    lower, upper = grid[k - 1], grid[k]
    spare = [x for x in COARSE if not np.any(np.isclose(x, grid, rtol=0, atol=1e-15))]
    spare.sort(key=lambda x: (not lower < x < upper, min(abs(x - lower), abs(x - upper))))
    if len(spare) < BRACKET_POINTS:
        raise MeasureError("too few coarse points for the bracket")
    return np.sort(spare[:BRACKET_POINTS])


def main():
    corner = spice.Corner()

    # coarse pass, every fourth point first, then the rest inside each bracket
    first = np.concatenate([COARSE[:-1:COARSE_STRIDE], COARSE[-1:]])
    shifts = np.repeat(first, 2) + GUESS
    offsets, results = sweep(corner, "coarse", shifts, PLACING_STEP)
    fill = [inside(first, results[0][1][parity::2], rising)
            for parity, rising in ((0, True), (1, False))]
    more = np.ravel(np.column_stack(fill)) + GUESS
    offsets_b, results_b = sweep(corner, "bracket", more, PLACING_STEP)
    shifts = np.concatenate([shifts, more])
    offsets = np.concatenate([offsets, offsets_b])
    results = [tuple(np.concatenate([results[k][n], results_b[k][n]]) for n in range(2)) for k in range(2)]
    high = results[0][1]
    rise, _ = boundary(offsets[0::2], high[0::2], True)
    fall, _ = boundary(offsets[1::2], high[1::2], False)
    late = offsets - (shifts - GUESS)
    late = np.array([np.mean(late[0::2]), np.mean(late[1::2])])
    print("coarse boundary %.1f ps rising, %.1f ps falling" % (rise * 1e12, fall * 1e12))

    # fine pass around each boundary, with far points
    fine = np.concatenate([FINE, FAR])
    shifts = np.ravel(np.column_stack([fine + rise - late[0], fine + fall - late[1]])) + GUESS
    offsets_f, results_f = sweep(corner, "fine", shifts)

    offsets = np.concatenate([offsets, offsets_f])
    delays = [np.concatenate([results[k][0], results_f[k][0]]) for k in range(2)]
    finals = [np.concatenate([results[k][1], results_f[k][1]]) for k in range(2)]
    edge = np.tile([True, False], offsets.size // 2)

    errors = 0
    for k, sense in enumerate((True, False)):
        far = np.abs(offsets) >= DECIDED
        wanted = ((offsets > 0) == edge) == sense
        errors += int(np.sum(finals[k][far] != wanted[far]))

    changed = np.concatenate(delays)
    changed = changed[~np.isnan(changed)]
    if changed.size == 0:
        raise MeasureError("no sampler output changed in the sweep")
    window = 0.0
    for k in range(2):
        for kind in (True, False):
            window = max(window, slow_window(offsets[edge == kind], delays[k][edge == kind], SETTLE_LIMIT))
    aperture, overlap = boundary(offsets[edge], finals[0][edge], True)
    print("outcomes overlap by %.1f ps around the rising-crossing boundary" % (max(overlap, 0) * 1e12))

    print("the logic takes q on the falling reference edge, 5 ns after the rising edge")
    spice.figure("q_settle_max_ns", np.max(np.where(np.isinf(changed), REF_HIGH, changed)) * 1e9)
    spice.figure("q_settle_min_ns", np.min(changed) * 1e9)
    spice.figure("metastable_window_ps", window * 1e12)
    spice.figure("decision_errors", errors, "%d")
    spice.figure("aperture_ps", aperture * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, MeasureError) as error:
        print("sampler failed: %s" % error)
        spice.print_cpu("sampler")
        sys.exit(1)
    spice.print_cpu("sampler")

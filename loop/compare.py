# ------------------------------------------------------------------------------
# compare.py    phase-step response of model and transistors
# ------------------------------------------------------------------------------

import numpy as np

from loop import waves

BAND = 1.0 / 16       # settled within +-1 T/16


class CompareError(ValueError):
    pass


def step_index(phase, near, step_cycles, search=3, tolerance=0.5):
    """Index of the first late reference edge: the largest phase jump at
    near..near+search, taken against the median jump ahead of them, which
    must be within tolerance of step_cycles."""
    phase = np.asarray(phase, dtype=float)
    if not 1 <= near < phase.size - search:
        raise CompareError("step edge %d outside a record of %d edges" % (near, phase.size))
    jumps = waves.wrap(np.diff(phase))
    if near >= 2:
        jumps = jumps - np.median(jumps[:near - 1])
    window = range(near, near + search + 1)
    index = max(window, key=lambda j: jumps[j - 1])
    if abs(jumps[index - 1] - step_cycles) > tolerance * abs(step_cycles):
        raise CompareError("no phase step of %.3f cycle near edge %d (largest %.3f)"
                           % (step_cycles, near, jumps[index - 1]))
    return index


def crossing(rest, index):
    """Cycles to the fall of rest through BAND after sample index (interpolated)."""
    return index + (rest[index] - BAND) / (rest[index] - rest[index + 1])


def response(phase, codes, index, before, after, span=None):
    """Settling and code excursion after the step at edge index.

    The phase is taken against its circular mean over `before` edges ahead
    of the step. codes must be aligned so that codes[index] is the first
    code that answers the error sampled at edge index (see aligned_codes).
    Returns (settle, first, peak): the reference cycles from the step until
    the phase stays within +-1/16 cycle over the next `after` edges, and
    until it first comes back within it (both interpolated, None when it
    never does), and the largest departure of the DAC code over `span`
    cycles (after by default) from its mean over the `before` cycles that
    still answer errors sampled ahead of the step."""
    phase = np.asarray(phase, dtype=float)
    codes = np.asarray(codes, dtype=float)
    span = after if span is None else span
    if index - before < 0 or index + after > phase.size or before < 2 or after < 2:
        raise CompareError("record too short for %d edges before and %d after edge %d"
                           % (before, after, index))
    if span < 2 or index + span > codes.size:
        raise CompareError("code record too short for %d cycles after edge %d" % (span, index))
    ahead = phase[index - before:index]
    angle = 2 * np.pi * ahead
    centre = np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) / (2 * np.pi)
    rest = np.abs(waves.wrap(phase[index:index + after] - centre))
    outside = rest > BAND
    if not outside[0]:
        raise CompareError("the step leaves the phase within 1/16 cycle")
    inside = np.nonzero(~outside)[0]
    first = crossing(rest, inside[0] - 1) if inside.size else None
    if outside[-1]:
        settle = None
    else:
        settle = crossing(rest, np.nonzero(outside)[0][-1])
    base = np.mean(codes[index - before:index])
    peak = float(np.max(np.abs(codes[index:index + span] - base)))
    return settle, first, peak


def aligned_codes(codes, latency):
    """The code record moved earlier by the logic's latency from a sampled
    edge to the code that answers it, so that entry j answers edge j."""
    codes = np.asarray(codes, dtype=float)
    if latency < 0 or codes.size <= latency:
        raise CompareError("a code record of %d cycles holds no answer after a latency of %d"
                           % (codes.size, latency))
    return codes[latency:]


# ---------------------------------------------------------------- matched state

def sampler_turn(phase, errors):
    """Phase of the samplers' turn from error -1 to +1, in the phase record's
    own cycles, from the errors decoded at its edges.

    Each decoded error e places the phase within [(e - 1)/16, (e + 1)/16)
    cycle of the turn, so the turn lies in the intersection of those bins,
    whose middle is returned. None marks an edge without a decoded error."""
    phase = np.asarray(phase, dtype=float)
    if len(errors) > phase.size:
        raise CompareError("more errors than phases")
    lead = phase[0] + waves.wrap(phase[:len(errors)] - phase[0])
    low, high = -np.inf, np.inf
    for value, error in zip(lead, errors):
        if error is None:
            continue
        if error % 2 != 1 or abs(error) > 7:
            raise CompareError("decoded error %r is not an odd number within +-7" % error)
        low = max(low, value - (error + 1) / 16.0)
        high = min(high, value - (error - 1) / 16.0)
    if not np.isfinite(low) or not np.isfinite(high):
        raise CompareError("no decoded error to place the samplers' turn")
    if low >= high:
        raise CompareError("the decoded errors disagree with the phase record by %.3f cycle"
                           % (low - high))
    return (low + high) / 2


def matched_edges(phase, locked, lead, errors, first=1, states=1, separation=0.0):
    """Edges of a free model record whose state is nearest the transistors'
    at their step, for the model's step to land on, nearest first.

    lead is the transistor phase against its samplers' turn at the edges
    ahead of the step, and errors its decoded errors there (None matches
    any). The model's phase is against its own turn at 0. A candidate edge
    has the model locked and erring as the transistors over the edges
    ahead of it, and its cost is the distance of the last phase and of each
    change of phase from the transistors'. When no edge errs as the
    transistors over all their errors, the earliest are dropped one by one.
    Up to `states` edges are returned, each with a last phase at least
    `separation` cycle from those of the nearer ones. Returns a list of
    (edge, cost, errors matched)."""
    phase = np.asarray(phase, dtype=float)
    locked = np.asarray(locked)
    lead = np.asarray(lead, dtype=float)
    if lead.size < 2 or lead.size > len(errors):
        raise CompareError("the matched state needs two to %d phases" % len(errors))
    if locked.size != phase.size:
        raise CompareError("lock flags and phases differ in length")
    if states < 1:
        raise CompareError("at least one matched state is needed")
    model_errors = waves.quantised_error(phase)
    drift = np.diff(lead)
    for count in range(len(errors), 0, -1):
        wanted = list(errors)[len(errors) - count:]
        found = []
        for edge in range(max(first, count), phase.size):
            window = slice(edge - count, edge)
            if not np.all(locked[window]):
                continue
            if any(e is not None and e != m for e, m in zip(wanted, model_errors[window])):
                continue
            ahead = phase[edge - lead.size:edge]
            cost = abs(float(waves.wrap(ahead[-1] - lead[-1])))
            cost += float(np.sum(np.abs(waves.wrap(np.diff(ahead)) - drift)))
            found.append((cost, edge))
        if not found:
            continue
        chosen = []
        for cost, edge in sorted(found):
            if all(abs(float(waves.wrap(phase[edge - 1] - phase[other - 1]))) >= separation
                   for other, _, _ in chosen):
                chosen.append((edge, cost, count))
            if len(chosen) == states:
                break
        return chosen
    raise CompareError("no locked model edge errs as the transistors at the edge before the step")


def matched_edge(phase, locked, lead, errors, first=1):
    """The nearest of matched_edges: (edge, cost, errors matched)."""
    return matched_edges(phase, locked, lead, errors, first)[0]


def mean_response(responses, transistors, record):
    """Mean settling and excursion of model responses from several states,
    with the transistors' settling of the same kind.

    responses and transistors are (settle, first, peak) as response() gives
    them. Settling for good is compared when every record settles for good,
    else the first return. A record that never comes back counts as the
    record length, so the figure is then a lower bound. Returns (model
    settle, model peak, transistor settle, kind, bound), where bound is
    True for such a lower bound."""
    if not responses:
        raise CompareError("no model response to average")
    both = list(responses) + [transistors]
    kind = "for good" if all(r[0] is not None for r in both) else "first return"
    settles = [r[0] if kind == "for good" else r[1] for r in both]
    if all(value is None for value in settles[:-1]) and settles[-1] is None:
        raise CompareError("neither record settles")
    bound = any(value is None for value in settles)
    settles = [record if value is None else value for value in settles]
    return (float(np.mean(settles[:-1])), float(np.mean([r[2] for r in responses])),
            settles[-1], kind, bound)


def settling_pair(model, transistors):
    """Settling times to compare and their kind.

    Settling for good is compared when both records settle for good, else
    the first return within 1/16 cycle, which a loop that overshoots past
    the band before the record ends still shows."""
    if model[0] is not None and transistors[0] is not None:
        return model[0], transistors[0], "for good"
    return model[1], transistors[1], "first return"


def agreement_pct(model, transistors, record=None):
    """Worse relative difference of settling and excursion, against the transistors.

    model and transistors are (settle, peak). A settling time of None (not
    reached within a record of `record` cycles) is taken as the record
    length when the other side settled, so the figure is then a lower bound;
    two unsettled records cannot be compared."""
    (model_settle, model_peak), (settle, peak) = model, transistors
    if model_settle is None and settle is None:
        raise CompareError("neither record settles")
    if model_settle is None or settle is None:
        if record is None:
            raise CompareError("settling not reached within the record")
        model_settle = record if model_settle is None else model_settle
        settle = record if settle is None else settle
    worst = 0.0
    for name, ours, theirs in (("settling", model_settle, settle), ("excursion", model_peak, peak)):
        if theirs <= 0:
            raise CompareError("transistor %s is zero" % name)
        worst = max(worst, abs(ours - theirs) / theirs * 100.0)
    return worst

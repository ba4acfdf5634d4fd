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


def response(phase, codes, index, before, after):
    """Settling and code excursion after the step at edge index.

    The phase is taken against its circular mean over `before` edges ahead
    of the step. Returns (settle, first, peak): the reference cycles from the
    step until the phase stays within +-1/16 cycle over the next `after`
    edges, and until it first comes back within it (both interpolated, None
    when it never does), and the largest departure of the DAC code from its
    mean ahead of the step."""
    phase = np.asarray(phase, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if phase.size != codes.size:
        raise CompareError("phase and code records differ in length")
    if index - before < 0 or index + after > phase.size or before < 2 or after < 2:
        raise CompareError("record too short for %d edges before and %d after edge %d"
                           % (before, after, index))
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
    peak = float(np.max(np.abs(codes[index:index + after] - base)))
    return settle, first, peak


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

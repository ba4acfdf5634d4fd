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


def response(phase, codes, index, before, after):
    """Settling and code excursion after the step at edge index.

    The phase is taken against its circular mean over `before` edges ahead
    of the step. Returns (settle_cycles, peak_codes): the reference cycles
    from the step until the phase stays within +-1/16 cycle over the next
    `after` edges (interpolated, None when it never does), and the largest
    departure of the DAC code from its mean ahead of the step."""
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
    outside = np.nonzero(rest > BAND)[0]
    if outside.size == 0:
        settle = 0.0
    elif outside[-1] == after - 1:
        settle = None
    else:
        last = outside[-1]
        settle = last + (rest[last] - BAND) / (rest[last] - rest[last + 1])
    base = np.mean(codes[index - before:index])
    peak = float(np.max(np.abs(codes[index:index + after] - base)))
    return settle, peak


def agreement_pct(model, transistors, record=None):
    """Worse relative difference of settling and excursion, against the transistors.

    A settling time of None (not settled within a record of `record`
    cycles) is taken as the record length when the other side settled, so
    the figure is then a lower bound; two unsettled records cannot be
    compared."""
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

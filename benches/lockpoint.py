# ------------------------------------------------------------------------------
# lockpoint.py    band and code at which the loop locks
# ------------------------------------------------------------------------------

from pathlib import Path
from typing import NamedTuple

import numpy as np

from benches import measure, running, spice
from model import registers

BANDS = 32
CODES = 512
TARGET = registers.WORD_TOP * 100e6
SEARCH_CODE = registers.SEARCH_CODE

# first run, from the regulator's operating point at a typical ring load
FIRST_BAND = 6
TYPICAL_LOAD = (4e-3, 1.4)          # ring current (A) and vreg (V)
FIRST_RUN = (8e-9, 4e-9)            # stop and start of the mean, s
# A ring far below its plan (near 640 MHz on band 10 at ff with high
# resistors and capacitors) shows one whole cycle from 4 to 8 ns, so the mean
# then starts earlier, at the edge that leaves two cycles before the stop.
FIRST_CYCLES = 2

# first guesses, corrected by the runs that follow
BAND_SLOPE = 0.032                  # period a band adds, as a share of band 0's
DAC_GAIN = 0.58e6                   # Hz a code near 800 MHz, 0.46 to 0.75 from ss to ff

# A band step reaches the bank's gates through 1 kohm and about 1.5 pF, so
# the ring waits 4 ns after a step of one band and 2 ns more for every
# further band.
GAP = 4e-9
GAP_PER_BAND = 2e-9
GAP_MAX = 20e-9
PERIODS = 3                         # ring periods measured on each band
LEAD = 1e-9                         # code run, start to its mean
# 50 steps a period read the ring 0.1 % slower than 100 and 200 steps (tt,
# band 7, code 260)
STEPS = 50

# Nominal plan of each process on the trimmed bank: the band and code of the
# first run, the DAC gain near 800 MHz (Hz a code), the step from the
# planned band to the band above at the search code (a share of the
# frequency), and the band line's slope for the other bands (period a band
# adds, as a share of band 0's). At tt the trim tabs leave the step across
# the carry from band 7 to band 8 at 1.5 to 1.7 %, against 2.4 to 2.7 % for
# the bands around it. tt and ss start at the code that puts the planned
# band at 800 MHz. ff starts on band 10 at 264 instead, where band 10 misses
# 800 MHz at the search code by only 0.5 %, because a reading taken below the
# DAC's carry at 256 could move it across.
class Plan(NamedTuple):
    band: int
    gain: float
    code: int
    step: float
    slope: float


PLAN = {
    "tt": Plan(7,  0.56e6, 268, 0.016, 0.029),
    "ss": Plan(3,  0.45e6, 250, 0.029, 0.033),
    "ff": Plan(10, 0.72e6, 264, 0.023, 0.032),
}

# The first window goes to the highest band that the plan puts within
# MARGIN below 800 MHz at the search code, so that a band the search may
# keep is measured rather than estimated. A band then steps up only where
# its own window puts the band above at least RISE over 800 MHz, because a
# window below the DAC's carry at 256 reads the search code up to 0.5 % fast.
MARGIN = 0.0025
RISE = 0.003
TURNS = 4                           # bands tried for one lock point

# The first run starts from the held ring and reads it 0.2 to 0.6 % faster
# than the settled ring at the same code at tt, ss and ff, so its frequency
# is taken FIRST_BIAS low for the band choice and the first check code. It
# never stands as the lock point, because at ff, 125 C and 1.71 V it read
# 0.8 % slow and at ss and -40 C 2 % fast.
FIRST_BIAS = 0.004

# A bench's own check run within ACCEPT of the target ends the search,
# because the figures do not follow the frequency at that scale. A load run
# must come within TOLERANCE, because the bench's own deck runs later and
# must still land within ACCEPT (at ff, 125 C and 1.71 V a check run at
# 807.4 MHz was followed by a quiet twin at 808.4 MHz). The band choice
# takes the code estimated for the target itself.
TOLERANCE = 0.005                   # off target before a load run's code is corrected
ACCEPT = 0.01                       # off target that voids a bench
CORRECTIONS = 2


class LockPoint(NamedTuple):
    band: int
    code: int
    frequency: float                # last run at band and code, Hz
    search_frequency: float         # band at the search code, Hz
    point: running.Point            # levels that started the last run, ring nodes at its end
    result: object                  # what the last run returned besides


class CodeRun(NamedTuple):
    frequency: float                # Hz
    amps: float                     # ring current, A
    volts: float                    # vreg, V
    ring: dict                      # ring and buffer nodes at the end of the run
    result: object = None


class Checked(NamedTuple):
    run: CodeRun                    # last run on the band
    code: int                       # its code
    ring: dict
    levels: dict
    amps: float
    volts: float
    needed: int                     # code estimated for 800 MHz
    history: list                   # (code, frequency) of the band's runs


# ---------------------------------------------------------------- measurement

def _pairs(first, second, names):
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape or first.size < 2:
        raise measure.MeasureError("need at least two %s with a frequency each" % names)
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise measure.MeasureError("%s or frequencies hold a non-finite value" % names)
    if np.any(second <= 0):
        raise measure.MeasureError("frequencies must be positive")
    return first, second


def band_position(bands, frequencies, target=TARGET):
    """Fractional band at which the ring reaches target, from the straight
    line of period against band through the last two bands given."""
    bands, frequencies = _pairs(bands, frequencies, "bands")
    (b0, b1), (t0, t1) = bands[-2:], 1 / frequencies[-2:]
    if b0 == b1 or (t1 - t0) / (b1 - b0) <= 0:
        raise measure.MeasureError("the period does not rise with the band code")
    return float(b0 + (1 / target - t0) * (b1 - b0) / (t1 - t0))


def search_band(bands, frequencies, target=TARGET):
    """Band on which the search ends: the last one at or above target."""
    position = band_position(bands, frequencies, target)
    band = int(np.floor(position + 1e-9))
    if not 0 <= band < BANDS - 1:
        raise measure.MeasureError("target lies at band %.2f, where the search leaves the search code"
                                   % position)
    return band


def band_frequency(bands, frequencies, band):
    """Frequency of band from the period line through the last two bands."""
    bands, frequencies = _pairs(bands, frequencies, "bands")
    (b0, b1), (t0, t1) = bands[-2:], 1 / frequencies[-2:]
    if b0 == b1:
        raise measure.MeasureError("two different bands are needed")
    return float(1 / (t0 + (band - b0) * (t1 - t0) / (b1 - b0)))


def first_band(frequency, band, target=TARGET, slope=BAND_SLOPE):
    """Band the search is expected to end on, from the frequency of one band."""
    if not (np.isfinite(frequency) and frequency > 0 and 0 <= band < BANDS and slope > 0):
        raise measure.MeasureError("need a positive frequency and slope and a band of the bank")
    base = 1 / (frequency * (1 + slope * band))
    position = (1 / (target * base) - 1) / slope
    return int(np.clip(np.floor(position), 0, BANDS - 2))


def next_code(codes, frequencies, target=TARGET, gain=DAC_GAIN):
    """DAC code expected to put one band at target.

    One point takes the given gain, and two or more the secant through the
    last two."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.ndim != 1 or codes.shape != frequencies.shape or codes.size == 0:
        raise measure.MeasureError("need one frequency for each code")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(frequencies))):
        raise measure.MeasureError("codes or frequencies hold a non-finite value")
    if codes.size > 1:
        (c0, c1), (f0, f1) = codes[-2:], frequencies[-2:]
        if c0 == c1:
            raise measure.MeasureError("the last two codes are the same")
        gain = (f1 - f0) / (c1 - c0)
    if not gain > 0:
        raise measure.MeasureError("the frequency does not rise with the DAC code")
    code = codes[-1] + (target - frequencies[-1]) / gain
    return int(np.clip(np.round(code), 0, CODES - 1))


def shifted(frequency, band, other, slope=BAND_SLOPE):
    """Frequency of band other, from that of band on a period line of the given slope."""
    if not (np.isfinite(frequency) and frequency > 0 and slope > 0):
        raise measure.MeasureError("need a positive frequency and slope")
    return float(frequency * (1 + slope * band) / (1 + slope * other))


def gap(step):
    """Wait after a step of the band code by step, before the ring is measured."""
    crossed = abs(int(step))
    return 0.0 if crossed == 0 else min(GAP + GAP_PER_BAND * (crossed - 1), GAP_MAX)


def missed(frequency, target=TARGET, accept=ACCEPT):
    """True where frequency lies further than accept from target."""
    if not (np.isfinite(frequency) and frequency > 0):
        raise measure.MeasureError("frequency must be positive and finite")
    return abs(frequency / target - 1) > accept


# ---------------------------------------------------------------- runs

def regulator_levels(corner, code, folder, name, amps, volts, guide=None):
    """Regulator nodes at the operating point with the ring's running load,
    as running.regulator_levels gives them.

    guide holds the levels of an earlier point, given as .nodeset, which
    spares the operating point its gmin stepping."""
    if not guide:
        return running.regulator_levels(corner, code, folder, name, amps, volts)
    vdd = corner.vdd
    text = running.regulator_deck(corner.preamble("regulator at ring load %s at %s, code %d"
                                                  % (name, corner.name, code)), vdd, code, amps, volts)
    hints = [".nodeset v(%s)=%.6g" % (node, guide[node])
             for node in running.REGULATOR_NODES[1:] + running.GUIDED_NODES if node in guide]
    text = text.replace(".option method=trap klu", "\n".join(hints + [".option method=trap klu"]), 1)
    log = spice.run(text, name, folder, timeout=600)
    levels = {node: spice.printed(log, "v(%s)" % node) for node in running.REGULATOR_NODES + running.GUIDED_NODES}
    if not all(0 < level < vdd for level in levels.values()):
        raise spice.SimError("regulator levels at code %d are off: %s" % (
            code, ", ".join("%s %.4f V" % item for item in levels.items())))
    return levels


def _run(corner, bands, code, folder, name, stop, step, levels, ring):
    """Ring load run with the band stepped as bands (time, band) give."""
    # The deck keeps four digits of the stop time, and ngspice may end a hair
    # before it, so the ring nodes are read 1 ps earlier.
    stop = float("%.4g" % (stop * 1e9)) * 1e-9
    data = Path(folder) / (name + ".dat")
    data.unlink(missing_ok=True)
    title = "ring load %s at %s, code %d, bands %s" % (
        name, corner.name, code, " ".join("%d" % band for _, band in bands))
    text = running.ring_load_deck(corner.preamble(title), corner.vdd, bands, code, stop * 1e9, step * 1e12,
                                  data.name, levels, ring, snapshot_ns=stop * 1e9 - 1e-3)
    log = spice.run(text, name, folder, timeout=900)
    t, (vreg, current, clock) = spice.read_wrdata(data, 3)
    return running.read_snapshot(log), t, vreg, current, clock


def _mean(corner, t, vreg, current, clock, start, stop):
    """Frequency, ring current and vreg over the whole cycles from start to stop."""
    amps, volts = running.running_load(t, vreg, current, clock, corner.vdd / 2, start, stop)
    edges = measure.crossings(t, clock, corner.vdd / 2)
    edges = edges[(edges >= start) & (edges <= stop)]
    return (edges.size - 1) / (edges[-1] - edges[0]), amps, volts


def load_code_run(corner, folder, band, code, levels, ring, wait):
    """Ring load run on band at code, measured from wait + LEAD."""
    stop = wait + LEAD + PERIODS * 1.1 / TARGET
    ring, t, vreg, current, clock = _run(corner, [(0, band)], code, folder, "lock_code%03d" % code,
                                         stop, 1 / (STEPS * TARGET), levels, ring)
    return CodeRun(*_mean(corner, t, vreg, current, clock, wait + LEAD, stop), ring)


def find(corner, folder, code_run=None):
    """Lock point of word 8 on the settled ring, with its running point.

    code_run(band, code, levels, ring, wait) runs the chosen band at a code
    from the regulator's levels and the ring's nodes, and returns a CodeRun
    whose frequency must be read after wait. Without it a short ring load
    run is used."""
    folder, step, code_run = _setup(corner, folder, code_run)
    periods = PERIODS * 1.1 / TARGET

    # first band, held ring on a typical load
    ring, levels, f_first, amps, volts = _first_run(corner, folder, FIRST_BAND, step)
    levels = regulator_levels(corner, SEARCH_CODE, folder, "lock_regulator1", amps, volts, levels)
    guess = first_band(f_first, FIRST_BAND)

    # two bands at the search code, ending on the likelier one
    order = (guess + 1, guess)
    steps_at, windows, time, before = [], [], 0.0, FIRST_BAND
    for band in order:
        begin = time + gap(band - before)
        windows.append((begin, begin + periods))
        steps_at.append((time, band))
        time, before = begin + periods, band
    ring, t, vreg, current, clock = _run(corner, steps_at, SEARCH_CODE, folder, "lock_search",
                                         time, step, levels, ring)
    measured = [_mean(corner, t, vreg, current, clock, begin, end) for begin, end in windows]
    f_search = [f for f, _, _ in measured]
    band = search_band(order[::-1], f_search[::-1])
    f_band = band_frequency(order[::-1], f_search[::-1], band)
    _, amps, volts = measured[order.index(band)] if band in order else measured[-1]
    print("lock point: band %d held %.1f MHz, bands %d and %d at code %d %.1f and %.1f MHz, band %d chosen"
          % (FIRST_BAND, f_first / 1e6, order[1], order[0], SEARCH_CODE, f_search[1] / 1e6,
             f_search[0] / 1e6, band))

    # code runs on the chosen band, from the settled search run
    checked = _check_runs(corner, folder, code_run, band, order[-1], f_band, DAC_GAIN, ring, levels,
                          amps, volts, settled=True)
    return _lock_point(band, checked, f_band, step)


def find_from_plan(corner, folder, code_run=None):
    """Lock point of word 8 from the nominal plan of the corner's process.

    One load run on the planned band at the planned code estimates every
    band at the search code, and code_run, as in find, is the check run at
    the code for 800 MHz. A band that runs below 800 MHz at the search code
    gives way to a lower band, and one whose window puts a higher band at
    800 MHz there gives way to that band. A process without a plan takes
    the full search of find."""
    if corner.process not in PLAN:
        return find(corner, folder, code_run)
    tolerance = TOLERANCE if code_run is None else ACCEPT
    folder, step, code_run = _setup(corner, folder, code_run)
    plan = PLAN[corner.process]

    # planned band at the planned code, held ring on a typical load
    ring, levels, f_planned, amps, volts = _first_run(corner, folder, plan.band, step, plan.code)
    f_settled = f_planned / (1 + FIRST_BIAS)
    f_search = f_settled + plan.gain * (SEARCH_CODE - plan.code)
    band = plan_band(f_search, plan)
    f_band = plan_frequency(f_search, plan, band)
    print("lock point: band %d at code %d %.1f MHz, taken as %.1f MHz and %.1f MHz at the search code, "
          "band %d chosen at %.1f MHz" % (plan.band, plan.code, f_planned / 1e6, f_settled / 1e6,
                                          f_search / 1e6, band, f_band / 1e6))

    # check runs, band by band, until a band is kept
    tried, before, regulators, turns = {}, plan.band, {}, 0
    while band not in tried or abs(tried[band].run.frequency / TARGET - 1) > tolerance:
        if turns == TURNS:
            raise measure.MeasureError("no band settled after runs on bands %s"
                                       % ", ".join("%d" % b for b in tried))
        if band in tried:
            f_band = at_search(tried[band].history, plan.gain)
        step_up = band_step(plan, band) if band < BANDS - 1 and band + 1 not in tried else None
        checked = _check_runs(corner, folder, code_run, band, before, f_band, plan.gain, ring, levels,
                              amps, volts, step_back=True, step_up=step_up, tolerance=tolerance,
                              regulators=regulators)
        tried[band], before, turns = checked, band, turns + 1
        ring, levels, amps, volts = checked.ring, checked.levels, checked.amps, checked.volts
        f_own = at_search(checked.history, plan.gain)
        if below_search(f_own, band):
            lower = band - 1 if band - 1 in tried else plan_band(f_own, plan, band=band, bands=range(band))
            print("lock point: band %d runs at %.1f MHz at the search code, band %d taken"
                  % (band, f_own / 1e6, lower))
            band, f_band = lower, band_frequency_from(f_own, plan, band, lower)
        elif step_up and f_own / (1 + step_up) >= TARGET * (1 + RISE):
            ceiling = min([b for b in tried if b > band] + [BANDS])
            upper = plan_band(f_own, plan, TARGET * (1 + RISE), 0.0, band, range(band + 1, ceiling))
            f_band = band_frequency_from(f_own, plan, band, upper)
            print("lock point: band %d at %.1f MHz at the search code puts band %d at %.1f MHz, "
                  "band %d taken" % (band, f_own / 1e6, upper, f_band / 1e6, upper))
            band = upper

    checked = tried[band]
    f_own = at_search(checked.history, plan.gain)
    above = ("band %d %s" % (band + 1, "runs below 800 MHz there" if band + 1 in tried else
                             "%.1f MHz" % (f_own / (1 + band_step(plan, band)) / 1e6))
             if band < BANDS - 1 else "no band above")
    print("lock point: band %d at code %d %.2f MHz, at the search code band %d %.1f MHz and %s"
          % (band, checked.code, checked.run.frequency / 1e6, band, f_own / 1e6, above))
    return _lock_point(band, checked, f_own, step)


def plan_frequency(f_search, plan, band):
    """Frequency of band at the search code, from the planned band's there."""
    if not (np.isfinite(f_search) and f_search > 0):
        raise measure.MeasureError("frequency at the search code must be positive")
    if not (0 <= band < BANDS and plan.step > 0):
        raise measure.MeasureError("need a band of the bank and a positive plan step")
    if band > plan.band:
        return shifted(f_search / (1 + plan.step), plan.band + 1, band, plan.slope)
    return shifted(f_search, plan.band, band, plan.slope)


def band_step(plan, band):
    """Step from band to the band above at the search code, as a share of the frequency."""
    return plan_frequency(TARGET, plan, band) / plan_frequency(TARGET, plan, band + 1) - 1


def plan_band(f_search, plan, target=TARGET, margin=MARGIN, band=None, bands=range(BANDS)):
    """Highest of bands that the plan puts within margin below target at the
    search code, from the frequency there of band, the planned band unless
    given."""
    band = plan.band if band is None else band
    scale = f_search / plan_frequency(TARGET, plan, band)
    reach = [b for b in bands if scale * plan_frequency(TARGET, plan, b) >= target * (1 - margin)]
    if not reach:
        raise measure.MeasureError("no band reaches %.0f MHz at the search code" % (target / 1e6))
    return max(reach)


def band_frequency_from(f_search, plan, band, other):
    """Frequency of band other at the search code, from that of band there."""
    return f_search * plan_frequency(TARGET, plan, other) / plan_frequency(TARGET, plan, band)


def at_search(history, gain):
    """Frequency of one band at the search code from its runs, (code,
    frequency) pairs, by the secant through the last two or else the gain."""
    codes, frequencies = np.asarray(history, dtype=float).reshape(-1, 2).T
    if codes.size == 0 or not (np.all(np.isfinite(codes)) and np.all(np.isfinite(frequencies))):
        raise measure.MeasureError("need finite runs of the band")
    if codes.size > 1:
        if codes[-1] == codes[-2]:
            raise measure.MeasureError("the last two codes are the same")
        gain = (frequencies[-1] - frequencies[-2]) / (codes[-1] - codes[-2])
    if not gain > 0:
        raise measure.MeasureError("the frequency does not rise with the DAC code")
    return float(frequencies[-1] + gain * (SEARCH_CODE - codes[-1]))


def below_search(frequency, band, target=TARGET):
    """True where band runs below target at the search code, so the search
    would have kept the band below it."""
    return band > 0 and frequency < target


def _check_runs(corner, folder, code_run, band, before, f_band, gain, ring, levels, amps, volts,
                settled=False, step_back=False, step_up=None, tolerance=TOLERANCE, regulators=None):
    """Code runs on band until it is within tolerance of 800 MHz.

    f_band is the band's frequency at the search code, and the first run
    takes no code above the search code. Where f_band comes from a settled
    run it joins the secant; otherwise corrections take gain from the first
    check run and the secant through the last two after it. With step_back
    the runs stop as soon as the band runs below 800 MHz at the search
    code, and with step_up, the step to the band above, as soon as that
    band reaches RISE over 800 MHz there. regulators holds the regulator
    levels already found for a code and load. Returns the last run with its
    state, the code estimated for 800 MHz and the band's runs."""
    regulators = {} if regulators is None else regulators
    history = [(SEARCH_CODE, f_band)] if settled else []
    code = min(next_code([SEARCH_CODE], [f_band], gain=gain), SEARCH_CODE)
    for _ in range(1 + CORRECTIONS):
        key = (code, amps, volts)
        if key not in regulators:
            regulators[key] = regulator_levels(corner, code, folder, "lock_regulator_b%02d_c%03d" % (band, code),
                                               amps, volts, levels)
        levels = regulators[key]
        run, last = code_run(band, code, levels, ring, gap(band - before)), code
        ring, before = run.ring, band
        if run.amps > 0 and run.volts > 0:
            amps, volts = run.amps, run.volts
        history = [entry for entry in history if entry[0] != code] + [(code, run.frequency)]
        print("lock point: band %d at code %d %.2f MHz" % (band, code, run.frequency / 1e6))
        needed = next_code(*zip(*history), gain=gain)
        if abs(run.frequency / TARGET - 1) <= tolerance or needed == code:
            break
        if step_back and below_search(at_search(history, gain), band):
            break
        if step_up and at_search(history, gain) / (1 + step_up) >= TARGET * (1 + RISE):
            break
        code = needed
    return Checked(run, last, ring, levels, amps, volts, needed, history)


def _setup(corner, folder, code_run):
    """Folder, time step and code run of a lock point search."""
    folder = Path(folder)
    if code_run is None:
        def code_run(band, code, levels, ring, wait):
            return load_code_run(corner, folder, band, code, levels, ring, wait)
    return folder, 1 / (STEPS * TARGET), code_run


def _first_run(corner, folder, band, step, code=SEARCH_CODE):
    """Held ring on a typical load, band at code: ring nodes, regulator
    levels, frequency, current and vreg."""
    levels = regulator_levels(corner, code, folder, "lock_regulator0", *TYPICAL_LOAD)
    stop, since = FIRST_RUN
    ring, t, vreg, current, clock = _run(corner, [(0, band)], code, folder, "lock_first",
                                         stop, step, levels, None)
    since = mean_start(measure.crossings(t, clock, corner.vdd / 2), since, stop)
    frequency, amps, volts = _mean(corner, t, vreg, current, clock, since, stop)
    return ring, levels, frequency, amps, volts


def mean_start(edges, since, stop, cycles=FIRST_CYCLES):
    """Start of the first run's mean: since, or earlier where fewer than
    cycles whole ring cycles end by stop after it."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("edge times must be finite and rising")
    edges = edges[edges <= stop]
    if edges.size < cycles + 1:
        raise measure.MeasureError("the first run shows %d ring cycles, not %d"
                                   % (max(edges.size - 1, 0), cycles))
    return float(min(since, edges[-cycles - 1]))


def _lock_point(band, checked, f_band, step):
    """The lock point of the band's last code run, which must lie within ACCEPT of 800 MHz."""
    run = checked.run
    if missed(run.frequency):
        raise measure.MeasureError("band %d at code %d runs at %.1f MHz, not within %.0f %% of %.0f MHz"
                                   % (band, checked.code, run.frequency / 1e6, 100 * ACCEPT, TARGET / 1e6))
    point = running.Point(checked.levels, checked.ring, run.frequency, checked.amps, checked.volts, step)
    return LockPoint(band, checked.code, run.frequency, f_band, point, run.result)

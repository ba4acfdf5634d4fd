# ------------------------------------------------------------------------------
# run.py    closed loop on transistors against the fitted model
# ------------------------------------------------------------------------------

import sys
import threading
import time
from typing import NamedTuple

import numpy as np

from benches import spice
from loop import compare, cosim, deck, preset, waves
from model import fit
from model import run as model_run
from model.registers import (A_BAND, A_DELTA, A_KI_ACQ, A_KI_TRK, A_KP_ACQ, A_KP_TRK, A_MODE,
                             A_PRESET, A_SEARCH, A_STARTUP, A_STATUS, A_TRAVEL, A_WORD,
                             BAND_OVERRIDE, MODE_RESTART_ON_LOSS, STATUS_SEQUENCE_MASK,
                             STATUS_SEQUENCE_SHIFT)

# ---------------------------------------------------------------- run settings

WORD          = 8
REF_MHZ       = 100.0
STEPS_A_CYCLE = 50

ALIGN_EDGE_NS = 14.0          # alignment run: reference edge for one sampler decision
ALIGN_NS      = 30.0          # alignment run, ending in the snapshot
MOVED_NS      = 40.0          # a later alignment run after a move of more than MOVED_CODES
MOVED_CODES   = 2
SETTLED_NS    = 8.0           # last part of the alignment run, for f, load and phase
BOOT_NS       = 7.0           # lock and step runs: the logic's boot ahead of the releasing edge
LOAD_RUNS     = ((40.0, 20.0), (30.0, 10.0))   # ring load runs: stop and start of the mean, ns
TUNE_SPREAD   = 1.0           # MHz that the ring may move against a code move
PRESET_CODES  = 1             # best preset accepted this close to the target
PRESET_RUNS   = 4             # alignment runs, at most
PRESET_LIMIT  = 200           # codes that one move may take
VREG_SPREAD   = 0.2           # V between a ring load run and its operating point
LOCK_CYCLES   = 10            # transistor run started in lock

# The step comes six cycles after the release, so that the code and the
# regulator already answer the fine loop's errors, four cycles late, rather
# than the boot's dither.
STEP_BEFORE   = 6             # step run: cycles in lock ahead of the step
STEP_AFTER    = 16            # and after it
STEP_CENTRE   = 3             # edges ahead of the step that place the phase before it
STEP_RING     = 1.0 / 8       # reference phase step, in ring cycles

MODEL_START_PHASE = 0.5       # settling run: phase error at the start, cycles
MODEL_CYCLES      = 600
MODEL_HOLD        = 64        # last cycles of the settling run judged as the hold
HOLD_MINIMUM      = 32
MODEL_FREE_CYCLES = 600       # model record without a step, searched for the matched state
MATCHED_STATES    = 5         # model steps, one from each matched state
MATCHED_SPACING   = 0.004     # cycles between the last phases of two matched states

# STATUS: locked (bit 0), tracking gear (bit 2) and the fine loop (state 5)
LOCKED, TRACKING, FINE_STATE = 0x0001, 0x0004, 5
IN_LOCK = (A_STATUS, STATUS_SEQUENCE_MASK | LOCKED | TRACKING,
           (FINE_STATE << STATUS_SEQUENCE_SHIFT) | LOCKED | TRACKING)

# sampled at edge j, re-registered at j + 1, decoded at j + 2, filtered at j + 3
LOGIC_LATENCY = 3

# The modulator's code answers edge j at j + 4 in the transistor records,
# read 5 ns after each edge, and at j + 5 in the model's trace, which is
# printed at the edge before the logic updates.
CODE_LATENCY       = LOGIC_LATENCY + 1
MODEL_CODE_LATENCY = LOGIC_LATENCY + 2

REGISTER_ADDRESS = {"kp_acquire": A_KP_ACQ, "ki_acquire": A_KI_ACQ, "kp_track": A_KP_TRK,
                    "ki_track": A_KI_TRK, "travel": A_TRAVEL, "preset_gain": A_PRESET}


class LoopError(RuntimeError):
    pass


cpu_seconds = spice.cpu_seconds


# ---------------------------------------------------------------- registers

def registers(mhz_per_code, step=False):
    """Register values of both loops for the fitted DAC gain.

    The step runs hold the acquisition gains in both gears, because the
    tracking gear's response to a phase step outlasts any transistor run
    that fits the bench's time."""
    values = model_run.settings(mhz_per_code)
    if step:
        values["kp_track"] = values["kp_acquire"]
        values["ki_track"] = values["ki_acquire"]
    return values


def filter_gains(mhz_per_code):
    values = registers(mhz_per_code)
    return {A_KP_ACQ: values["kp_acquire"], A_KI_ACQ: values["ki_acquire"],
            A_KP_TRK: values["kp_track"], A_KI_TRK: values["ki_track"]}


def boot_writes(band, code, values):
    """Manual band at code, restart on loss, shortest start-up waits."""
    writes = [
        (A_WORD, WORD),
        (A_MODE, MODE_RESTART_ON_LOSS),
        (A_SEARCH, code),
        (A_DELTA, 0),
        (A_BAND, BAND_OVERRIDE | band),
        (A_STARTUP, 0),
    ]
    return writes + sorted((REGISTER_ADDRESS[name], value) for name, value in values.items())


# ---------------------------------------------------------------- transistor records

def rusage(log, keys):
    """Text of each of ngspice's rusage lines named in keys."""
    found = {}
    for line in log.splitlines():
        for key in keys:
            if line.strip().startswith(key) and "=" in line:
                found[key] = line.split("=")[1].strip()
    missing = [key for key in keys if key not in found]
    if missing:
        raise spice.SimError("ngspice printed no %s" % ", ".join(missing))
    return found


def transient_cost(log):
    """(CPU seconds, time points) of the transient from ngspice's rusage lines."""
    found = rusage(log, ("Transient analysis time", "Transient timepoints"))
    return float(found["Transient analysis time"]), int(float(found["Transient timepoints"]))


def operating_point(log, notes):
    """(Newton iterations, whether gmin stepping ran) of a deck's operating
    point, from ngspice's iteration counts and its solver notes file."""
    found = rusage(log, ("Total iterations", "Transient iterations"))
    iterations = int(found["Total iterations"]) - int(found["Transient iterations"])
    return iterations, spice.gmin_steps(log, notes) > 0


def tdc_errors(signals, times):
    """Phase error decoded from the sampler bits at each time, in T/16.

    The phase is the last sampler of the run of ones, as in the logic, and
    the error is mid-rise and wrapped to one cycle. None marks a bubble."""
    bits = np.array([waves.value_at(signals["dig_tdc_q%d" % k], times) for k in range(8)])
    errors = []
    for column in bits.T:
        falling = [k for k in range(8) if column[k] == 1 and column[(k + 1) % 8] == 0]
        if len(falling) != 1 or not 3 <= column.sum() <= 5:
            errors.append(None)
            continue
        phase = falling[0] - 8 if falling[0] >= 4 else falling[0]
        errors.append(2 * phase + 1)
    return errors


def read_transistor_run(data, vcd, band, code, vdd, first_edge_ns):
    """Per reference cycle from the releasing edge: ring phase, counts, the
    logic's decoded error and filter level, DAC code and lock flag."""
    t, (refpad, refclk, clk0, vreg) = spice.read_wrdata(data, len(deck.SAVED))
    signals = waves.read_vcd(vcd)
    pattern = deck.preset_pattern(band, code)

    def logic(name):
        times, values = signals["dig_" + name]
        bit = (pattern >> deck.TO_ANALOG.index(name)) & 1 if name in deck.TO_ANALOG else 0
        return times, values ^ bit

    ref_edges = waves.rising(t, refpad, vdd / 2)
    ref_edges = ref_edges[ref_edges > first_edge_ns * 1e-9 - 0.5e-9]
    ring_edges = waves.rising(t, clk0, vdd / 2)
    if ref_edges.size < 3 or ring_edges.size < 16:
        raise LoopError("run holds %d reference and %d ring edges" % (ref_edges.size, ring_edges.size))
    last_ring = ring_edges[-1]
    ref_edges = ref_edges[ref_edges < last_ring]
    phase = waves.ring_phase(ref_edges, ring_edges)

    period = 1.0 / (WORD * REF_MHZ * 1e6)
    shift = waves.window_shift(ref_edges[:-1], ring_edges, period)
    windows = ref_edges + shift
    counts = waves.cycles_per_reference(windows[windows < last_ring], ring_edges)

    # the logic updates its registers half a nanosecond after each rising edge
    middle = ref_edges + 5e-9
    middle = middle[middle < t[-1]]
    names = ["d%d" % k for k in range(9)]
    codes = waves.bus_at({n: logic(n) for n in names}, names, middle)
    level = waves.bus_at(signals, ["dig_level%d" % k for k in range(deck.LEVEL_BITS)], middle)
    level = level / 16.0
    locked = waves.value_at(logic("locked"), middle)
    fine = waves.value_at(signals["dig_fine"], middle)

    # the samplers settle within 1 ns; the logic takes them at the falling edge
    errors = tdc_errors(signals, ref_edges + 3e-9)
    return {
        "ref_edges": ref_edges, "phase": phase, "counts": counts, "codes": codes,
        "level": level, "errors": errors, "locked": locked, "fine": fine,
        "vreg": float(np.mean(vreg[t > t[-1] - 20e-9])),
    }


def corrections_agree(errors, level, kp, ki, latency=LOGIC_LATENCY,
                      span=1 << (deck.LEVEL_BITS - 4)):
    """True when every move of the filter level is the PI filter's answer to
    the decoded errors, within the level's resolution of 1/16 code.

    errors[j] is the sampled error at reference edge j, which reaches the
    filter level read in cycle j + latency. A move answers the error and the
    change from the one before, -(kp (e[j] - e[j-1]) / 256 + ki e[j] / 4096)
    codes, so only moves with both errors decoded are judged. level is
    known modulo span codes, so its moves are wrapped. None when no move
    is judged."""
    level = np.asarray(level, dtype=float)
    moves = (np.diff(level) + span / 2) % span - span / 2
    judged = []
    for j in range(1, len(errors)):
        before, error = errors[j - 1], errors[j]
        index = j + latency - 1
        if before is None or error is None or not 0 <= index < moves.size:
            continue
        expected = -(kp * (error - before) / 256.0 + ki * error / 4096.0)
        judged.append(abs(moves[index] - expected) <= 1.0 / 16 + 1e-9)
    if not judged:
        return None
    return bool(all(judged))


def step_back(phase, codes, index):
    """True when, after the reference steps late at edge index, the DAC code
    falls below its mean ahead of the step and the ring's phase lead comes
    back to within half the step."""
    phase = np.asarray(phase, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if not 1 <= index < min(phase.size, codes.size) - 1:
        raise LoopError("no record after the step")
    lead = waves.wrap(phase[index:] - phase[index - 1])
    return bool(codes[index:].min() < codes[:index].mean() and lead.min() < lead[0] / 2)


# ---------------------------------------------------------------- runs

class Alignment(NamedTuple):
    """One alignment run: the settled ring at a held code and its end state."""

    code:       int
    mhz:        float           # clk0 over the last SETTLED_NS
    amps:       float           # ring supply current over the same cycles
    volts:      float           # vreg over the same cycles
    zero:       float           # ring phase at the pad at which the samplers turn from -1 to +1
    pad_delay:  float           # reference pad crossing after the source edge, s
    last_edge:  float           # last clk0 rising edge, s
    period:     float           # ring period over the last SETTLED_NS, s
    end:        float           # time of the snapshot, s
    snapshot:   dict            # every node at the end


class Bench:
    """One corner's transistor part: alignment, then the lock and step runs."""

    def __init__(self, corner, params, log=print, band=None):
        self.corner = corner
        self.params = params
        self.log = log
        self.work = corner.dir / "loop"
        self.work.mkdir(parents=True, exist_ok=True)
        target = WORD * REF_MHZ
        self.band, self.code, self.predicted, self.gain = preset.choose(params, target, band)
        self.period_ns = 1e3 / target
        self.step_ps = STEP_RING * self.period_ns * 1e3
        self.model_code = self.code
        self.alignment = None
        self.release_ns = None

    @property
    def time_step_ps(self):
        return self.period_ns * 1e3 / STEPS_A_CYCLE

    def point(self, name, log, notes):
        iterations, stepped = operating_point(log, notes)
        self.log("%s: operating point in %d Newton iterations%s" % (
            name, iterations, ", with gmin stepping" if stepped else ""))

    def regulator_point(self, code, amps, volts, number):
        """Regulator nodes at the operating point with the ring's running load."""
        folder = self.work / "load"
        text = deck.regulator_deck(
            self.corner.preamble("regulator operating point %d at %s, code %d" % (
                number, self.corner.name, code)),
            self.corner.vdd, code, amps, volts)
        log = spice.run(text, "regulator%d" % number, folder, timeout=600)
        found = {n: spice.printed(log, "v(%s)" % n) for n in deck.REGULATOR_NODES + deck.GUIDED_NODES}
        if not (all(0 < v < self.corner.vdd for v in found.values())
                and abs(found["vreg"] - volts) < VREG_SPREAD):
            raise LoopError("regulator operating point %d is off: %s" % (number, ", ".join(
                "%s %.4f V" % item for item in found.items())))
        self.log("regulator operating point %d at code %d with %.3f mA at vreg %.4f V: vreg %.4f V, "
                 "gate %.4f V, cascode %.4f V" % (number, code, amps * 1e3, volts, found["vreg"],
                                                  found["xldo.gate"], found["xldo.vcas"]))
        return found

    def ring_point(self, code):
        """Regulator levels at code from two ring load runs.

        The first starts as the tuning sweep does. The second starts from
        the levels that the first one's load gives, so its load is taken
        near the final vreg, and its own load sets the levels returned."""
        folder = self.work / "load"
        levels = None
        for number, (stop, start) in enumerate(LOAD_RUNS, 1):
            name = "ring%d" % number
            text = deck.ring_load_deck(
                self.corner.preamble("ring load %d at %s, band %d, code %d" % (
                    number, self.corner.name, self.band, code)),
                self.corner.vdd, self.band, code, stop, self.time_step_ps, name + ".dat", levels)
            spice.run(text, name, folder, timeout=900)
            t, (vreg, current, clk0) = spice.read_wrdata(folder / (name + ".dat"), 3)
            amps, volts = preset.ring_load(t, vreg, current, start * 1e-9, stop * 1e-9)
            edges = waves.rising(t, clk0, self.corner.vdd / 2)
            edges = edges[edges >= start * 1e-9]
            if edges.size < 4:
                raise LoopError("ring load run %d shows %d ring edges" % (number, edges.size))
            self.log("ring load %d at code %d: %.2f MHz, %.3f mA at vreg %.4f V" % (
                number, code, 1e-6 * (edges.size - 1) / (edges[-1] - edges[0]), amps * 1e3, volts))
            levels = self.regulator_point(code, amps, volts, number)
        return levels

    def align(self, code, number, levels=None, before=None):
        """Alignment run: the whole deck with the logic held at code.

        The first run starts from the regulator levels and takes one sampler
        decision, which places the turn from error -1 to +1. A later run
        continues from the end of the run before, with the code moved and no
        reference edge. Each gives the ring's frequency over its last
        SETTLED_NS and every node at its end, from which the next alignment
        run or the lock and step runs continue."""
        folder = self.work / ("align%d" % number)
        edges = [ALIGN_EDGE_NS] if before is None else []

        # the regulator takes about 40 ns to settle a move of several codes
        stop = ALIGN_NS if before is None or abs(code - before.code) <= MOVED_CODES else MOVED_NS
        loop = deck.LoopDeck(vdd=self.corner.vdd, band=self.band, code=code, start_levels=levels,
                             snapshot=None if before is None else before.snapshot,
                             ref_edges_ns=edges, stop_ns=stop,
                             step_ps=self.time_step_ps, raw_path="snapshot.raw")
        text = loop.text(self.corner.preamble("loop alignment %d at %s, logic held at code %d" % (
            number, self.corner.name, code)))
        log = spice.run(text, "align", folder, timeout=1800)
        self.point("alignment run %d" % number, log, folder / "align.err")
        t, columns = spice.read_wrdata(folder / "loop.dat", len(deck.SAVED) + len(deck.SAMPLERS) + 1)
        refpad, refclk, clk0, vreg = columns[:len(deck.SAVED)]
        current = columns[-1]
        half = self.corner.vdd / 2
        ring = waves.rising(t, clk0, half)

        # settled ring and its load over whole cycles at the end
        settled = ring[ring > (stop - SETTLED_NS) * 1e-9]
        if settled.size < 4:
            raise LoopError("alignment run %d shows %d ring edges at its end" % (number, settled.size))
        period = (settled[-1] - settled[0]) / (settled.size - 1)
        amps, volts = preset.ring_load(t, vreg, current, settled[0], t[-1])
        snapshot = waves.raw_last_voltages(folder / "snapshot.raw")
        (folder / "snapshot.raw").unlink()
        fitted = fit.frequency(self.params["codes"], self.params["table"], self.band, code)
        if before is not None:
            run = before._replace(code=code, mhz=1e-6 / period, amps=amps, volts=volts,
                                  last_edge=float(settled[-1]), period=float(period),
                                  end=float(t[-1]), snapshot=snapshot)
            self.log("alignment run %d, continuing run %d: ring at %.2f MHz at code %d (fit: %.2f "
                     "MHz), %.3f mA at vreg %.4f V" % (number, number - 1, run.mhz, code, fitted,
                                                       amps * 1e3, volts))
            return run

        # one sampler decision places the turn from -1 to +1 within 1/16 cycle
        pads = waves.rising(t, refpad, half)
        samples = waves.rising(t, refclk, half)
        if samples.size != 1 or pads.size != 1:
            raise LoopError("alignment run shows %d reference edges at the samplers" % samples.size)
        bits = {"dig_tdc_q%d" % k: (t, (column > half).astype(int))
                for k, column in enumerate(columns[len(deck.SAVED):-1])}
        decision = tdc_errors(bits, pads + 3e-9)[0]
        phase = float(waves.ring_phase(pads, ring)[0])
        zero = preset.sampler_zero(phase, decision)
        run = Alignment(code, 1e-6 / period, amps, volts, zero, pads[0] - ALIGN_EDGE_NS * 1e-9,
                        float(settled[-1]), float(period), float(t[-1]), snapshot)
        self.log("alignment run %d: ring at %.2f MHz at code %d (fit: %.2f MHz), %.3f mA at vreg "
                 "%.4f V, samplers clocked %.0f ps after the reference pad, error %+d at phase %.3f"
                 % (number, run.mhz, code, fitted, amps * 1e3, volts,
                    (samples[0] - pads[0]) * 1e12, decision, phase % 1.0))
        return run

    def find_preset(self):
        """Hold the logic at codes until the settled ring lies within half a
        code of the target, so that the lock and step runs release the logic
        at the code it was held at.

        The fitted table comes from the tuning sweep, whose regulator is
        still settling when the frequency is taken, so the code is found on
        the settled ring. Each move uses the fitted DAC gain, and two
        adjacent codes on either side of the target end the search at the
        nearer one."""
        target = WORD * REF_MHZ
        code, gain = self.code, self.gain
        run = self.align(code, 1, levels=self.ring_point(code))
        runs = {code: run}
        for number in range(2, PRESET_RUNS + 1):
            below = [c for c in runs if runs[c].mhz <= target]
            above = [c for c in runs if runs[c].mhz > target]
            change = (target - run.mhz) / gain
            if abs(change) <= 0.5 or (below and above and min(above) - max(below) == 1):
                break
            if abs(change) > PRESET_LIMIT:
                raise LoopError("ring at %.1f MHz is %.0f codes from the target" % (run.mhz, change))
            following = code + int(round(change))
            if following in runs:
                break
            if not 0 < following < preset.DAC_CODES - 1:
                raise LoopError("preset code %d is outside the DAC" % following)
            moved = self.align(following, number, before=run)
            seen = (moved.mhz - run.mhz) / (following - code)
            if seen < 0 and abs(moved.mhz - run.mhz) > TUNE_SPREAD:
                raise LoopError("ring frequency fell from code %d to code %d" % (code, following))
            gain = seen if 0.5 <= seen / self.gain <= 2.0 else self.gain
            code, run = following, moved
            runs[code] = run
        best = min(runs, key=lambda c: abs(runs[c].mhz - target))
        if abs(runs[best].mhz - target) > PRESET_CODES * gain:
            raise LoopError("preset not within %d codes of the target after %d alignment runs"
                            % (PRESET_CODES, len(runs)))
        self.code, self.alignment = best, runs[best]
        self.release_ns = release_time(self.alignment, BOOT_NS * 1e-9) * 1e9
        self.log("preset: code %d, ring at %.2f MHz (%+.2f codes from %.0f MHz at %.3f MHz a "
                 "code); lock and step runs continue from the end of its alignment run with the "
                 "releasing edge %.3f ns in" % (best, runs[best].mhz,
                                                (target - runs[best].mhz) / gain, target, gain,
                                                self.release_ns))

    def build(self, values, step_values):
        """The logic starts at the preset code, where the ring was held."""
        return cosim.build(self.work / "cosim", boot_writes(self.band, self.code, values),
                           IN_LOCK, deck.preset_pattern(self.band, self.code),
                           boot_writes(self.band, self.code, step_values))

    def transistors(self, name, library, cycles, step_cycle=0):
        # the run ends once the codes of the last cycle are out, 5 ns after its edge
        first = self.release_ns
        stop = first + (cycles - 1) * 10.0 + 6.0
        edges = deck.reference_edges(first, stop, 10.0, step_cycle, self.step_ps)
        loop = deck.LoopDeck(vdd=self.corner.vdd, band=self.band, code=self.code,
                             start_levels=None, snapshot=self.alignment.snapshot,
                             ref_edges_ns=edges, stop_ns=stop, so_path=str(library),
                             step_ps=self.time_step_ps, step_gains=step_cycle > 0)
        text = loop.text(
            self.corner.preamble("loop %s run at %s: whole transistor deck, laneclock_ctrl "
                                 "co-simulated" % (name, self.corner.name)))
        folder = self.work / name
        log = spice.run(text, name, folder, timeout=3600)
        self.point("%s run" % name, log, folder / (name + ".err"))
        seconds, points = transient_cost(log)
        record = read_transistor_run(folder / "loop.dat", folder / "loop.vcd", self.band,
                                     self.code, self.corner.vdd, first)
        record["cost"] = (seconds, points, stop)
        record["first"] = first
        return record


def release_time(alignment, earliest):
    """Time after the snapshot (s), no earlier than earliest, of the reference
    source edge whose pad crossing finds the ring at the samplers' turn, with
    the ring carried on at its settled period."""
    if not alignment.period > 0 or earliest < 0:
        raise LoopError("release needs a ring period and a time after the snapshot")
    first = (alignment.last_edge + alignment.zero * alignment.period
             - alignment.end - alignment.pad_delay)
    return earliest + (first - earliest) % alignment.period


def parallel(jobs):
    """Run callables in threads; return their results or raise the first failure."""
    results, failures = [None] * len(jobs), []

    def work(index, job):
        try:
            results[index] = job()
        except Exception as error:
            failures.append(error)

    threads = [threading.Thread(target=work, args=(k, job)) for k, job in enumerate(jobs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise failures[0]
    return results


# ---------------------------------------------------------------- model runs

def quiet(params):
    """The fitted parameters without the model's noise estimates, because
    the transistor runs that the model runs stand for carry no device noise."""
    return dict(params, ring_jitter_ps=0.0, vreg_noise_v=None, noise_path=None, noise_freq=None)


def model_record(params, workdir, band, code, values, start_phase, cycles, step_cycle=0,
                 step_ps=0.0):
    trace = model_run.step_response(quiet(params), workdir, band, code, start_phase, step_ps,
                                    word=WORD, step_cycle=step_cycle, cycles=cycles,
                                    registers=values)
    if trace["code"].size < cycles:
        raise LoopError("model run stopped after %d of %d cycles" % (trace["code"].size, cycles))
    mhz = np.array([fit.frequency(params["codes"], params["table"], int(b), c)
                    for b, c in zip(trace["band"], trace["code"])])
    trace["mhz"] = mhz
    return trace


def model_hold(trace):
    """Lock time and the hold verdict of the model's settling run."""
    flags = trace["locked"].astype(int)
    hold = slice(-MODEL_HOLD, None)
    errors = waves.quantised_error(trace["phase"][hold])
    counts = waves.counts_from_phase(trace["phase"][hold], trace["mhz"][hold], REF_MHZ)
    held, peak = waves.hold_verdict(flags[hold][1:], errors[1:], counts, WORD, HOLD_MINIMUM)
    rises = np.nonzero((flags[1:] == 1) & (flags[:-1] == 0))[0]
    lock_ns = (rises[-1] + 2) * 1e3 / REF_MHZ if rises.size else None
    return held, peak, lock_ns


# ---------------------------------------------------------------- the transistor part

def transistor_part(corner, params, log=print, band=None):
    """The loop bench after the model part: transistor runs and the comparison.

    params are the fitted parameters of model.run's model part at this
    corner. Returns the figures by name; each figure's run is logged."""
    started, wall = cpu_seconds(), time.time()
    bench = Bench(corner, params, log, band)
    normal = registers(bench.gain)
    stepped = registers(bench.gain, step=True)
    log("preset: band %d, code %d, %.1f MHz and %.3f MHz a code on the fitted table"
        % (bench.band, bench.code, bench.predicted, bench.gain))
    log("registers in lock: %s" % ", ".join("%s %d" % item for item in normal.items()))

    # code on the settled ring, whose last alignment run the lock and step runs continue
    bench.find_preset()

    # one library for both runs, which pick their registers by a deck input
    library = bench.build(normal, stepped)

    def step():
        return bench.transistors("step", library, STEP_BEFORE + STEP_AFTER,
                                 step_cycle=STEP_BEFORE + 1)

    def lock():
        return bench.transistors("lock", library, LOCK_CYCLES + LOGIC_LATENCY - 1)

    step_run, held_run = parallel([step, lock])
    figures = judge(bench, held_run, step_run, log)
    figures["cpu_minutes"] = (cpu_seconds() - started) / 60.0
    log("transistor part: %.1f minutes of wall time" % ((time.time() - wall) / 60.0))
    return figures


def judge(bench, held_run, step_run, log=print):
    """Figures from the two transistor runs and the two model runs."""
    params = bench.params
    normal = registers(bench.gain)
    stepped = registers(bench.gain, step=True)
    for name, record in (("lock", held_run), ("step", step_run)):
        seconds, points, span = record["cost"]
        log("%s run: %.0f ns of transient, %.0f s CPU, %d time points, %.1f CPU minutes a "
            "simulated us" % (name, span, seconds, points, seconds / 60.0 / (span * 1e-3)))

    # lock run: ten cycles started in lock (transistors)
    if not np.all(held_run["fine"] == 1):
        raise LoopError("lock run: the controller did not take over at the first reference edge")
    cycles = min(LOCK_CYCLES, held_run["counts"].size, len(held_run["errors"]))
    lock_held, lock_peak = waves.hold_verdict(held_run["locked"][:cycles],
                                              held_run["errors"][:cycles],
                                              held_run["counts"][:cycles], WORD, LOCK_CYCLES)
    wander = waves.wander_ps(held_run["phase"][:cycles + 1], bench.period_ns * 1e-9)
    lock_sign = corrections_agree(held_run["errors"][:cycles], held_run["level"],
                                  normal["kp_track"], normal["ki_track"])
    log("lock run (transistors): counts %s, decoded errors %s, codes %s, "
        "wander %.1f ps, vreg %.4f V" % (
            " ".join(str(c) for c in held_run["counts"][:cycles]),
            " ".join("b" if e is None else "%+d" % e for e in held_run["errors"][:cycles]),
            " ".join(str(c) for c in held_run["codes"][:cycles]), wander, held_run["vreg"]))

    # step run on transistors, whose first late edge is known
    index = STEP_BEFORE
    length = min(step_run["phase"].size, len(step_run["errors"]))
    after = min(STEP_AFTER, length - index)
    span = after - CODE_LATENCY
    step_transistors = compare.response(step_run["phase"][:length],
                                        compare.aligned_codes(step_run["codes"], CODE_LATENCY),
                                        index, STEP_CENTRE, after, span)
    counts_step = bool(np.all(step_run["counts"] == WORD))
    corrected = step_back(step_run["phase"][:length], step_run["codes"][:length], index)
    turn = compare.sampler_turn(step_run["phase"][:length], step_run["errors"][:length])
    lead = waves.wrap(step_run["phase"][index - STEP_CENTRE:index] - turn)
    log("step run (transistors): counts %s, decoded errors %s, codes %s, phase %s" % (
        " ".join(str(c) for c in step_run["counts"]),
        " ".join("b" if e is None else "%+d" % e for e in step_run["errors"]),
        " ".join(str(c) for c in step_run["codes"]),
        " ".join("%.3f" % p for p in waves.wrap(step_run["phase"] - step_run["phase"][0]))))

    # settling run and step run on the model
    folder = bench.work / "model"
    settle = model_record(params, folder / "settle", bench.band, bench.model_code, normal,
                          MODEL_START_PHASE, MODEL_CYCLES)
    model_held, model_peak, lock_ns = model_hold(settle)
    log("settling run (model): from band %d code %d with a phase error of %.2f cycle, lock flag "
        "at %s, last %d cycles: errors %s" % (
            bench.band, bench.model_code, MODEL_START_PHASE,
            "%.0f ns" % lock_ns if lock_ns is not None else "never",
            MODEL_HOLD, " ".join("%+d" % e for e in waves.quantised_error(settle["phase"][-MODEL_HOLD:]))))

    # The model's step lands on each of the few edges whose state is
    # nearest the transistors' at their step, because the answer of a
    # bang-bang loop to a step of one sampler bin depends on where in its
    # bin the phase lies and on the errors that the filter still holds. The
    # mean over those states is compared, so one state's place in its bin
    # does not decide the figure.
    free = model_record(params, folder / "free", bench.band, bench.model_code, stepped,
                        MODEL_START_PHASE, MODEL_FREE_CYCLES)
    matches = compare.matched_edges(free["phase"], free["locked"], lead,
                                    step_run["errors"][:index], states=MATCHED_STATES,
                                    separation=MATCHED_SPACING)
    log("matched states: transistor errors %s and phase %s against the samplers' turn ahead of "
        "the step" % (" ".join("b" if e is None else "%+d" % e for e in step_run["errors"][:index]),
                      " ".join("%.3f" % p for p in lead)))
    shown = lambda value: "none" if value is None else "%.2f" % value
    responses = []
    for number, (edge, cost, matched) in enumerate(matches):
        step_model = model_record(params, folder / ("step%d" % number), bench.band,
                                  bench.model_code, stepped, MODEL_START_PHASE,
                                  edge + after + MODEL_CODE_LATENCY + 2,
                                  step_cycle=edge - 1, step_ps=bench.step_ps)
        model_index = compare.step_index(step_model["phase"], edge - 1, STEP_RING)
        if model_index != edge:
            raise LoopError("model step landed on edge %d, not the matched edge %d"
                            % (model_index, edge))
        model_response = compare.response(step_model["phase"],
                                          compare.aligned_codes(step_model["code"],
                                                                MODEL_CODE_LATENCY),
                                          model_index, STEP_CENTRE, after, span)
        responses.append(model_response)
        window = slice(model_index - STEP_BEFORE, model_index + after)
        log("step run %d (model): edge %d with the last %d errors alike, phase %s, distance "
            "%.3f cycle; settling for good %s, first return %s cycles, peak code excursion "
            "%.2f codes; codes %s, phase %s" % (
                number, edge, matched,
                " ".join("%.3f" % p for p in waves.wrap(free["phase"][edge - STEP_CENTRE:edge])),
                cost, shown(model_response[0]), shown(model_response[1]), model_response[2],
                " ".join("%d" % c for c in step_model["code"][window]),
                " ".join("%.3f" % p for p in waves.wrap(step_model["phase"][window]
                                                        - step_model["phase"][window.start]))))

    figures = {}
    locked = bool(model_held and lock_held and counts_step and corrected and lock_sign is not False)
    figures["locked"] = 1 if locked else 0
    figures["peak_error"] = max(model_peak, lock_peak)
    figures["wander_ps"] = wander
    if lock_ns is not None:
        figures["lock_ns"] = lock_ns
    log("form: two runs; locked from the settling run (model, hold of %d cycles: %s, peak error "
        "%d) and the lock and step runs (transistors: lock run %s with peak error %d, filter moves "
        "as the PI filter answers the errors %s; step run counts %s, correction of the right sign %s)" % (
            MODEL_HOLD, "held" if model_held else "not held", model_peak,
            "held" if lock_held else "not held", lock_peak,
            {True: "yes", False: "no", None: "not seen"}[lock_sign],
            "exact" if counts_step else "not exact", "yes" if corrected else "no"))
    try:
        nearest = compare.settling_pair(responses[0], step_transistors)
        nearest_pct = "%.1f %%" % compare.agreement_pct((nearest[0], responses[0][2]),
                                                        (nearest[1], step_transistors[2]), after)
    except compare.CompareError:
        nearest_pct = "not comparable"
    model_settle, mean_peak, settle, kind, bound = compare.mean_response(
        responses, step_transistors, after)
    settles = [r[0] if kind == "for good" else r[1] for r in responses]
    log("step of %.1f ps: transistors settle for good %s, first return %s cycles, peak code "
        "excursion %.2f codes; model mean over %d matched states settles %s in %.2f cycles "
        "(%s), peak code excursion %.2f codes (%.2f to %.2f); nearest state alone %s"
        % (bench.step_ps, shown(step_transistors[0]), shown(step_transistors[1]),
           step_transistors[2], len(responses), kind, model_settle,
           " ".join(shown(v) for v in settles), mean_peak,
           min(r[2] for r in responses), max(r[2] for r in responses), nearest_pct))
    if bound:
        log("a record did not settle within %d cycles; agreement_pct is a lower bound" % after)
    figures["agreement_pct"] = compare.agreement_pct((model_settle, mean_peak),
                                                     (settle, step_transistors[2]), after)
    return figures


FORMATS = {"locked": "%d", "peak_error": "%d", "wander_ps": "%.1f", "lock_ns": "%.0f",
           "agreement_pct": "%.1f", "cpu_minutes": "%.2f"}


def print_figures(figures):
    """The figures in the form that signoff reads, then the bench's CPU as its last line."""
    for name in FORMATS:
        if name in figures:
            spice.figure(name, figures[name], FORMATS[name])
    spice.print_cpu("loop")


# ---------------------------------------------------------------- standalone bench

def main():
    # the model script's second bench, which fits the model and then runs this part
    return model_run.loop_bench(spice.Corner())


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, preset.PresetError, waves.WaveError, compare.CompareError, LoopError,
            fit.FitError, model_run.ModelError) as failure:
        print("loop run failed: %s" % str(failure).replace("=", ":"))
        sys.exit(1)

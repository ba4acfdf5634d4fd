# ------------------------------------------------------------------------------
# run.py    closed loop on transistors against the fitted model
# ------------------------------------------------------------------------------

import sys
import threading
import time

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

FIRST_EDGE_NS = 20.0          # reference edge that releases the logic
ALIGN_NS      = 35.0          # alignment run, past that edge
SETTLED_NS    = 12.0          # last part of the alignment run, for f and vreg
LOAD_RUNS     = ((40.0, 20.0), (30.0, 10.0))   # ring load runs: stop and start of the mean, ns
PRESET_CODES  = 2             # preset accepted this close to the target
PRESET_RUNS   = 4             # ring load runs from levels, at most
PRESET_LIMIT  = 200           # codes that one move may take
VREG_SPREAD   = 0.2           # V between a ring load run and its operating point
LOCK_CYCLES   = 10            # transistor run started in lock
STEP_BEFORE   = 3             # step run: cycles in lock ahead of the step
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

def transient_cost(log):
    """(CPU seconds, time points) of the transient from ngspice's rusage lines."""
    found = {}
    for line in log.splitlines():
        for key in ("Transient analysis time", "Transient timepoints"):
            if line.strip().startswith(key) and "=" in line:
                found[key] = float(line.split("=")[1])
    if len(found) != 2:
        raise spice.SimError("ngspice printed no transient time and points")
    return found["Transient analysis time"], int(found["Transient timepoints"])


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
        self.levels = {}
        self.ring_gain = self.gain

    def deck(self, edges, stop_ns, library=""):
        return deck.LoopDeck(vdd=self.corner.vdd, band=self.band, code=self.code,
                             start_levels=self.levels[self.code],
                             ref_edges_ns=edges, stop_ns=stop_ns, so_path=str(library),
                             step_ps=self.period_ns * 1e3 / STEPS_A_CYCLE)

    def ring_point(self, code, levels, number):
        """One ring load run at code and the regulator operating point that
        its load gives. Without levels the run starts as the tuning sweep
        does; with them, from those regulator levels, so its load is taken
        near the final vreg. Returns (levels, ring MHz over the mean)."""
        stop, start = LOAD_RUNS[0 if levels is None else 1]
        folder = self.work / "load"
        name = "ring%d" % number
        text = deck.ring_load_deck(
            self.corner.preamble("ring load %d at %s, band %d, code %d" % (
                number, self.corner.name, self.band, code)),
            self.corner.vdd, self.band, code, stop, self.period_ns * 1e3 / STEPS_A_CYCLE,
            name + ".dat", levels)
        spice.run(text, name, folder, timeout=900)
        t, (vreg, current, clk0) = spice.read_wrdata(folder / (name + ".dat"), 3)
        amps, volts = preset.ring_load(t, vreg, current, start * 1e-9, stop * 1e-9)
        edges = waves.rising(t, clk0, self.corner.vdd / 2)
        edges = edges[edges >= start * 1e-9]
        if edges.size < 4:
            raise LoopError("ring load run %d shows %d ring edges" % (number, edges.size))
        mhz = 1e-6 * (edges.size - 1) / (edges[-1] - edges[0])
        text = deck.regulator_deck(
            self.corner.preamble("regulator operating point %d at %s, code %d" % (
                number, self.corner.name, code)),
            self.corner.vdd, code, amps, volts)
        log = spice.run(text, "regulator%d" % number, folder, timeout=600)
        found = {n: spice.printed(log, "v(%s)" % n) for n in deck.REGULATOR_NODES}
        if not (all(0 < v < self.corner.vdd for v in found.values())
                and abs(found["vreg"] - volts) < VREG_SPREAD):
            raise LoopError("regulator operating point %d is off: %s" % (number, ", ".join(
                "%s %.4f V" % item for item in found.items())))
        self.log("ring load %d at code %d: %.2f MHz, %.3f mA at vreg %.4f V; operating point "
                 "vreg %.4f V, gate %.4f V, cascode %.4f V" % (
                     number, code, mhz, amps * 1e3, volts, found["vreg"], found["xldo.gate"],
                     found["xldo.vcas"]))
        return found, mhz

    def settle_preset(self):
        """Move the preset code until the ring, with its regulator at the
        running point, lies within PRESET_CODES of the target.

        The fitted table comes from the tuning sweep, whose regulator is
        still settling when the frequency is taken, so the preset is
        checked on the settled ring. Each move after the first uses the DAC
        gain seen between the last two runs."""
        target = WORD * REF_MHZ
        levels, _ = self.ring_point(self.code, None, 1)
        seen = []
        for number in range(2, 2 + PRESET_RUNS):
            levels, mhz = self.ring_point(self.code, levels, number)
            self.levels[self.code] = levels
            seen.append((self.code, mhz))
            gain = self.gain
            if len(seen) > 1 and seen[-1][0] != seen[-2][0]:
                gain = (seen[-1][1] - seen[-2][1]) / (seen[-1][0] - seen[-2][0])
                if not gain > 0:
                    raise LoopError("ring frequency fell from code %d to code %d"
                                    % (seen[-2][0], seen[-1][0]))
                self.ring_gain = gain
            change = preset.code_correction(mhz, target, gain, limit=PRESET_LIMIT)
            if abs(change) <= PRESET_CODES:
                return
            if not 0 < self.code + change < preset.DAC_CODES - 1:
                raise LoopError("preset code %d is outside the DAC" % (self.code + change))
            self.code += change
        raise LoopError("preset not within %d codes of the target after %d ring load runs"
                        % (PRESET_CODES, PRESET_RUNS))

    def align(self):
        """Alignment run: the whole deck with the logic held at the preset.

        The runs that follow start from the same preset and voltages, so
        their ring follows this run's up to the releasing edge. It gives the
        ring's phase there, the settled ring frequency for a code correction
        that the logic applies from that edge, and one sampler decision that
        places the turn from error -1 to +1."""
        folder = self.work / "align"
        text = self.deck([FIRST_EDGE_NS], ALIGN_NS).text(
            self.corner.preamble("loop alignment at %s, logic held at the preset" % self.corner.name))
        spice.run(text, "align", folder, timeout=1800)
        t, columns = spice.read_wrdata(folder / "loop.dat", len(deck.SAVED) + len(deck.SAMPLERS))
        refpad, refclk, clk0, vreg = columns[:len(deck.SAVED)]
        half = self.corner.vdd / 2
        pads = waves.rising(t, refpad, half)
        samples = waves.rising(t, refclk, half)
        ring = waves.rising(t, clk0, half)
        if samples.size != 1 or pads.size != 1:
            raise LoopError("alignment run shows %d reference edges at the samplers" % samples.size)

        # one sampler decision places the turn from -1 to +1 within 1/16 cycle
        bits = {"dig_tdc_q%d" % k: (t, (column > half).astype(int))
                for k, column in enumerate(columns[len(deck.SAVED):])}
        decision = tdc_errors(bits, pads + 3e-9)[0]
        phase = float(waves.ring_phase(pads, ring)[0])
        zero = preset.sampler_zero(phase, decision)
        settled = ring[ring > (ALIGN_NS - SETTLED_NS) * 1e-9]
        if settled.size < 4:
            raise LoopError("alignment run shows %d ring edges at its end" % settled.size)
        measured = 1e-6 * (settled.size - 1) / (settled[-1] - settled[0])

        # The correction uses the fitted DAC gain. The gain between two ring
        # load runs a few codes apart came out at 0.75 to 0.87 MHz a code
        # where a code step on the running ring gives 0.55 (tt), and it left
        # the lock and step runs slow by one to two codes.
        change = preset.code_correction(measured, WORD * REF_MHZ, self.gain, limit=16)

        # delay the reference until the ring reaches the turn, at the ring's
        # frequency around the edge
        local = 1e-6 / np.median(np.diff(ring[(ring > pads[0] - 5e-9) & (ring < pads[0] + 5e-9)]))
        delay = ((zero - phase) % 1.0) / (local * 1e-3)
        self.log("alignment run: ring at %.2f MHz at code %d (fit: %.2f MHz at code %d) and %.2f MHz at the "
                 "releasing edge, vreg %.4f V, samplers clocked %.0f ps after the reference pad, "
                 "error %+d at phase %.3f; code moved by %+d from the releasing edge, reference "
                 "delayed %.0f ps" % (
                     measured, self.code, self.predicted, self.model_code, local,
                     float(np.mean(vreg[t > (ALIGN_NS - SETTLED_NS) * 1e-9])),
                     (samples[0] - pads[0]) * 1e12, decision, phase, change, delay * 1e3))
        return self.code + change, delay

    def build(self, code, values, step_values):
        """The logic starts at code, the analog blocks at the preset code."""
        return cosim.build(self.work / "cosim", boot_writes(self.band, code, values),
                           IN_LOCK, deck.preset_pattern(self.band, self.code),
                           boot_writes(self.band, code, step_values))

    def transistors(self, name, delay, library, cycles, step_cycle=0):
        first = FIRST_EDGE_NS + delay
        edges = deck.reference_edges(first, first + cycles * 10.0 + 1.0, 10.0, step_cycle,
                                     self.step_ps)
        stop = first + cycles * 10.0 + 1.0
        loop = self.deck(edges, stop, library)
        loop.step_gains = step_cycle > 0
        text = loop.text(
            self.corner.preamble("loop %s run at %s: whole transistor deck, laneclock_ctrl "
                                 "co-simulated" % (name, self.corner.name)))
        folder = self.work / name
        log = spice.run(text, name, folder, timeout=3600)
        seconds, points = transient_cost(log)
        record = read_transistor_run(folder / "loop.dat", folder / "loop.vcd", self.band,
                                     self.code, self.corner.vdd, first)
        record["cost"] = (seconds, points, stop - first)
        record["first"] = first
        return record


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

    # preset on the settled ring, then one alignment run from it
    bench.settle_preset()
    code, delay = bench.align()

    # one library for both runs, which pick their registers by a deck input
    library = bench.build(code, normal, stepped)

    def step():
        return bench.transistors("step", delay, library, STEP_BEFORE + STEP_AFTER,
                                 step_cycle=STEP_BEFORE + 1)

    def lock():
        return bench.transistors("lock", delay, library, LOCK_CYCLES + LOGIC_LATENCY - 1)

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

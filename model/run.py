# ------------------------------------------------------------------------------
# run.py    model bench: fit at the corner, then the closed-loop cases
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import multiprocessing
import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, astuple, replace
from pathlib import Path

import numpy as np

from benches import spice
from model import budget, fit, noise, supply_noise

ROOT = Path(__file__).resolve().parent.parent
REF_MHZ = 100.0
WINDOW_MHZ = 3.0 / 8.0 * REF_MHZ
WORDS = (6, 7, 8)
PHASES = tuple(k / 8.0 for k in range(8))
CYCLES_US = 100
SWEEP_START = 10000
RANGE_START = 20000

# The counter has no reset and holds its registers while disabled, so these
# power-up states (synchroniser level, count register, capture register) run
# beside the reset-like state of the other cases. The captures lie half the
# count range apart, and between.
POWER_UP_STATES = tuple((1, 0, capture) for capture in (0, 9, 16, 25))
POWER_UP_RANGE_STATES = ((1, 0, 9), (1, 0, 25))

# Range cases run past the enable-to-lock time-out of 10 us and are judged
# on their final state.
RANGE_CYCLES = 1100

# A decision reaches the DAC four reference cycles after its sampling edge:
# the falling-edge sample is re-registered, decoded and unwrapped, filtered,
# and modulated, each on a rising edge.
LATENCY = 4

# Model noise, estimates only: the ring's thermal jitter from its power at the
# corner; sampler and reference noise are left out.
V_CHAR_GAMMA = 1.5
V_THRESHOLD = 0.5


# Registers that scale with the DAC gain, set from the fitted gain as the
# transistor loop bench sets them: filter gains for GAIN_MHZ a code (kp in
# 2^-8 and ki in 2^-12 code per T/16), which are the reset values and place
# the tracking bandwidth near 3 MHz with the extracted ring's wander, the travel
# limit of 48 codes at 0.6 MHz a code, and the preset gain in quarter codes
# per count of 3.125 MHz at the 32-cycle cap.
GAIN_MHZ = 0.65
FILTER_GAINS = {"kp_acquire": 354, "ki_acquire": 177, "kp_track": 53, "ki_track": 24}
TRAVEL_MHZ = 48 * 0.6

# The regulator chain's noise is nearly fixed in DAC codes at every corner,
# so kp_track is held at 0.25 code or more. Scaled down by a fast corner's
# DAC gain, the tracking step falls below the noise's excursion and the
# bang-bang loop slews.
KP_TRACK_FLOOR = 63
COUNT_MHZ = REF_MHZ / 32

# Parallel simulations: MODEL_JOBS, else a share of the machine that leaves
# room for the other corners of a sign-off run.
DEFAULT_JOBS = 3
NOISE_SEED = 7
CHUNK_CASES = 48


class ModelError(RuntimeError):
    pass


def jobs_from(environ=None, default=DEFAULT_JOBS):
    """Number of parallel simulations from MODEL_JOBS, or the default."""
    environ = os.environ if environ is None else environ
    text = environ.get("MODEL_JOBS", "").strip()
    if not text:
        return default
    if not text.isdigit() or int(text) < 1:
        raise ModelError("MODEL_JOBS must be a whole number above zero, not %r" % text)
    return int(text)


def noise_scale_from(environ=None):
    """Factor on the fitted vreg noise density, from MODEL_NOISE_SCALE (default 1)."""
    environ = os.environ if environ is None else environ
    text = environ.get("MODEL_NOISE_SCALE", "").strip()
    if not text:
        return 1.0
    try:
        value = float(text)
    except ValueError:
        raise ModelError("MODEL_NOISE_SCALE must be a number, not %r" % text) from None
    if not 0 <= value < 100:
        raise ModelError("MODEL_NOISE_SCALE out of range: %r" % text)
    return value


def settings(mhz_per_code):
    """Register values for a DAC gain of mhz_per_code."""
    if not mhz_per_code > 0:
        raise ModelError("DAC gain must be positive, not %r" % mhz_per_code)
    scale = GAIN_MHZ / mhz_per_code
    values = {name: min(4095, max(1, int(round(value * scale))))
              for name, value in FILTER_GAINS.items()}
    values["kp_track"] = max(values["kp_track"], KP_TRACK_FLOOR)
    values["travel"] = min(511, max(1, int(round(TRAVEL_MHZ / mhz_per_code))))
    values["preset_gain"] = min(255, max(1, int(round(4 * COUNT_MHZ / mhz_per_code))))
    return values


# ---------------------------------------------------------------- cases

@dataclass
class Case:
    index: int
    word: int
    fixed: int
    start_phase: float
    shift_mhz: float = 0.0
    scale: float = 1.0
    override: int = 0
    band: int = 0
    code: int = 0
    run_cycles: int = 600
    hold_cycles: int = 16
    step_cycle: int = 0
    step_ps: float = 0.0
    trace: int = 0
    kp_acquire: int = 0
    ki_acquire: int = 0
    kp_track: int = 0
    ki_track: int = 0
    travel: int = 0
    preset_gain: int = 0
    sync: int = 0
    count: int = 0
    capture: int = 0

    def line(self):
        return " ".join("%.6f" % v if isinstance(v, float) else "%d" % v for v in astuple(self))


RESULT_FIELDS = ("index", "band", "code", "lock_at", "error_at", "locked", "losses", "searches",
                 "handover_band", "handover_code", "handovers", "cycles_mean", "wander_ps",
                 "window", "cycles", "error_end")


def parse_output(text):
    """Result, trace and gain lines of the model bench.

    Returns (results by index, traces by index, gains). A result line with
    the wrong field count or a missing 'done' line raises ModelError."""
    results, traces, gains, done = {}, {}, None, False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "result":
            if len(words) != len(RESULT_FIELDS) + 1:
                raise ModelError("garbled result line: %r" % line)
            values = [float(w) for w in words[1:]]
            entry = dict(zip(RESULT_FIELDS, values))
            for key in RESULT_FIELDS:
                if key not in ("cycles_mean", "wander_ps"):
                    entry[key] = int(entry[key])
            results[entry["index"]] = entry
        elif words[0] == "trace":
            if len(words) != 7:
                raise ModelError("garbled trace line: %r" % line)
            index = int(words[1])
            traces.setdefault(index, []).append(
                (int(words[2]), int(words[3]), int(words[4]), int(words[5]), float(words[6])))
        elif words[0] == "gains":
            if len(words) != 5:
                raise ModelError("garbled gains line: %r" % line)
            gains = tuple(int(w) for w in words[1:])
        elif words[0] == "done":
            done = True
    if not done:
        raise ModelError("model bench did not finish")
    return results, traces, gains


# ---------------------------------------------------------------- build and run

def sources():
    """Model, bench and RTL sources in compile order."""
    # The case runner sits apart from the model blocks, so that a bench
    # compiling model/*.sv gets no second top.
    # The RTL goes first, because the benches import its address package.
    files = sorted((ROOT / "rtl").glob("*.sv")) + sorted((ROOT / "model").glob("*.sv")) \
        + [ROOT / "model" / "bench" / "model_bench.sv"]
    if not any(p.name == "laneclock_ctrl.sv" for p in files):
        raise ModelError("rtl/laneclock_ctrl.sv is missing")
    return files


def build(workdir, simulator="verilator"):
    """Compile the model, the bench and the RTL into workdir; return the image.

    simulator is verilator (an executable) or icarus (a vvp image)."""
    workdir.mkdir(parents=True, exist_ok=True)
    if simulator == "icarus":
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            raise ModelError("iverilog or vvp is missing")
        image = workdir / "model_bench.vvp"
        command = ["iverilog", "-g2012", "-s", "model_bench", "-o", str(image)]
    elif simulator == "verilator":
        if shutil.which("verilator") is None:
            raise ModelError("verilator is missing")
        image = workdir / "verilator" / "model_bench"
        # Every delay of the model is a tenth of the reference period and never
        # zero, so Verilator's zero-delay scheduling is switched off.
        command = ["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-j", "1",
                   "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", "model_bench",
                   "--Mdir", str(image.parent), "-o", image.name]
    else:
        raise ModelError("unknown simulator %r" % simulator)
    proc = subprocess.run(command + [str(p) for p in sources()], capture_output=True, text=True)
    (workdir / "build.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not image.exists():
        raise ModelError("model build failed: %s" % proc.stderr.strip()[-500:])
    return image


def runner(image):
    """Command that runs a built image."""
    image = Path(image).resolve()
    if image.suffix == ".vvp":
        return ["vvp", "-n", str(image)]
    return [str(image)]


def plusargs(params, table_path, seed, noise_path=None):
    args = ["+ring_table=%s" % table_path,
            "+reg_bw_mhz=%.6g" % params["reg_bw_mhz"],
            "+reg_zeta=%.6g" % params["reg_zeta"],
            "+ring_jitter_ps=%.6g" % params["ring_jitter_ps"],
            "+sample_jitter_ps=0",
            "+seed=%d" % seed]
    if params.get("curve_path") is not None:
        args.append("+ref_curve=%s" % params["curve_path"])
    if noise_path is not None:
        args.append("+vreg_noise=%s" % noise_path)
    return args


def write_noise(params, path, seed=NOISE_SEED):
    """Write the seeded vreg noise sequence of params, or return None without a spectrum.

    The model maps vreg to a DAC code over its own fixed window, so the
    noise is scaled from the fitted window at vreg to that one, which keeps
    its size in codes and so in ring frequency."""
    if params.get("noise_freq") is None:
        return None
    window = vreg_window(params)
    to_model = (fit.VREFHI - fit.VREFLO) / window
    values = supply_noise.sequence(params["noise_freq"], params["noise_density"], seed,
                                   scale=params.get("noise_scale", 1.0) * to_model)
    path = Path(path).resolve()
    supply_noise.write_sequence(path, values)
    return path


def vreg_window(params):
    """The DAC window carried to vreg by the regulator's gain (V).

    The gain is vreg over vdac at the search code, from the step run; a fit
    without it takes unity."""
    window = params.get("window_v")
    if window is None or not window > 0:
        raise ModelError("a noise spectrum needs the fitted DAC window")
    vreg, vdac = params.get("vreg_v"), params.get("settled_v")
    if vreg is None or vdac is None:
        return window
    if not (vreg > 0 and vdac > 0):
        raise ModelError("regulator operating point is not positive")
    return window * vreg / vdac


def chunked(cases, jobs, size=CHUNK_CASES):
    """Cases in chunks of at most size, at least two chunks a job where there are enough."""
    if not cases:
        return []
    size = max(1, min(size, -(-len(cases) // (2 * jobs))))
    return [cases[k:k + size] for k in range(0, len(cases), size)]


def run_cases(image, cases, params, workdir, name, jobs=2, seed=1, timeout=1500,
              registers=None, progress=None):
    """Run the cases, at most `jobs` simulations at once; return parsed output.

    registers, a dict of Case register fields, is written in every case.
    Every case draws its own seeds and noise from its index, so a result
    does not depend on how the cases are split. progress, when given, is
    called with (case, result) as each case's simulation finishes."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    image = Path(image).resolve()
    if registers:
        cases = [replace(c, **registers) for c in cases]
    table_path = workdir / "ring_table.txt"
    fit.write_table(table_path, params["codes"], params["table"])
    noise_path = params.get("noise_path")
    chunks = chunked(cases, jobs)

    def simulate(k):
        chunk = chunks[k]
        case_path = workdir / ("%s_%d.cases" % (name, k))
        log_path = workdir / ("%s_%d.log" % (name, k))
        case_path.write_text("".join(c.line() + "\n" for c in chunk))
        command = runner(image) + ["+cases=%s" % case_path] \
            + plusargs(params, table_path, seed, noise_path)
        with open(log_path, "w") as log:
            try:
                proc = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=workdir,
                                      timeout=timeout)
            except subprocess.TimeoutExpired:
                raise ModelError("%s chunk %d timed out" % (name, k)) from None
        text = log_path.read_text()
        if proc.returncode != 0:
            raise ModelError("%s chunk %d failed: %s" % (name, k, text[-500:]))
        return k, parse_output(text)

    results, traces, gains = {}, {}, None
    by_index = {c.index: c for c in cases}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(simulate, k) for k in range(len(chunks))]
        try:
            for future in concurrent.futures.as_completed(futures):
                k, (part, part_traces, part_gains) = future.result()
                gains = part_gains if part_gains is not None else gains
                results.update(part)
                traces.update(part_traces)
                if progress is not None:
                    for case in chunks[k]:
                        if case.index in part:
                            progress(by_index[case.index], part[case.index])
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    missing = [c.index for c in cases if c.index not in results]
    if missing:
        raise ModelError("%s: no result for cases %s" % (name, missing[:5]))
    return results, traces, gains


# ---------------------------------------------------------------- parameters

def add_noise(params, f_ring=800e6):
    """Ring period jitter from the thermal estimate at the corner's power, and
    the ring's gain from vreg near f_ring.

    The chain's noise enters at vreg as a seeded sequence shaped to the
    fitted .noise spectrum (model.supply_noise), scaled by noise_scale."""
    vreg = params["vreg_v"]
    v_char = (vreg - V_THRESHOLD) / V_CHAR_GAMMA
    c_ring = budget.ring_thermal_constant(params["ring_power_mw"] * 1e-3, params["temp_c"], vreg,
                                          v_char)
    params["ring_c_s"] = c_ring
    params["ring_jitter_ps"] = budget.period_jitter(c_ring, f_ring) * 1e12
    params.setdefault("noise_scale", 1.0)
    if params.get("window_v") is not None:
        band, _ = nearest_band(params, f_ring / 1e6)
        volts_per_code = vreg_window(params) / 512.0
        params["kv_hz_per_v"] = fit.dac_gain(params["codes"], params["table"], band,
                                             fit.SEARCH_CODE) * 1e6 / volts_per_code
    return params


def ring_range(params, shift=0.0, scale=1.0):
    table = params["table"]
    codes = params["codes"]
    low = scale * fit.frequency(codes, table, fit.BANDS - 1, 0) + shift
    high = scale * fit.frequency(codes, table, 0, 511) + shift
    return low, high


def nearest_band(params, target, code=fit.SEARCH_CODE):
    """Band whose frequency at the search code lies nearest the target."""
    freqs = [fit.frequency(params["codes"], params["table"], b, code) for b in range(fit.BANDS)]
    band = int(np.argmin(np.abs(np.asarray(freqs) - target)))
    return band, freqs


def band_span(params, band, shift, scale):
    f0 = scale * fit.frequency(params["codes"], params["table"], band, 0) + shift
    f1 = scale * fit.frequency(params["codes"], params["table"], band, 511) + shift
    return min(f0, f1), max(f0, f1)


# ---------------------------------------------------------------- case sets

def lock_cases(start):
    cases = []
    for word in WORDS:
        for fixed in (0, 1):
            for phase in PHASES:
                cases.append(Case(start + len(cases), word, fixed, phase,
                                  run_cycles=800, hold_cycles=400))
    return cases


def power_up_cases(start, states=POWER_UP_STATES):
    """Lock from the preset codes with the counter powered up in each state,
    both modes of a word sharing their start phase."""
    cases = []
    for number, (sync, count, capture) in enumerate(states):
        for word in WORDS:
            phase = PHASES[(3 * number + word) % len(PHASES)]
            for fixed in (0, 1):
                cases.append(Case(start + len(cases), word, fixed, phase, run_cycles=800,
                                  hold_cycles=400, sync=sync, count=count, capture=capture))
    return cases


def near_band_cases(start, params):
    """Targets 0.1 MHz either side of the nearest band at the search code."""
    cases = []
    for word in WORDS:
        target = word * REF_MHZ
        band, freqs = nearest_band(params, target)
        for offset in (-0.1, 0.1):
            shift = target + offset - freqs[band]
            for fixed in (0, 1):
                for phase in PHASES:
                    cases.append(Case(start + len(cases), word, fixed, phase, shift_mhz=shift,
                                      run_cycles=600, hold_cycles=16))
    return cases


def sweep_cases(start, params, words, step_mhz=0.5):
    """The target swept across two bands in 0.5 MHz steps (shifting the ring)."""
    cases = []
    for word in words:
        target = word * REF_MHZ
        band, freqs = nearest_band(params, target)
        lower = min(band + 1, fit.BANDS - 1)
        upper = max(band - 1, 0)
        span = abs(freqs[upper] - freqs[lower])
        for shift in np.arange(-span / 2, span / 2 + 1e-9, step_mhz):
            for fixed in (0, 1):
                for phase in PHASES:
                    cases.append(Case(start + len(cases), word, fixed, phase,
                                      shift_mhz=float(shift), run_cycles=600, hold_cycles=16))
    return cases


def range_cases(start, params, offsets=(-1.5, -1.0, -0.5, 0.5, 1.0, 1.5),
                phases=(0.0, 0.25, 0.5, 0.75)):
    """Words just inside and just outside each end of the fitted range."""
    cases, expect = [], {}
    low, high = ring_range(params)
    for offset in offsets:
        # top end passes word 8: f_high = 800 + offset
        for fixed in (0, 1):
            for phase in phases:
                case = Case(start + len(cases), 8, fixed, phase, shift_mhz=800 + offset - high,
                            run_cycles=RANGE_CYCLES, hold_cycles=0)
                cases.append(case)
                expect[case.index] = offset < 0
        # bottom end passes word 6: f_low = 600 + offset
        for fixed in (0, 1):
            for phase in phases:
                case = Case(start + len(cases), 6, fixed, phase, shift_mhz=600 + offset - low,
                            run_cycles=RANGE_CYCLES, hold_cycles=0)
                cases.append(case)
                expect[case.index] = offset > 0
    # the unshifted ring at the words next to the specified ones, also from
    # the counter's power-up states
    for sync, count, capture in ((0, 0, 0),) + POWER_UP_RANGE_STATES:
        for word in (5, 9):
            for fixed in (0, 1):
                case = Case(start + len(cases), word, fixed, 0.5, run_cycles=RANGE_CYCLES,
                            hold_cycles=0, sync=sync, count=count, capture=capture)
                cases.append(case)
                expect[case.index] = not (low <= word * REF_MHZ <= high)
    return cases, expect


# ---------------------------------------------------------------- judgements

def at_word(result, word, tolerance=0.05):
    """True when the ring ran at word cycles a reference cycle over the last 16.

    The lock detector admits a phase drift of up to 3/8 cycle over its 16
    cycles, so the mean may sit 0.023 cycle off just after the flag; a
    neighbouring multiple is a whole cycle off."""
    return abs(result["cycles_mean"] - word) < tolerance


def lock_time_us(result, case):
    """Enable to lock flag, or the run length when the case did not lock at the word."""
    if result["lock_at"] < 0 or not result["locked"] or result["error_at"] >= 0 \
            or result["losses"] > 0 or not at_word(result, case.word):
        return None
    return result["lock_at"] / CYCLES_US


def handover_error(params, case, result):
    """Frequency left by the search at the hand-over, against the target (MHz)."""
    if result["handover_band"] < 0:
        return None
    f = case.scale * fit.frequency(params["codes"], params["table"], result["handover_band"],
                                   result["handover_code"]) + case.shift_mhz
    return f - case.word * REF_MHZ


def disagreements(params, cases, results):
    """Pairs (same word, phase and ring) whose modes end in bands that are
    neither equal nor adjacent with the target in both bands' spans."""
    pairs = {}
    for case in cases:
        key = (case.word, case.start_phase, round(case.shift_mhz, 6), case.scale,
               (case.sync, case.count, case.capture))
        pairs.setdefault(key, {})[case.fixed] = results[case.index]
    count, examples = 0, []
    for key, modes in sorted(pairs.items()):
        if 0 not in modes or 1 not in modes:
            continue
        a, b = modes[0]["band"], modes[1]["band"]
        if a == b:
            continue
        word, _, shift, scale, _ = key
        target = word * REF_MHZ
        spans = [band_span(params, band, shift, scale) for band in (a, b)]
        inside = all(low <= target <= high for low, high in spans)
        if abs(a - b) == 1 and inside:
            continue
        count += 1
        examples.append((key, a, b))
    return count, examples


# ---------------------------------------------------------------- model part

def prepare(corner, sweep=None, bands=None, near_mhz=None, noise=True, tail=True, jobs=2,
            log=None):
    """Fitted parameters at the corner, with the noise estimate added.

    bands, near_mhz, noise and tail narrow the fit as in fit.fit."""
    params = fit.fit(corner, sweep=sweep, bands=bands, near_mhz=near_mhz, noise=noise, tail=tail,
                     jobs=jobs, log=log)
    params["temp_c"] = corner.temp
    return add_noise(params)


def say_to(lines, log):
    def say(text):
        lines.append(text)
        log(text)
    return say


def case_line(case, result):
    """One line for a finished case."""
    held = ""
    if case.sync or case.count or case.capture:
        held = ", counter from sync %d, count %d, capture %d" % (case.sync, case.count, case.capture)
    return "case %5d word %d %-8s phase %.3f shift %+7.2f MHz: band %2d code %3d, lock %s%s%s" % (
        case.index, case.word, "fixed" if case.fixed else "adaptive", case.start_phase,
        case.shift_mhz, result["band"], result["code"],
        "%.2f us" % (result["lock_at"] / CYCLES_US) if result["lock_at"] >= 0 else "none",
        ", flag" if result["error_end"] else "", held)


def model_part(corner, sweep=None, params=None, jobs=2, log=print, dr1_words=(6, 8),
               noise_scale=1.0):
    """Fit the model at the corner and run every case set.

    Returns (params, figures, lines): the fitted parameters, the figures by
    name and descriptive lines. log gets every line as it comes, case lines
    included; lines keeps all but the case lines."""
    workdir = corner.dir / "model"
    lines = []
    say = say_to(lines, log)
    started = time.monotonic()
    say("corner %s: %s, %.2f V, %.0f C; %d parallel simulations"
        % (corner.name, corner.process, corner.vdd, corner.temp, jobs))
    if params is None:
        params = prepare(corner, sweep=sweep, jobs=jobs, log=log)
    params.setdefault("temp_c", corner.temp)
    params["noise_scale"] = noise_scale
    add_noise(params)
    image = build(workdir)
    params["noise_path"] = write_noise(params, workdir / "vreg_noise.txt")

    if params.get("curve_path") is not None:
        say("fit: regulator %.1f MHz, damping %.2f; references at %.2f %% of settled 0.3 us after "
            "bias enable, tail %.0f ns" % (params["reg_bw_mhz"], params["reg_zeta"],
                                            100 * params["level_at_search"], params["tau_tail_ns"]))
    else:
        say("fit: regulator %.1f MHz, damping %.2f; references by the built-in time constants"
            % (params["reg_bw_mhz"], params["reg_zeta"]))
    low, high = ring_range(params)
    say("fit: ring %.1f to %.1f MHz; ring power %.2f mW at vreg %.3f V" % (
        low, high, params["ring_power_mw"], params["vreg_v"]))
    if params.get("bank_check"):
        band, code, error, share = fit.worst_check(params["bank_check"])
        say("fit: a bank fit over bands %s would miss the other %d band ends by at worst "
            "%+.3f MHz (%+.1f %% of the band step, band %d code %d), against %.3f MHz a count "
            "of the search's 32-cycle cap, so the table keeps every swept band end"
            % (",".join(str(b) for b in fit.FIT_BANDS), len(params["bank_check"]), error,
               share, band, code, COUNT_MHZ))
    if params["noise_path"] is not None:
        say("noise: vreg spectrum of the chain's .noise, %.1f uV rms from 10 kHz to 50 MHz, "
            "%.1f nV/rtHz at 3 to 20 MHz, through %.0f MHz/V (seeded sequence, estimate)" % (
                1e6 * supply_noise.band_rms(params["noise_freq"], params["noise_density"],
                                            scale=noise_scale),
                params["vreg_noise_v"] * 1e9 * noise_scale, params["kv_hz_per_v"] / 1e6))
        if noise_scale != 1.0:
            say("noise: the fitted spectrum is scaled by %.3g, so the figures are not those "
                "of the fitted circuits" % noise_scale)
    else:
        say("noise: no chain spectrum, ring thermal jitter only")
    say("noise: ring thermal period jitter %.3f ps at 800 MHz (estimate)"
        % params["ring_jitter_ps"])

    def progress(case, result):
        log(case_line(case, result))

    def group(title, cases):
        say("cases: %s, %d cases (%.0f s so far)" % (title, len(cases), time.monotonic() - started))

    figures = {}
    band8, _ = nearest_band(params, 800.0)
    k8 = fit.dac_gain(params["codes"], params["table"], band8, fit.SEARCH_CODE)
    registers = settings(k8)
    say("registers from the fitted DAC gain of %.3f MHz a code at band %d: %s" % (
        k8, band8, ", ".join("%s %d" % item for item in registers.items())))

    # lock time at the preset codes, the DR10 placements and the counter's power-up states
    locks = lock_cases(0)
    near = near_band_cases(len(locks), params)
    powered = power_up_cases(len(locks) + len(near))
    group("lock time from the preset codes, 0.1 MHz from a band and from the counter's "
          "power-up states", locks + near + powered)
    results, _, gains = run_cases(image, locks + near + powered, params, workdir, "lock", jobs,
                                  registers=registers, progress=progress)
    if gains is None:
        raise ModelError("model bench printed no gains")
    worst = {0: 0.0, 1: 0.0}
    failed = {0: 0, 1: 0}
    for case in locks + near + powered:
        taken = lock_time_us(results[case.index], case)
        if taken is None:
            failed[case.fixed] += 1
            taken = case.run_cycles / CYCLES_US
        worst[case.fixed] = max(worst[case.fixed], taken)
    for word in WORDS:
        for fixed in (0, 1):
            mine = [(c, results[c.index]) for c in locks if c.word == word and c.fixed == fixed]
            times = [lock_time_us(r, c) for c, r in mine]
            good = [t for t in times if t is not None]
            case, result = mine[0]
            say("word %d %s: band %d, code %d, lock %s (worst of %d phases %s), "
                "%.4f cycles a reference cycle" % (
                    word, "fixed" if fixed else "adaptive", result["band"], result["code"],
                    "%.2f us" % times[0] if times[0] is not None else "not held",
                    len(mine), "%.2f us" % max(good) if len(good) == len(times) else "not held",
                    result["cycles_mean"]))
    for sync, count, capture in POWER_UP_STATES:
        mine = [c for c in powered if (c.sync, c.count, c.capture) == (sync, count, capture)]
        for fixed in (0, 1):
            times = [lock_time_us(results[c.index], c) for c in mine if c.fixed == fixed]
            bands = [results[c.index]["band"] for c in mine if c.fixed == fixed]
            say("power-up sync %d, count %d, capture %2d, %s: bands %s, lock %s" % (
                sync, count, capture, "fixed" if fixed else "adaptive",
                " ".join("%d" % b for b in bands),
                " ".join("%.2f" % t if t is not None else "none" for t in times)))
    say("lock cases: %d adaptive and %d fixed did not lock at the word"
        % (failed[0], failed[1]))
    for fixed in (0, 1):
        first = [results[c.index]["lock_at"] for c in locks + near + powered
                 if c.fixed == fixed and results[c.index]["lock_at"] >= 0]
        lost = sum(1 for c in locks + near + powered
                   if c.fixed == fixed and results[c.index]["losses"])
        if first:
            say("%s: first lock flag at worst %.2f us, %d cases lost lock after it"
                % ("fixed" if fixed else "adaptive", max(first) / CYCLES_US, lost))
    figures["lock_adaptive_us"] = worst[0]
    figures["lock_fixed_us"] = worst[1]

    # DR1 sweep
    sweeps = sweep_cases(SWEEP_START, params, dr1_words)
    group("target swept across two bands at words %s" % ",".join(str(w) for w in dr1_words),
          sweeps)
    sweep_results, _, _ = run_cases(image, sweeps, params, workdir, "sweep", jobs,
                                    registers=registers, progress=progress)
    errors, unlocked = [], 0
    for case in sweeps:
        error = handover_error(params, case, sweep_results[case.index])
        if error is None:
            unlocked += 1
            errors.append(np.inf)
            continue
        errors.append(abs(error))
        if lock_time_us(sweep_results[case.index], case) is None:
            unlocked += 1
    worst_error = max(errors)
    say("sweep: %d cases over words %s, worst hand-over error %.2f MHz, %d without lock at the word"
        % (len(sweeps), ",".join(str(w) for w in dr1_words), worst_error, unlocked))
    started_errors = [handover_error(params, c, results[c.index]) for c in powered]
    worst_started = max(np.inf if e is None else abs(e) for e in started_errors)
    say("power-up: %d cases, worst hand-over error %.2f MHz" % (len(powered), worst_started))
    worst_error = max(worst_error, worst_started)
    figures["window_ratio"] = worst_error / WINDOW_MHZ if np.isfinite(worst_error) else 99.0

    # mode agreement over every case with both modes
    count, examples = disagreements(params, locks + near + powered + sweeps,
                                    {**results, **{c.index: sweep_results[c.index]
                                                   for c in sweeps}})
    for key, a, b in examples[:5]:
        say("disagreement: word %d phase %.3f shift %+.2f MHz: adaptive band %d, fixed band %d"
            % (key[0], key[1], key[2], a, b))
    figures["band_disagreements"] = count

    # range flag
    ranged, expect = range_cases(RANGE_START, params)
    group("words just inside and outside the range ends", ranged)
    range_results, _, _ = run_cases(image, ranged, params, workdir, "range", jobs,
                                    registers=registers, progress=progress)
    misses = 0
    for case in ranged:
        result = range_results[case.index]
        flagged = result["error_at"] >= 0
        if expect[case.index]:
            miss = not result["error_end"] or result["locked"]
        else:
            miss = flagged or not (result["locked"] and at_word(result, case.word))
        if miss:
            misses += 1
            say("range miss: word %d shift %+.2f MHz phase %.2f %s: flag %d, locked %d, "
                "%.3f cycles" % (case.word, case.shift_mhz, case.start_phase,
                                 "fixed" if case.fixed else "adaptive", flagged,
                                 result["locked"], result["cycles_mean"]))
    say("range: %d cases at %.1f and %.1f MHz ends, %d misses" % (len(ranged), low, high, misses))
    if params.get("curve_path") is not None:
        judged = RANGE_CYCLES / CYCLES_US * 1e-6
        offsets = [fit.dac_error(params, code, judged) / params["window_v"] * 512 for code in (0, 511)]
        say("range: at %.0f us the DAC output lies %+.2f and %+.2f codes off its settled level at "
            "codes 0 and 511 (fitted reference curve)" % ((judged * 1e6,) + tuple(offsets)))
    figures["range_misses"] = misses

    # bandwidth from the linearised bang-bang gain
    kp_track, ki_track = registers["kp_track"] / 256.0, registers["ki_track"] / 4096.0
    # Every lock case with the long hold counts, those from the counter's
    # power-up states too, because one case's wander can move the rms of a
    # few cases by a fifth.
    held = [(c, results[c.index]) for c in locks + powered if results[c.index]["window"] > 100]
    eights = [(c, r) for c, r in held if c.word == 8] or held
    if not eights:
        # The other figures stand; the bench still fails, because a row has
        # no value.
        say("loop: no lock case held lock in the tracking gear, so no bandwidth")
        return params, figures, lines
    sigma = float(np.sqrt(np.mean(np.square([r["wander_ps"] for c, r in eights])))) * 1e-12
    case, result = eights[0]
    k = fit.dac_gain(params["codes"], params["table"], result["band"], result["code"]) * 1e6
    regulator = (params["reg_bw_mhz"] * 1e6, params["reg_zeta"])
    kbb = budget.bang_bang_gain(sigma)
    bandwidth = budget.closed_loop_bandwidth(kbb, kp_track, ki_track, k, 800e6, REF_MHZ * 1e6,
                                             LATENCY, regulator)
    margin = budget.phase_margin(kbb, kp_track, ki_track, k, 800e6, REF_MHZ * 1e6, LATENCY,
                                 regulator)
    peak, rms = budget.limit_cycle(kp_track, k, 800e6, REF_MHZ * 1e6, LATENCY)
    say("loop: sigma %.2f ps in the tracking gear at word %d over %d cases (model), k %.3f "
        "MHz/code, kp %.4f and ki %.5f code, latency %d cycles, phase margin %.0f deg, limit "
        "cycle %.2f ps peak" % (sigma * 1e12, case.word, len(eights), k / 1e6, kp_track, ki_track,
                                LATENCY, margin, peak * 1e12))
    figures["bandwidth_mhz"] = bandwidth / 1e6
    params["sigma_s"] = sigma
    params["hz_per_code"] = k
    return params, figures, lines


# ---------------------------------------------------------------- phase step

def step_response(params, workdir, band, code, start_phase, step_ps, word=8, step_cycle=300,
                  cycles=600, seed=1, registers=None):
    """DAC code against time for a reference phase step from preset codes.

    params come from prepare(corner), with bands=(band,) enough for this run.
    registers (Case register fields) default to settings() at the fitted
    DAC gain of band and code.
    The fine loop starts on band with the DAC at code (manual band) and the
    ring start_phase cycles from the reference; the reference edge moves
    late by step_ps at step_cycle. Returns a dict of numpy arrays: time_ns
    (from enable), code, band, locked, phase (ring phase at the edge, cycles)."""
    workdir = Path(workdir)
    if "ring_jitter_ps" not in params:
        raise ModelError("parameters lack the noise estimate; use prepare()")
    # A single short case runs faster on Icarus than Verilator compiles.
    image = build(workdir, simulator="icarus")
    case = Case(0, word, 0, start_phase, override=1, band=band, code=code, run_cycles=cycles,
                hold_cycles=0, step_cycle=step_cycle, step_ps=step_ps, trace=1)
    if registers is None:
        registers = settings(fit.dac_gain(params["codes"], params["table"], band, code))
    _, traces, _ = run_cases(image, [case], params, workdir, "step", jobs=1, seed=seed,
                             registers=registers)
    rows = np.array(traces.get(0, []), dtype=float)
    if rows.size == 0:
        raise ModelError("step run printed no trace")
    return {"time_ns": rows[:, 0] * 1e3 / REF_MHZ, "code": rows[:, 1], "band": rows[:, 2],
            "locked": rows[:, 3], "phase": rows[:, 4]}


# ---------------------------------------------------------------- bench

def log_line(text):
    print(text, flush=True)


def noise_budget(corner, params, folder, jobs):
    """The noise estimate and its log lines.

    It runs in a process of its own, because the estimate counts the CPU
    time of its process's children, which would otherwise take in the
    cases' simulations."""
    lines = []
    estimate = noise.estimate(corner, params, folder, jobs=jobs, log=lines.append)
    return estimate, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop model bench")
    parser.add_argument("--provisional", action="store_true",
                        help="use the built-in provisional ring shape and plan constants "
                             "instead of block simulations (development only)")
    parser.add_argument("--loop", action="store_true",
                        help="the loop bench: the fit at the corner, then the transistor loop "
                             "and its comparison with the model")
    args = parser.parse_args(argv)
    corner = spice.Corner()
    if args.loop:
        return loop_bench(corner)
    jobs = jobs_from()
    noise_scale = noise_scale_from()
    started = time.monotonic()
    if args.provisional:
        log_line("provisional ring table and plan constants, not a result")
        codes, table = fit.provisional_table()
        params = {"codes": codes, "table": table, "reg_bw_mhz": 40.0, "reg_zeta": 0.6,
                  "vreg_v": 1.2, "ring_power_mw": 8.0}
    else:
        params = prepare(corner, jobs=jobs, log=log_line)

    # The noise budget needs the fit only, so its ngspice runs go beside the
    # model's cases, and its lines are printed after them.
    pool = concurrent.futures.ProcessPoolExecutor(
        max_workers=1, mp_context=multiprocessing.get_context("fork"))
    noise_run = None
    if not args.provisional:
        noise_run = pool.submit(noise_budget, corner, dict(params), corner.dir / "noise",
                                min(jobs, 2))
    try:
        params, figures, lines = model_part(corner, params=params, jobs=jobs, log=log_line,
                                            noise_scale=noise_scale)
    except BaseException:
        pool.shutdown(wait=False, cancel_futures=True)
        raise
    names = ("lock_adaptive_us", "lock_fixed_us", "band_disagreements", "range_misses",
             "window_ratio", "bandwidth_mhz")
    for name in names:
        if name in figures:
            spice.figure(name, figures[name])

    # noise budget, an estimate from .noise and the ring's charge-kick sensitivity
    if noise_run is None:
        log_line("noise budget skipped: provisional parameters hold no tuning points")
    else:
        estimate, noise_lines = noise_run.result()
        pool.shutdown()
        for line in noise_lines:
            log_line(line)
        for name in ("jitter_ps", "spur_dbc", "chain_jitter_ps"):
            spice.figure(name, estimate[name])

    # summary for words 6, 7 and 8 in both modes, from the first start phase
    log_line("lock summary at %s after %.0f s:" % (corner.name, time.monotonic() - started))
    for line in lines:
        if line.startswith(("word ", "power-up", "lock cases", "sweep:", "range:")):
            log_line("summary " + line)
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError("no value for %s" % ", ".join(missing))
    spice.print_cpu("model")


def loop_bench(corner):
    """Second bench of this script: the fit, then the transistor loop."""
    from loop import run as loop_run
    started, wall = loop_run.cpu_seconds(), time.monotonic()

    # The transistor part stays on the preset band and takes the model's
    # noise out (loop.run.quiet), so the fit sweeps the bands around the
    # word only and leaves out the regulator's .noise run. Its model runs
    # end at 6 us, so the references' tail is left to the model bench.
    params = prepare(corner, near_mhz=loop_run.WORD * loop_run.REF_MHZ, noise=False, tail=False,
                     jobs=jobs_from(), log=log_line)
    log_line("fit: %.0f s of wall time, %.1f CPU minutes"
             % (time.monotonic() - wall, (loop_run.cpu_seconds() - started) / 60.0))
    figures = loop_run.transistor_part(corner, params, log=log_line)
    figures["cpu_minutes"] = (loop_run.cpu_seconds() - started) / 60.0
    loop_run.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)

# ------------------------------------------------------------------------------
# run.py    closed loop on transistors with the logic co-simulated
# ------------------------------------------------------------------------------

import resource
import sys

import numpy as np

from benches import spice
from loop import cosim, deck, preset, waves
from model import run as model_run
from model.registers import (A_BAND, A_DELTA, A_KI_ACQ, A_KI_TRK, A_KP_ACQ, A_KP_TRK, A_MODE,
                             A_SEARCH, A_STARTUP, A_STATUS, A_WORD)
from model.registers import BAND_OVERRIDE as OVERRIDE
from model.registers import MODE_RESTART_ON_LOSS as RESTART_ON_LOSS

# ---------------------------------------------------------------- run settings

WORD          = 8
REF_MHZ       = 100.0
DELTA         = 20            # P_s - P_f, so the search code register is code + DELTA
START_PHASE   = 0.2           # reference edge after a ring edge, in ring cycles
STOP_NS       = 700.0
HOLD_CYCLES   = 16            # last reference cycles of exact count and held lock
STEPS_A_CYCLE = 50

# Status of the control logic
SEQUENCE_MASK = 0x00C0        # sequence state, bits 7:5
SEQUENCE_WAITS_DONE = 0x0080  # search (4) or fine loop (5)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# Filter gains follow the fitted DAC gain by the model's rule, so that both
# loops run the same filter.
GAIN_ADDRESS = {"kp_acquire": A_KP_ACQ, "ki_acquire": A_KI_ACQ,
                "kp_track": A_KP_TRK, "ki_track": A_KI_TRK}


def filter_gains(mhz_per_code):
    values = model_run.settings(mhz_per_code)
    return {address: values[name] for name, address in GAIN_ADDRESS.items()}


def boot_writes(band, code, gains):
    writes = [
        (A_WORD, WORD),
        (A_MODE, RESTART_ON_LOSS),
        (A_SEARCH, code + DELTA),
        (A_DELTA, DELTA),
        (A_BAND, OVERRIDE | band),
        (A_STARTUP, 0),
    ]
    return writes + sorted(gains.items())


# ---------------------------------------------------------------- analysis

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
    """Phase error the logic decodes from the samplers at each time, in T/16.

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


def analyse(data, vcd, band, code, vdd):
    t, (refpad, clk0, vreg) = spice.read_wrdata(data, 3)
    signals = waves.read_vcd(vcd)
    pattern = deck.preset_pattern(band, code)
    end = float(t[-1])

    def logic(name):
        times, values = signals["dig_" + name]
        bit = (pattern >> deck.TO_ANALOG.index(name)) & 1 if name in deck.TO_ANALOG else 0
        return times, values ^ bit

    fine_at = waves.lock_time(signals["dig_fine"], end)
    if fine_at is None:
        raise spice.SimError("the controller never took over from the preset outputs")

    ref_edges = waves.rising(t, refpad, vdd / 2)
    ring_edges = waves.rising(t, clk0, vdd / 2)
    ref_edges = ref_edges[(ref_edges > ring_edges[0]) & (ref_edges < ring_edges[-1])]

    # count windows start half a ring period away from the mean ring edge,
    # so a locked ring never puts an edge on a window boundary
    last = ref_edges[-HOLD_CYCLES - 1:]
    period = 1.0 / (WORD * REF_MHZ * 1e6)
    shift = waves.window_shift(last[:-1], ring_edges, period)
    counts = waves.cycles_per_reference(last + shift, ring_edges)

    lock_at = waves.lock_time(logic("locked"), end)
    held = lock_at is not None and end - lock_at >= HOLD_CYCLES / (REF_MHZ * 1e6)
    exact = bool(np.all(counts == WORD))
    span = ref_edges[ref_edges >= (lock_at if lock_at is not None else end - 2e-7)]
    if span.size < 3:
        span = last
    ppm = waves.frequency_error_ppm(span, ring_edges, WORD)

    samples = ref_edges[ref_edges > fine_at]
    errors = tdc_errors(signals, samples + 1e-9)
    codes = waves.bus_at({n: logic(n) for n in ["d%d" % k for k in range(9)]},
                         ["d%d" % k for k in range(9)], samples + 1e-9)
    return {
        "locked": 1 if (held and exact) else 0,
        "lock_at": lock_at,
        "fine_at": fine_at,
        "counts": counts,
        "ppm": ppm,
        "errors": errors,
        "codes": codes,
        "vreg_end": float(np.mean(vreg[t > end - 5e-8])),
        "fault": int(logic("fault")[1][-1]),
    }


# ---------------------------------------------------------------- main

def main():
    started = cpu_seconds()
    corner = spice.Corner()
    work = corner.dir / "loop"
    work.mkdir(parents=True, exist_ok=True)
    target = WORD * REF_MHZ

    table = preset.calibrate(corner, work)
    band, code, predicted, mhz_per_code = preset.choose(table, target)
    gains = filter_gains(mhz_per_code)
    print("preset band %d, code %d, predicted %.1f MHz and %.3f MHz a code from %d calibration points"
          % (band, code, predicted, mhz_per_code, len(table)))
    print("filter gains kp, ki acquire %d %d, track %d %d"
          % tuple(gains[a] for a in (A_KP_ACQ, A_KI_ACQ, A_KP_TRK, A_KI_TRK)))

    library = cosim.build(work / "cosim", boot_writes(band, code, gains),
                          (A_STATUS, SEQUENCE_MASK, SEQUENCE_WAITS_DONE),
                          deck.preset_pattern(band, code))

    period_ns = 1e3 / predicted
    ref_delay = 10.0 + (START_PHASE % 1.0) * period_ns
    vreg_ic = 1.0 + 0.4 * code / 511
    loop_deck = deck.LoopDeck(vdd=corner.vdd, band=band, code=code,
                              vreg_ic=vreg_ic, ref_delay_ns=ref_delay,
                              stop_ns=STOP_NS, so_path=str(library),
                              step_ps=1e6 / (predicted * STEPS_A_CYCLE))
    title = "loop: whole transistor deck at %s with laneclock_ctrl co-simulated" % corner.name
    log = spice.run(loop_deck.text(corner.preamble(title)), "loop", work, timeout=3600)
    seconds, points = transient_cost(log)
    print("transient of %.0f ns: %.0f s CPU, %d time points, %.1f CPU minutes a simulated us"
          % (STOP_NS, seconds, points, seconds / 60.0 / (STOP_NS / 1e3)))

    result = analyse(work / "loop.dat", work / "loop.vcd", band, code, corner.vdd)
    errors = [e for e in result["errors"]]
    print("fine loop from %.1f ns, first phase errors (T/16): %s"
          % (result["fine_at"] * 1e9, " ".join("b" if e is None else "%+d" % e for e in errors[:24])))
    print("DAC codes a reference cycle: %s" % " ".join(str(c) for c in result["codes"][:60]))
    print("ring edges a reference cycle, last %d cycles: %s"
          % (HOLD_CYCLES, " ".join(str(c) for c in result["counts"])))
    print("vreg at the end %.4f V, error flag %d" % (result["vreg_end"], result["fault"]))
    if result["lock_at"] is None:
        print("lock flag not held at the end of the run")

    spice.figure("locked", result["locked"], "%d")
    if result["lock_at"] is not None:
        spice.figure("lock_ns", (result["lock_at"] - result["fine_at"]) * 1e9, "%.1f")
    spice.figure("freq_error_ppm", result["ppm"], "%.1f")
    spice.figure("cpu_minutes", (cpu_seconds() - started) / 60.0, "%.2f")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, preset.PresetError, waves.WaveError, model_run.ModelError) as failure:
        print("loop run failed: %s" % str(failure).replace("=", ":"))
        sys.exit(1)

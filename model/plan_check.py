# ------------------------------------------------------------------------------
# plan_check.py    model rows with the plan's chain and gain figures
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from benches import measure, spice, tuning
from model import fit, run, supply_noise

ROOT = Path(__file__).resolve().parent.parent

# Figures of the architecture's section 5 budgets
PLAN_GAIN_MHZ = 0.65        # DAC gain at the band nearest 800 MHz
PLAN_CHAIN_PS = 7.5         # chain noise through the loop at 800 MHz
PLAN_LOOP_HZ = 3e6          # loop bandwidth for that budget
F_RING = 800e6


class PlanError(RuntimeError):
    pass


# ---------------------------------------------------------------- plan figures

def compress_table(codes, table, factor, centre=fit.SEARCH_CODE):
    """Ring table with every band's tuning about the search code scaled by factor."""
    if not 0 < factor <= 1:
        raise PlanError("fine-range factor must lie in (0, 1], not %r" % factor)
    table = np.asarray(table, dtype=float)
    out = np.empty_like(table)
    for band in range(table.shape[0]):
        middle = fit.frequency(codes, table, band, centre)
        out[band] = middle + factor * (table[band] - middle)
    return out


def loop_jitter(freq, density, gain_hz_per_v, bandwidth_hz=PLAN_LOOP_HZ, f_ring=F_RING):
    """rms edge error (s) that vreg noise leaves through a first-order loop.

    The frequency noise K^2 S_v integrates to phase, and the loop removes it
    below its bandwidth: sigma^2 = (K / 2 pi f_ring)^2 * integral of
    S_v / (f^2 + f_L^2) from 10 kHz to 50 MHz."""
    grid = np.logspace(math.log10(supply_noise.LOW_HZ), math.log10(supply_noise.HIGH_HZ), 4000)
    power = supply_noise.density_at(freq, density, grid) ** 2
    integral = np.trapezoid(power / (grid ** 2 + bandwidth_hz ** 2), grid)
    return gain_hz_per_v / (2 * math.pi * f_ring) * math.sqrt(integral)


def plan_params(params):
    """The fitted parameters with the plan's DAC gain, chain noise and settled
    references in place of the circuit's. Returns (params, notes)."""
    out = dict(params)
    band, _ = run.nearest_band(params, F_RING / 1e6)
    gain = fit.dac_gain(params["codes"], params["table"], band, fit.SEARCH_CODE)
    factor = min(1.0, PLAN_GAIN_MHZ / gain)
    out["table"] = compress_table(params["codes"], params["table"], factor)
    k_volt = gain * factor * 1e6 / (run.vreg_window(params) / 512.0)
    chain = loop_jitter(params["noise_freq"], params["noise_density"], k_volt)
    out["noise_scale"] = min(1.0, PLAN_CHAIN_PS * 1e-12 / chain)
    out["curve_path"] = None
    notes = ["plan: fine range scaled by %.3f about code %d, DAC gain %.3f to %.3f MHz a code "
             "at band %d" % (factor, fit.SEARCH_CODE, gain, gain * factor, band),
             "plan: chain noise %.1f ps through a %.0f MHz loop at %.0f MHz/V, spectrum scaled by "
             "%.3f to %.1f ps" % (chain * 1e12, PLAN_LOOP_HZ / 1e6, k_volt / 1e6,
                                  out["noise_scale"], chain * out["noise_scale"] * 1e12),
             "plan: references settled at the first count (fast charge, built-in time "
             "constants) in place of the measured start-up curve"]
    return out, notes


# ---------------------------------------------------------------- block results

POINT = re.compile(r"^point_b(\d\d)_c(\d\d\d)\.txt$")


def read_sweep(folder, vdd):
    """Ring frequencies (MHz) of a model bench's sweep folders under folder."""
    points = {}
    for path in sorted(Path(folder).glob("model_sweep*/point_b*_c*.txt")):
        match = POINT.match(path.name)
        if not match:
            continue
        t, (clk, _, _) = spice.read_wrdata(path, 3)
        try:
            points[(int(match.group(1)), int(match.group(2)))] = \
                tuning.settled_frequency(t, clk, vdd / 2) / 1e6
        except measure.MeasureError as error:
            raise PlanError("%s: %s" % (path, error)) from None
    if not points:
        raise PlanError("no sweep points under %s" % folder)
    return points


def read_blocks(folder, vdd):
    """Fitted parameters from the block runs that a model bench left in folder."""
    folder = Path(folder)
    codes, table = fit.table_from_ends(read_sweep(folder, vdd))
    log = (folder / "model_step" / "settled.log").read_text()
    settled = spice.printed(log, "v(vdac)")
    t, (_, vreg, supply) = spice.read_wrdata(folder / "model_step" / "step.txt", 3)
    params = fit.fit_step_record(t, vreg, supply, settled)
    params["window_v"] = spice.printed(log, "v(vrefhi)") - spice.printed(log, "v(vreflo)")
    freq, (density,) = spice.read_wrdata(folder / "model_noise" / "noise.txt", 1)
    params["noise_freq"], params["noise_density"] = freq, density
    params["vreg_noise_v"] = fit.band_density(freq, density, 3e6, 20e6)
    params["codes"], params["table"] = codes, table
    return params


class Corner:
    """Corner of a finished model bench, for runs outside signoff."""

    def __init__(self, name, process, vdd, temp, folder):
        self.name, self.process, self.vdd, self.temp = name, process, vdd, temp
        self.dir = Path(folder)


def corner_of(name):
    import tomllib
    limits = tomllib.loads((ROOT / "signoff" / "laneclock.limits.toml").read_text())
    for entry in limits.get("corner", []):
        if entry["name"] == name:
            return entry
    raise PlanError("no corner %s in the limits" % name)


# ---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description="model rows with the plan's figures, from the "
                                                 "block runs of a finished model bench")
    parser.add_argument("folder", help="the bench's corner folder, e.g. "
                                       "build/signoff/model_tt/spec/model/tt")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=run.DEFAULT_JOBS)
    args = parser.parse_args(argv)
    entry = corner_of(args.corner)
    corner = Corner(args.corner, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                    ROOT / "build" / "plan" / args.corner)
    params, notes = plan_params(read_blocks(args.folder, corner.vdd))
    for line in notes:
        print(line, flush=True)
    started = time.monotonic()
    _, figures, _ = run.model_part(
        corner, params=params, jobs=args.jobs, noise_scale=params["noise_scale"],
        log=lambda text: None if text.startswith("case ") else print(text, flush=True))
    for name, value in figures.items():
        print("plan %s = %.6g" % (name, value))
    print("plan check at %s took %.0f s" % (args.corner, time.monotonic() - started))


if __name__ == "__main__":
    try:
        main()
    except (PlanError, fit.FitError, run.ModelError, spice.SimError, supply_noise.NoiseError,
            OSError) as error:
        print("plan check failed: %s" % error, file=sys.stderr)
        sys.exit(1)

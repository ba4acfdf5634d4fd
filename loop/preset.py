# ------------------------------------------------------------------------------
# preset.py    preset codes and start phase of the transistor loop
# ------------------------------------------------------------------------------

import numpy as np

from model import fit
from model import run as model_run

DAC_CODES = 512


class PresetError(ValueError):
    pass


# ---------------------------------------------------------------- codes

def choose(params, target_mhz, band=None):
    """Band, DAC code and DAC gain that put the fitted ring nearest target_mhz.

    The band is the one the search would keep (nearest at the search code)
    unless given. Returns (band, code, predicted_mhz, mhz_per_code)."""
    if target_mhz <= 0:
        raise PresetError("target must be positive")
    codes, table = params["codes"], params["table"]
    if band is None:
        band, _ = model_run.nearest_band(params, target_mhz)
    freqs = np.array([fit.frequency(codes, table, band, c) for c in range(DAC_CODES)])
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise PresetError("band %d has no fitted frequency" % band)
    code = int(np.argmin(np.abs(freqs - target_mhz)))
    if code in (0, DAC_CODES - 1):
        raise PresetError("target %.1f MHz needs a DAC end code at band %d" % (target_mhz, band))
    gain = fit.dac_gain(codes, table, band, code)
    if not gain > 0:
        raise PresetError("frequency does not rise with the DAC code at band %d" % band)
    return band, code, float(freqs[code]), float(gain)


def ring_load(t, vreg, current, start, stop):
    """Mean ring supply current (A) and mean vreg (V) over whole ring cycles
    between start and stop (s), counted from the current's peaks."""
    t = np.asarray(t, dtype=float)
    vreg = np.asarray(vreg, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 10:
        raise PresetError("no ring current between %g and %g s" % (start, stop))
    t, vreg, current = t[keep], vreg[keep], current[keep]

    # whole cycles: from the first to the last crossing of the mean, rising
    level = current.mean()
    rises = np.nonzero((current[:-1] < level) & (current[1:] >= level))[0]
    if rises.size < 3:
        raise PresetError("ring current shows %d cycles between %g and %g s"
                          % (max(rises.size - 1, 0), start, stop))
    span = slice(rises[0], rises[-1] + 1)
    time = t[span]
    width = time[-1] - time[0]
    mean_current = np.trapezoid(current[span], time) / width
    mean_vreg = np.trapezoid(vreg[span], time) / width
    if not (mean_current > 0 and mean_vreg > 0):
        raise PresetError("ring load is not positive")
    return float(mean_current), float(mean_vreg)


# ---------------------------------------------------------------- start phase

def sampler_zero(phase, error):
    """Ring phase at the reference pad (cycles after a clk0 rising edge) at
    which the samplers turn from error -1 to +1, within 1/16 cycle, from
    one decision: error (T/16, odd) taken at ring phase phase."""
    if error is None or error % 2 == 0 or abs(error) > 7:
        raise PresetError("no usable sampler decision (%r)" % (error,))
    return float((phase - error / 16.0) % 1.0)

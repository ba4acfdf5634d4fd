# ------------------------------------------------------------------------------
# preset.py    preset band and DAC code for the loop run
# ------------------------------------------------------------------------------

import math

import numpy as np

from benches import measure, spice

PHASES = 8
PROBE_BANDS = (0, 10, 20, 31)
PROBE_CODES = (128, 256, 384)
SLOPE_BAND = 10
MID_CODE = 256
SETTLE_NS = 15.0
STOP_NS = 35.0


class PresetError(ValueError):
    pass


# ---------------------------------------------------------------- choice

def choose(table, target_mhz, low=16, high=495):
    """Band and DAC code that put the ring nearest target_mhz.

    table maps (band, code) to MHz. It must hold MID_CODE for two or more
    bands and at least two codes of one band. The ring period is taken as
    linear in the band code and the frequency as exponential in the DAC code,
    which is how a capacitor bank and a supply window behave to first order.
    Returns (band, code, predicted_mhz, mhz_per_code) with the DAC gain at
    the chosen point."""
    if target_mhz <= 0:
        raise PresetError("target must be positive")
    for key, value in table.items():
        if not (np.isfinite(value) and value > 0):
            raise PresetError("point %r has no frequency" % (key,))
    mids = sorted((band, f) for (band, code), f in table.items() if code == MID_CODE)
    if len(mids) < 2:
        raise PresetError("need the mid code at two bands or more")
    bands = np.array([band for band, _ in mids], dtype=float)
    periods = np.array([1.0 / f for _, f in mids])
    slope, offset = np.polyfit(bands, periods, 1)
    if slope <= 0:
        raise PresetError("frequency does not fall with the band code")

    by_band = {}
    for (band, code), f in table.items():
        by_band.setdefault(band, []).append((code, f))
    gains = []
    for points in by_band.values():
        if len(points) >= 2:
            codes = np.array([c for c, _ in points], dtype=float)
            logs = np.log([f for _, f in points])
            gains.append(np.polyfit(codes, logs, 1)[0])
    if not gains or np.mean(gains) <= 0:
        raise PresetError("need a rising frequency over two codes of one band")
    gain = float(np.mean(gains))

    band = int(round((1.0 / target_mhz - offset) / slope))
    band = min(31, max(0, band))
    at_mid = 1.0 / (offset + slope * band)
    code = MID_CODE + math.log(target_mhz / at_mid) / gain
    if not low <= code <= high:
        raise PresetError("target %.1f MHz needs code %.0f at band %d, outside %d to %d"
                          % (target_mhz, code, band, low, high))
    code = int(round(code))
    predicted = at_mid * math.exp(gain * (code - MID_CODE))
    return band, code, predicted, predicted * gain


# ---------------------------------------------------------------- calibration run

def points():
    probe = [(band, MID_CODE) for band in PROBE_BANDS]
    probe += [(SLOPE_BAND, code) for code in PROBE_CODES if code != MID_CODE]
    return probe


def deck(corner, probe, waves_prefix="cal"):
    lines = [corner.preamble("loop preset: bias, dac, ldo, ring and buffers"),
             "vdd vdd 0 %.4g" % corner.vdd,
             "* band and code from logic outputs, 1 kohm each",
             "vben ben_src 0 %.4g" % corner.vdd,
             "rben ben_src bias_en 1k",
             "vlen len_src 0 %.4g" % corner.vdd,
             "rlen len_src ldo_en 1k",
             "vchg chg_src 0 0",
             "rchg chg_src charge 1k",
             "vst st_src 0 0",
             "rst st_src start 1k"]
    for k in range(5):
        lines += ["vb%d b%d_src 0 0" % (k, k), "rb%d b%d_src band%d 1k" % (k, k, k)]
    for k in range(9):
        lines += ["vd%d d%d_src 0 0" % (k, k), "rd%d d%d_src d%d 1k" % (k, k, k)]
    lines += [
        "xbias bias_en charge vdd 0 nbias pbias vrefhi vreflo bias",
        "xdac %s vrefhi vreflo vdac vdd 0 dac" % " ".join("d%d" % k for k in range(9)),
        "xldo ldo_en vdac nbias vreg vdd 0 ldo",
        "xring vreg 0 start %s %s ring" % (" ".join("band%d" % k for k in range(5)),
                                           " ".join("ph%d" % k for k in range(PHASES))),
    ]
    for k in range(PHASES):
        lines += ["xbuf%d ph%d clk%d vdd 0 clkbuf" % (k, k, k),
                  "cspine%d clk%d 0 60f    $ clock spine, wire estimate" % (k, k)]
    lines.append(".ic v(vreg)=1.2 %s" % " ".join(
        "v(ph%d)=%.4g" % (k, 0.6 * (1 + math.sin(-2 * math.pi * k / PHASES)))
        for k in range(PHASES)))
    lines += [".option method=trap", ".save v(clk0)", ".control"]
    for index, (band, code) in enumerate(probe):
        for k in range(5):
            lines.append("alter vb%d dc=%.4g" % (k, corner.vdd * ((band >> k) & 1)))
        for k in range(9):
            lines.append("alter vd%d dc=%.4g" % (k, corner.vdd * ((code >> k) & 1)))
        lines += ["tran 20p %.4gn %.4gn" % (STOP_NS, SETTLE_NS),
                  "wrdata %s%d.data v(clk0)" % (waves_prefix, index),
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def calibrate(corner, workdir):
    """Measure the ring through its buffer at the probe points; {(band, code): MHz}."""
    probe = points()
    spice.run(deck(corner, probe), "preset", workdir)
    table = {}
    for index, key in enumerate(probe):
        t, (clk,) = spice.read_wrdata(workdir / ("cal%d.data" % index), 1)
        table[key] = measure.frequency(t, clk, corner.vdd / 2) / 1e6
    return table

# ------------------------------------------------------------------------------
# supply.py    jitter at 800 MHz from a 20 MHz rail tone
# ------------------------------------------------------------------------------

import sys

import numpy as np

from benches import measure, spice, tuning

TARGET = 800.0
TONE = 20e6
TONE_PP = 20e-3
SETTLE = 40e-9
STOP = SETTLE + 3.5 / TONE
STEP = 1 / (200 * TARGET * 1e6)
MID_CODE = 256

# rails that carry the tone in each run: bias, DAC and regulator (vddr),
# buffers (vddb)
CASES = [("jitter_pp_ps", ("vddr", "vddb")),
         ("buffer_rail_pp_ps", ("vddb",)),
         ("regulator_rail_pp_ps", ("vddr",))]


# ---------------------------------------------------------------- operating point

def find_setting(corner):
    """Band and DAC code that put the ring nearest 800 MHz at this corner."""
    low, high = 0, tuning.BANDS - 1
    found = {}
    while high - low > 1:
        band = (low + high) // 2
        f = tuning.sweep(corner, [(band, MID_CODE)], name="search_b%02d" % band)[(band, MID_CODE)]
        found[band] = f
        print("band %d at code %d: %.1f MHz" % (band, MID_CODE, f))
        # frequency falls as the band code rises
        if f > TARGET:
            low = band
        else:
            high = band
    edges = tuning.sweep(corner, [(low, 0), (low, 511)], name="search_ends")
    f_low, f_high = edges[(low, 0)], edges[(low, 511)]
    print("band %d spans %.1f to %.1f MHz" % (low, f_low, f_high))
    if not f_low <= TARGET <= f_high:
        raise measure.MeasureError("band %d does not reach %.0f MHz" % (low, TARGET))
    code = int(round(511 * (TARGET - f_low) / (f_high - f_low)))
    for attempt in range(2):
        f = tuning.sweep(corner, [(low, code)], name="search_c%d" % attempt)[(low, code)]
        print("band %d code %d: %.1f MHz" % (low, code, f))
        slope = (f_high - f_low) / 511
        code = int(np.clip(round(code + (TARGET - f) / slope), 0, 511))
    return low, code


# ---------------------------------------------------------------- deck

def deck(corner, band, code, toned, path):
    vdd = corner.vdd
    lines = [corner.preamble("supply tone at %s, band %d, code %d, tone on %s"
                             % (corner.name, band, code, " ".join(toned))).rstrip(),
             ".option method=trap",
             "",
             "* ---------------------------------------------------------------- supplies"]
    for rail in ("vddr", "vddb"):
        if rail in toned:
            lines.append("v%s %s 0 sin(%g %g %g)" % (rail, rail, vdd, TONE_PP / 2, TONE))
        else:
            lines.append("v%s %s 0 %g" % (rail, rail, vdd))
    lines += ["",
              "* ---------------------------------------------------------------- controls",
              "* logic-level drivers, 1 kohm output resistance",
              "ven   en_s  0 %g" % vdd, "ren   en_s  en 1k",
              "vch   ch_s  0 0", "rch   ch_s  charge 1k",
              "vst   st_s  0 pulse(%g 0 0.2n 80p 80p 1 2)" % vdd, "rst   st_s  start 1k"]
    for k in range(9):
        lines += ["vd%d   d%d_s  0 %g" % (k, k, vdd if (code >> k) & 1 else 0),
                  "rd%d   d%d_s  d%d 1k" % (k, k, k)]
    for k in range(5):
        lines += ["vb%d   b%d_s  0 %g" % (k, k, vdd if (band >> k) & 1 else 0),
                  "rb%d   b%d_s  band%d 1k" % (k, k, k)]
    lines += ["",
              "* ---------------------------------------------------------------- blocks",
              "xbias en charge vddr 0 nbias pbias vrefhi vreflo bias",
              "xdac  d0 d1 d2 d3 d4 d5 d6 d7 d8 vrefhi vreflo vdac vddr 0 dac",
              "xldo  en vdac nbias vreg vddr 0 ldo",
              "xring vreg 0 start band0 band1 band2 band3 band4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring"]
    for k in range(8):
        lines.append("xbuf%d ph%d clk%d vddb 0 clkbuf" % (k, k, k))
    lines += ["",
              "* ---------------------------------------------------------------- clock loads",
              "* spine wire estimate, sampler and counter gates as in the tuning bench"]
    for k in range(8):
        lines += ["cspine%d clk%d 0 60f" % (k, k),
                  "xgn%d 0 clk%d 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6" % (k, k),
                  "xgp%d vddb clk%d vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58" % (k, k)]
    lines += ["", ".control",
              "tran %g %g 0 %g" % (STEP, STOP, STEP),
              "wrdata %s v(clk0)" % path,
              ".endc", ".end", ""]
    return "\n".join(lines)


def edge_jitter(t, clk, level):
    keep = np.asarray(t) >= SETTLE
    edges = measure.crossings(np.asarray(t)[keep], np.asarray(clk)[keep], level, "rise")
    if edges.size < 3 * (TARGET * 1e6 / TONE):
        raise measure.MeasureError("fewer than three tone periods of edges")
    return measure.jitter_pp(edges), edges.size


# ---------------------------------------------------------------- bench

def main():
    corner = spice.Corner()
    print("supply bench at corner %s (transistors, noiseless: deterministic supply-induced jitter)"
          % corner.name)
    band, code = find_setting(corner)
    for name, toned in CASES:
        path = corner.dir / ("%s.dat" % name)
        path.unlink(missing_ok=True)
        spice.run(deck(corner, band, code, toned, path), name, corner.dir, timeout=3600)
        t, (clk,) = spice.read_wrdata(path, 1)
        jitter, count = edge_jitter(t, clk, corner.vdd / 2)
        print("%s: %d edges after %.0f ns" % (name, count, SETTLE * 1e9))
        spice.figure(name, jitter * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, OSError, ValueError) as error:
        print("supply bench failed: %s" % error)
        sys.exit(1)

# ------------------------------------------------------------------------------
# test_dac_model.py    reference curve of the DAC model
# ------------------------------------------------------------------------------

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import fit

MODEL = Path(__file__).resolve().parent.parent / "model" / "dac_model.sv"

BENCH = """
`timescale 1ps/1fs
module curve_tb;
    logic       bias_en = 1'b0;
    logic [8:0] code = 9'd0;
    dac_model u_dac (.bias_en(bias_en), .charge(1'b0), .ldo_en(1'b0), .code(code));
    string path;
    real   now_ns;
    initial begin
        if ($value$plusargs("curve=%%s", path))
            u_dac.load(path);
        code    = 9'd%(code)d;
        bias_en = 1'b1;
        now_ns  = 0.0;
        while (now_ns < 11000.0) begin
            u_dac.advance(1.0);
            now_ns = now_ns + 1.0;
            if (now_ns == 100.0)
                $display("vdac100 %%.7f", u_dac.vdac);
        end
        $display("vdac11 %%.7f", u_dac.vdac);
        $finish;
    end
endmodule
"""

CURVE = {"curve_ns": np.array([0.0, 100.0, 200.0]),
         "curve_high": np.array([-5.0, -0.02, -0.004]),
         "curve_low": np.array([-6.0, -0.01, -0.002]),
         "tau_high_ns": 16000.0, "tau_low_ns": 8000.0}


def run_bench(tmp_path, code, curve=CURVE):
    path = tmp_path / "curve.txt"
    if curve is not None:
        fit.write_curve(path, curve)
    bench = tmp_path / ("curve_tb_%d.sv" % code)
    bench.write_text(BENCH % {"code": code})
    image = tmp_path / ("curve_%d.vvp" % code)
    subprocess.run(["iverilog", "-g2012", "-s", "curve_tb", "-o", str(image), str(bench),
                    str(MODEL)], check=True)
    proc = subprocess.run(["vvp", "-n", str(image), "+curve=%s" % path],
                          capture_output=True, text=True)
    values = {}
    for line in proc.stdout.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].startswith("vdac"):
            values[words[0]] = float(words[1])
    return proc, values


@pytest.mark.parametrize("code", [0, 511])
def test_curve_moves_the_code_by_each_reference(tmp_path, code):
    proc, values = run_bench(tmp_path, code)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    window = fit.VREFHI - fit.VREFLO
    share = code / 512
    settled = fit.VREFLO + share * window

    def expect(high, low):
        return settled + window * (low + share * (high - low))

    assert values["vdac100"] == pytest.approx(expect(-0.02, -0.01), abs=1e-6)
    high = -0.004 * math.exp(-(11000 - 200) / 16000)
    low = -0.002 * math.exp(-(11000 - 200) / 8000)
    assert values["vdac11"] == pytest.approx(expect(high, low), abs=1e-6)


def test_swapped_references_swap_the_ends(tmp_path):
    swapped = dict(CURVE, curve_high=CURVE["curve_low"], curve_low=CURVE["curve_high"])
    _, top = run_bench(tmp_path, 511)
    _, top_swapped = run_bench(tmp_path, 511, swapped)
    assert top["vdac100"] < top_swapped["vdac100"]


def test_missing_or_short_curve_stops_the_model(tmp_path):
    (tmp_path / "curve.txt").unlink(missing_ok=True)
    proc, values = run_bench(tmp_path, 0, curve=None)
    assert "cannot open curve" in proc.stdout and "vdac11" not in values
    (tmp_path / "curve.txt").write_text("3 16000 8000\n0 -5 -6\n100 -0.02\n")
    proc, values = run_bench(tmp_path, 0, curve=None)
    assert "short curve" in proc.stdout and "vdac11" not in values
    (tmp_path / "curve.txt").write_text("3 16000\n0 -5 -6\n100 -0.02 -0.01\n200 0 0\n")
    proc, values = run_bench(tmp_path, 0, curve=None)
    assert "bad curve header" in proc.stdout and "vdac11" not in values

# ------------------------------------------------------------------------------
# test_model_run.py    judgements of the model bench and a model smoke run
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import fit, run

RESULT = "result %d 10 279 122 -1 1 0 1 10 252 1 %.6f 3.5 200 600 0"


def result(index, cycles=8.0):
    results, _, _ = run.parse_output(RESULT % (index, cycles) + "\ndone\n")
    return results[index]


def provisional():
    codes, table = fit.provisional_table()
    return {"codes": codes, "table": table, "reg_bw_mhz": 40.0, "reg_zeta": 0.6,
            "ring_jitter_ps": 0.07}


def test_parse_output_known():
    text = "gains 320 328 24 48\n" + RESULT % (3, 8.0012) + "\ntrace 3 5 279 10 1 0.25\ndone\n"
    results, traces, gains = run.parse_output(text)
    assert gains == (320, 328, 24, 48)
    assert results[3]["band"] == 10 and results[3]["code"] == 279
    assert results[3]["lock_at"] == 122 and results[3]["error_at"] == -1
    assert results[3]["cycles_mean"] == pytest.approx(8.0012)
    assert traces[3] == [(5, 279, 10, 1, 0.25)]


def test_parse_output_fails_on_garbled_or_unfinished():
    with pytest.raises(run.ModelError):
        run.parse_output("result 1 2 3\ndone\n")
    with pytest.raises(run.ModelError):
        run.parse_output(RESULT % (1, 8.0))
    with pytest.raises(ValueError):
        run.parse_output(RESULT.replace("%.6f", "x%.6f") % (1, 8.0) + "\ndone\n")


def test_case_line_has_the_bench_fields():
    words = run.Case(7, 8, 1, 0.5, shift_mhz=-1.25, sync=1, capture=25).line().split()
    assert len(words) == 23
    assert words[:5] == ["7", "8", "1", "0.500000", "-1.250000"]
    assert words[-3:] == ["1", "0", "25"]


def test_power_up_cases_pair_the_modes_in_each_state():
    cases = run.power_up_cases(100)
    assert [c.index for c in cases] == list(range(100, 100 + len(cases)))
    assert len(cases) == len(run.POWER_UP_STATES) * len(run.WORDS) * 2
    captures = sorted({c.capture for c in cases})
    assert max(captures) - min(captures) >= 16
    assert all(c.sync == 1 for c in cases)
    pairs = {}
    for case in cases:
        pairs.setdefault((case.word, case.capture), []).append(case)
    assert all(sorted(c.fixed for c in pair) == [0, 1] and pair[0].start_phase == pair[1].start_phase
               for pair in pairs.values())


def test_lock_time_needs_the_right_multiple():
    case = run.Case(3, 8, 0, 0.0)
    assert run.lock_time_us(result(3, 8.001), case) == pytest.approx(1.22)
    assert run.lock_time_us(result(3, 9.0), case) is None
    assert run.lock_time_us(result(3, 7.0), case) is None
    assert run.lock_time_us(result(3, 8.08), case) is None
    assert run.lock_time_us(dict(result(3, 8.0), losses=1), case) is None


def test_handover_error_sign():
    params = provisional()
    band, freqs = run.nearest_band(params, 800.0)
    case = run.Case(0, 8, 0, 0.0, shift_mhz=5.0)
    entry = result(0)
    entry["handover_band"], entry["handover_code"] = band, fit.SEARCH_CODE
    error = run.handover_error(params, case, entry)
    assert error == pytest.approx(freqs[band] + 5.0 - 800.0)
    slower = dict(entry, handover_band=band + 1)
    assert run.handover_error(params, case, slower) < error


def test_disagreements_both_orders():
    params = provisional()
    band, _ = run.nearest_band(params, 800.0)
    for first, second in ((band, band + 3), (band + 3, band)):
        cases = [run.Case(0, 8, 0, 0.0), run.Case(1, 8, 1, 0.0)]
        results = {0: dict(result(0), band=first), 1: dict(result(1), band=second)}
        count, _ = run.disagreements(params, cases, results)
        assert count == 1
    # adjacent bands that both span the target agree
    cases = [run.Case(0, 8, 0, 0.0), run.Case(1, 8, 1, 0.0)]
    results = {0: dict(result(0), band=band), 1: dict(result(1), band=band + 1)}
    assert run.disagreements(params, cases, results)[0] == 0
    # adjacent bands where one cannot reach the target do not
    far = run.Case(0, 8, 0, 0.0, shift_mhz=400.0), run.Case(1, 8, 1, 0.0, shift_mhz=400.0)
    results = {0: dict(result(0), band=0), 1: dict(result(1), band=1)}
    assert run.disagreements(params, list(far), results)[0] == 1


def test_model_locks_at_the_word(tmp_path):
    params = provisional()
    image = run.build(tmp_path)
    cases = [run.Case(0, 8, 0, 0.3, run_cycles=400, hold_cycles=32),
             run.Case(1, 6, 0, 0.7, run_cycles=400, hold_cycles=32)]
    results, _, gains = run.run_cases(image, cases, params, tmp_path, "smoke", jobs=1)
    assert gains is not None
    for case in cases:
        assert run.lock_time_us(results[case.index], case) is not None
        assert results[case.index]["cycles_mean"] == pytest.approx(case.word, abs=0.01)



def test_verilator_matches_icarus_case_by_case(tmp_path):
    params = provisional()
    noise = np.random.default_rng(3).normal(0.0, 2e-4, 4096)
    params["noise_path"] = tmp_path / "noise.txt"
    params["noise_path"].write_text("%d 5.0\n" % noise.size
                                    + "".join("%.9g\n" % v for v in noise))
    cases = [run.Case(0, 8, 0, 0.3, run_cycles=300, hold_cycles=32),
             run.Case(1, 6, 1, 0.7, shift_mhz=12.5, run_cycles=300, hold_cycles=32),
             run.Case(2, 8, 0, 0.1, override=1, band=9, code=260, run_cycles=120,
                      hold_cycles=0, step_cycle=60, step_ps=40.0, trace=1),
             run.Case(3, 9, 1, 0.5, shift_mhz=-600.0, run_cycles=200, hold_cycles=0)]
    logs = {}
    for simulator in ("icarus", "verilator"):
        folder = tmp_path / simulator
        image = run.build(folder, simulator=simulator)
        results, traces, _ = run.run_cases(image, cases, params, folder, "same", jobs=1)
        assert len(results) == len(cases) and traces[2]
        # the simulators' own closing messages differ and are left out
        logs[simulator] = [line for path in sorted(folder.glob("same_*.log"))
                           for line in path.read_text().splitlines()
                           if line.split(" ", 1)[0] in ("gains", "result", "trace", "done")]
    assert len(logs["icarus"]) > len(cases) + 60
    assert logs["icarus"] == logs["verilator"]


def test_build_refuses_an_unknown_simulator(tmp_path):
    with pytest.raises(run.ModelError):
        run.build(tmp_path, simulator="none")


BLOCKS_TB = """
`timescale 1ps/1fs
module blocks_tb;
    logic [7:0] q;
    logic [4:0] cnt;
    logic       en = 1'b1;
    tdc_model u_tdc (.q(q));
    counter_model u_counter (.en(en), .cnt(cnt));
    ring_model u_ring (.run(1'b1), .band(5'd3));
    initial begin
        u_tdc.sample(7.1, 800.0);
        u_tdc.present();
        $display("tdc %b", q);
        u_counter.advance(0.9, 3.2);
        u_counter.advance(3.2, 33.4);
        u_counter.reference(1'b1);
        u_counter.present();
        $display("count %0d", cnt);
        u_ring.fill_formula(1000.0, 0.0, 0.0, 1.0);
        $display("freq %0.3f %0.3f", u_ring.frequency(1.4), u_ring.frequency(1.0));
        $finish;
    end
endmodule
"""


def run_models(tmp_path, top, text, models):
    root = Path(__file__).resolve().parent.parent / "model"
    bench = tmp_path / ("%s.sv" % top)
    bench.write_text(text)
    image = tmp_path / ("%s.vvp" % top)
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), str(bench)]
                   + [str(root / n) for n in models], check=True)
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                          check=True).stdout


def test_block_models_known(tmp_path):
    out = run_models(tmp_path, "blocks_tb", BLOCKS_TB,
                     ("tdc_model.sv", "counter_model.sv", "ring_model.sv"))
    # phase 0.1 of a cycle: ph0 high, ph1 not yet risen, ph5 to ph7 still high
    assert "tdc 11100001" in out
    # 3 edges, then 30 more, modulo 32
    assert "count 1" in out
    # f = 1000 * (v / 1.4): 1000 MHz at 1.4 V and 714.286 MHz at 1.0 V
    assert "freq 1000.000 714.286" in out


EDGES_TB = """
`timescale 1ps/1fs
module edges_tb;
    logic [7:0] q;
    logic [4:0] cnt;
    logic       en = 1'b1;
    tdc_model u_tdc (.q(q));
    counter_model u_counter (.en(en), .cnt(cnt));
    dac_model u_dac (.bias_en(1'b1), .charge(1'b0), .ldo_en(1'b0), .code(9'd0));
    initial begin
        u_tdc.sample(-0.9, 800.0);
        u_tdc.present();
        $display("tdc %b", q);
        u_counter.advance(-1.3, 0.4);
        u_counter.advance(0.4, 2.2);
        u_counter.reference(1'b1);
        u_counter.present();
        $display("count %0d", cnt);
        u_dac.curve_points   = 3;
        u_dac.curve_ns[0] = 0.0;  u_dac.curve_high[0] = 0.0; u_dac.curve_low[0] = 0.0;
        u_dac.curve_ns[1] = 10.0; u_dac.curve_high[1] = 0.5; u_dac.curve_low[1] = 0.1;
        u_dac.curve_ns[2] = 20.0; u_dac.curve_high[2] = 0.9; u_dac.curve_low[2] = 0.3;
        $display("curve %0.4f %0.4f %0.4f %0.4f %0.4f", u_dac.code_error(5.0, 1.0),
                 u_dac.code_error(15.0, 1.0), u_dac.code_error(10.0, 1.0),
                 u_dac.code_error(2.0, 1.0), u_dac.code_error(15.0, 0.0));
        $finish;
    end
endmodule
"""


def test_block_models_below_zero_and_out_of_order(tmp_path):
    out = run_models(tmp_path, "edges_tb", EDGES_TB,
                     ("tdc_model.sv", "counter_model.sv", "dac_model.sv"))
    # phase -0.9 is 0.1 of a cycle, as at 7.1
    assert "tdc 11100001" in out
    # edges at -1 and 0, then at 1 and 2
    assert "count 4" in out
    # the curve's segments found again after an earlier time
    assert "curve 0.2500 0.7000 0.5000 0.1000 0.2000" in out


HELD_TB = """
`timescale 1ps/1fs
module held_tb;
    logic [4:0] cnt;
    logic       en = 1'b0;
    counter_model u_counter (.en(en), .cnt(cnt));
    initial begin
        // power-up state: synchroniser high, count 0, capture 16
        u_counter.sync = 1'b1; u_counter.count = 5'd0; u_counter.capture = 5'd16;
        u_counter.advance(0.0, 5.5);
        u_counter.reference(1'b1);
        u_counter.present();
        $display("disabled %0d %0d", cnt, u_counter.count);
        // enabled with the reference high: no capture until it has been low
        en = 1'b1;
        u_counter.advance(5.5, 6.5);
        u_counter.reference(1'b1);
        u_counter.present();
        $display("high %0d", cnt);
        u_counter.advance(6.5, 9.2);
        u_counter.reference(1'b0);
        u_counter.advance(9.2, 13.7);
        u_counter.reference(1'b1);
        u_counter.present();
        $display("next %0d", cnt);
        // disabled after a rising edge, held through it, and enabled again
        en = 1'b0;
        u_counter.advance(13.7, 40.0);
        u_counter.reference(1'b0);
        en = 1'b1;
        u_counter.advance(40.0, 42.0);
        u_counter.reference(1'b1);
        u_counter.present();
        $display("again %0d %0d", cnt, u_counter.count);
        // a low synchroniser captures at once on enable
        en = 1'b0;
        u_counter.sync = 1'b0;
        en = 1'b1;
        u_counter.advance(42.0, 45.0);
        u_counter.reference(1'b1);
        u_counter.present();
        $display("low %0d", cnt);
        $finish;
    end
endmodule
"""


def test_counter_model_holds_its_registers_and_synchroniser(tmp_path):
    out = run_models(tmp_path, "held_tb", HELD_TB, ("counter_model.sv",))
    # nothing counts or captures while disabled
    assert "disabled 16 0" in out
    # the high synchroniser misses the first rising reference
    assert "high 16" in out
    # 1 + 3 + 4 edges since the enable, captured at the next rising edge
    assert "next 8" in out
    # both registers held through the disable, and no capture on re-enable
    assert "again 8 10" in out
    # a low synchroniser captures the running count as soon as it is enabled
    assert "low 13" in out


def test_settings_scale_with_the_dac_gain():
    slow = run.settings(0.325)
    fast = run.settings(1.3)
    assert fast == {"kp_acquire": 177, "ki_acquire": 88, "kp_track": run.KP_TRACK_FLOOR,
                    "ki_track": 12, "travel": 22, "preset_gain": 10}
    assert slow["kp_acquire"] == 708 and slow["travel"] == 89 and slow["preset_gain"] == 38
    with pytest.raises(run.ModelError):
        run.settings(0.0)


def test_kp_track_holds_its_floor_except_at_a_slow_corner():
    assert run.settings(0.712)["kp_track"] == 63
    assert run.settings(0.546)["kp_track"] == 63
    assert run.settings(0.429)["kp_track"] == 80
    assert run.settings(0.712)["ki_track"] == 22


def test_settings_at_the_plan_gain_are_the_reset_values():
    text = (Path(__file__).resolve().parent.parent / "rtl" / "regs.sv").read_text()
    reset = {}
    for name in ("kp_acquire", "ki_acquire", "kp_track", "ki_track", "travel", "preset_gain"):
        match = re.search(r"\b%s\s*<=\s*\d+'d(\d+);" % name, text)
        assert match, name
        reset[name] = int(match.group(1))
    assert run.settings(run.GAIN_MHZ) == reset


def test_jobs_from_the_environment():
    assert run.jobs_from({}) == run.DEFAULT_JOBS
    assert run.jobs_from({"MODEL_JOBS": "8"}) == 8
    for bad in ("0", "-2", "two", "1.5"):
        with pytest.raises(run.ModelError):
            run.jobs_from({"MODEL_JOBS": bad})


def test_noise_scale_from_the_environment():
    assert run.noise_scale_from({}) == 1.0
    assert run.noise_scale_from({"MODEL_NOISE_SCALE": "0.25"}) == 0.25
    for bad in ("x", "-1", "nan"):
        with pytest.raises(run.ModelError):
            run.noise_scale_from({"MODEL_NOISE_SCALE": bad})


def test_chunks_keep_every_case_once():
    cases = [run.Case(k, 8, 0, 0.0) for k in range(50)]
    for jobs in (1, 3, 8):
        chunks = run.chunked(cases, jobs)
        assert [c.index for chunk in chunks for c in chunk] == list(range(50))
        assert len(chunks) >= jobs
        assert max(len(chunk) for chunk in chunks) <= run.CHUNK_CASES
    assert run.chunked([], 4) == []


def test_noise_is_carried_to_the_model_window(tmp_path):
    freq = np.logspace(5, 9, 81)
    params = {"noise_freq": freq, "noise_density": np.full(freq.size, 20e-9), "window_v": 0.4}
    wide = np.loadtxt(run.write_noise(params, tmp_path / "wide.txt"), skiprows=1)
    narrow = np.loadtxt(run.write_noise(dict(params, window_v=0.2), tmp_path / "narrow.txt"),
                        skiprows=1)
    assert np.std(narrow) == pytest.approx(2 * np.std(wide), rel=1e-6)
    assert run.write_noise({"window_v": 0.4}, tmp_path / "none.txt") is None
    with pytest.raises(run.ModelError):
        run.write_noise(dict(params, window_v=None), tmp_path / "bad.txt")


def test_window_follows_the_regulator_gain():
    assert run.vreg_window({"window_v": 0.2}) == 0.2
    assert run.vreg_window({"window_v": 0.2, "vreg_v": 1.4, "settled_v": 0.98}) == \
        pytest.approx(0.2 / 0.7)
    with pytest.raises(run.ModelError):
        run.vreg_window({"window_v": 0.2, "vreg_v": 1.4, "settled_v": 0.0})


class Asked(Exception):
    pass


def test_each_bench_fits_for_itself(monkeypatch):
    asked = []

    def prepare(corner, **arguments):
        arguments.pop("log")
        asked.append(arguments)
        raise Asked()

    monkeypatch.setattr(run.spice, "Corner", lambda: object())
    monkeypatch.setattr(run, "prepare", prepare)
    monkeypatch.setenv("MODEL_JOBS", "3")
    for argv in ([], ["--loop"]):
        with pytest.raises(Asked):
            run.main(argv)
    # the loop bench narrows its own fit to the word's bands, with no .noise
    # and no reference tail
    assert asked == [{"jobs": 3},
                     {"jobs": 3, "near_mhz": 800.0, "noise": False, "tail": False}]


def test_noise_budget_returns_its_lines_from_its_own_process(monkeypatch, tmp_path):
    def estimate(corner, params, folder, jobs, log):
        log("noise: %d jobs" % jobs)
        return {"jitter_ps": 2.0 * params["scale"]}

    monkeypatch.setattr(run.noise, "estimate", estimate)
    import concurrent.futures
    import multiprocessing
    with concurrent.futures.ProcessPoolExecutor(
            max_workers=1, mp_context=multiprocessing.get_context("fork")) as pool:
        found, lines = pool.submit(run.noise_budget, None, {"scale": 3.0}, tmp_path, 2).result()
    assert found == {"jitter_ps": 6.0} and lines == ["noise: 2 jobs"]

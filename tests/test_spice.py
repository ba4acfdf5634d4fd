# ------------------------------------------------------------------------------
# test_spice.py    reading values that ngspice prints
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
import time

import pytest

from benches import spice


def test_printed_reads_value_and_fails_when_absent():
    log = ("Circuit: x\nv(vdac) = 1.234500e+00\nv(vrefhi) = 1.4\n"
           "snap3               =  7.500e-01 at=  8.000e-09\n")
    assert spice.printed(log, "v(vdac)") == pytest.approx(1.2345)
    assert spice.printed(log, "v(vrefhi)") == pytest.approx(1.4)
    assert spice.printed(log, "SNAP3") == pytest.approx(0.75)
    with pytest.raises(spice.SimError):
        spice.printed(log, "v(vreflo)")
    with pytest.raises(spice.SimError):
        spice.printed("v(vreg) = nan-ish\n", "v(vreg)")


def fake_ngspice(tmp_path, monkeypatch, script):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", "%s:%s" % (tool.parent, os.environ["PATH"]))


def test_run_keeps_solver_notes_out_of_printed_values(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch,
                 "printf 'v(vdac) = ' ; echo 'Note: trying gmin' >&2 ; echo '1.25'\n")
    log = spice.run("* deck\n.end\n", "dac", tmp_path / "run")
    assert spice.printed(log, "v(vdac)") == pytest.approx(1.25)
    assert "gmin" in (tmp_path / "run" / "dac.err").read_text()


def test_run_fails_on_error_in_either_stream(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'v(vdac) = 1.25'; echo 'Error: no node' >&2\n")
    with pytest.raises(spice.SimError, match="no node"):
        spice.run("* deck\n.end\n", "dac", tmp_path / "run")
    fake_ngspice_exit = "echo 'v(vdac) = 1.25'; exit 3\n"
    (tmp_path / "bin" / "ngspice").write_text("#!/bin/sh\n" + fake_ngspice_exit)
    with pytest.raises(spice.SimError, match="exit 3"):
        spice.run("* deck\n.end\n", "dac", tmp_path / "run")


# ---------------------------------------------------------------- cpu

def test_cpu_counts_a_finished_child():
    before = spice.cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=True)
    spent = spice.cpu_seconds() - before
    assert 0.05 < spent < 30


def test_cpu_line_names_the_bench(capsys):
    spice.print_cpu("tuning")
    line = capsys.readouterr().out.strip()
    assert line.startswith("tuning bench cpu: ") and line.endswith(" min")
    assert float(line.split()[3]) >= 0


def test_workers_from_model_jobs():
    assert spice.workers(2, {}) == 2
    assert spice.workers(2, {"MODEL_JOBS": " 1 "}) == 1
    assert spice.workers(1, {"MODEL_JOBS": "8"}) == 8
    for bad in ("0", "-2", "two", "1.5"):
        with pytest.raises(spice.SimError):
            spice.workers(2, {"MODEL_JOBS": bad})


def test_wall_time_follows_the_clock(capsys):
    before = spice.wall_seconds()
    time.sleep(0.3)
    assert 0.28 < spice.wall_seconds() - before < 0.6
    spice.print_cpu("power")
    words = capsys.readouterr().out.split()
    assert words[4:6] == ["min,", "wall"] and float(words[6]) >= 0


def test_gmin_steps_are_read_from_the_solver_notes(tmp_path):
    notes = tmp_path / "sweep0.err"
    notes.write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" * 3)
    assert spice.gmin_steps("v(vdac) = 0.9\n", notes) == 3
    notes.write_text("")
    assert spice.gmin_steps("Note: Starting dynamic gmin stepping\n", notes) == 1
    with pytest.raises(spice.SimError):
        spice.gmin_steps("", tmp_path / "absent.err")

# ------------------------------------------------------------------------------
# test_fit_store.py    stored fits and their keys
# ------------------------------------------------------------------------------

from types import SimpleNamespace

import numpy as np
import pytest

from model import fit

CELLS = """* The cells of bench model
* ring
.subckt ring a b vdd vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""
HEADER = "* tt\n.temp 27\n.param vdd=1.8\n"


def corner_in(folder, cells=CELLS, header=HEADER, name="tt"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    (folder / "header.spice").write_text(header)
    return SimpleNamespace(name=name, process="tt", vdd=1.8, temp=27.0, dir=folder / "run",
                           header=folder / "header.spice", netlist=folder / "cells.spice")


class Counting:
    def __init__(self):
        self.calls = []

    def __call__(self, corner, log=None, **arguments):
        self.calls.append(arguments)
        params = {"table": np.arange(6.0) + len(self.calls), "curve_ns": np.array([0.0, 2.0]),
                  "curve_high": np.array([-0.5, -0.01]), "curve_low": np.array([-0.5, -0.02]),
                  "tau_high_ns": 40.0, "tau_low_ns": 50.0}
        fit.place_curve(params, corner.dir / "model_step")
        return params


def test_key_ignores_comments_only(tmp_path):
    base = fit.fit_key(corner_in(tmp_path / "a"), {"jobs": 3})
    other_bench = CELLS.replace("bench model", "bench loop")
    assert fit.fit_key(corner_in(tmp_path / "b", cells=other_bench), {"jobs": 3}) == base
    patched = CELLS.replace("w=1 l=0.15", "w=2 l=0.15")
    assert fit.fit_key(corner_in(tmp_path / "c", cells=patched), {"jobs": 3}) != base
    hot = HEADER.replace(".temp 27", ".temp 125")
    assert fit.fit_key(corner_in(tmp_path / "d", header=hot), {"jobs": 3}) != base
    assert fit.fit_key(corner_in(tmp_path / "e"), {"jobs": 2}) != base
    assert fit.fit_key(corner_in(tmp_path / "f", name="ss"), {"jobs": 3}) != base


def test_key_follows_the_sources(tmp_path):
    corner = corner_in(tmp_path / "corner")
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    (root / "benches" / "tuning.py").write_text("STRETCH = 4\n")
    key = fit.fit_key(corner, {}, root=root, patterns=("benches/*.py",))
    (root / "benches" / "tuning.py").write_text("STRETCH = 2\n")
    assert fit.fit_key(corner, {}, root=root, patterns=("benches/*.py",)) != key
    with pytest.raises(fit.FitError):
        fit.fit_key(corner, {}, root=root, patterns=("model/*.py",))


def test_key_needs_the_netlist(tmp_path):
    corner = corner_in(tmp_path)
    corner.netlist.unlink()
    with pytest.raises(fit.FitError):
        fit.fit_key(corner, {})


def test_stored_fit_is_taken_only_with_the_same_key(tmp_path):
    store = tmp_path / "fits"
    run = Counting()
    first = fit.stored_fit(corner_in(tmp_path / "model"), store, run=run, jobs=3)
    assert len(run.calls) == 1
    assert first["curve_path"].is_file()

    # the other bench at the same corner takes the stored fit, curve included
    again = fit.stored_fit(corner_in(tmp_path / "loop", cells=CELLS.replace("model", "loop")),
                           store, run=run, jobs=3)
    assert len(run.calls) == 1
    assert np.array_equal(again["table"], first["table"])
    assert again["curve_path"] == tmp_path / "loop" / "run" / "model_step" / "ref_curve.txt"
    assert again["curve_path"].read_text() == first["curve_path"].read_text()

    # a fault patch, another corner or other arguments fit again
    patched = CELLS.replace("w=1 l=0.15", "w=1 l=0.3")
    fit.stored_fit(corner_in(tmp_path / "fault", cells=patched), store, run=run, jobs=3)
    fit.stored_fit(corner_in(tmp_path / "ss", name="ss"), store, run=run, jobs=3)
    fit.stored_fit(corner_in(tmp_path / "jobs"), store, run=run, jobs=2)
    assert len(run.calls) == 4
    assert run.calls[-1] == {"jobs": 2}


def test_stored_fit_under_another_key_is_not_used(tmp_path):
    store = tmp_path / "fits"
    corner = corner_in(tmp_path / "corner")
    key = fit.fit_key(corner, {"jobs": 3})
    path = store / ("%s.pickle" % key)
    store.mkdir()
    fit.save_fit(path, "0" * 64, {"table": np.zeros(6)})
    assert fit.load_fit(path, key) is None
    run = Counting()
    params = fit.stored_fit(corner, store, run=run, jobs=3)
    assert len(run.calls) == 1 and params["table"][0] == 1.0
    assert fit.load_fit(path, key)["table"][0] == 1.0

    # a cut file is no fit
    path.write_bytes(path.read_bytes()[:20])
    assert fit.load_fit(path, key) is None


def test_a_second_bench_waits_for_the_fit_in_progress(tmp_path):
    import fcntl
    import threading
    import time

    store = tmp_path / "fits"
    store.mkdir()
    corner = corner_in(tmp_path / "loop")
    key = fit.fit_key(corner, {"jobs": 3})
    lines, found = [], []
    run = Counting()
    with open(store / ("%s.lock" % key), "w") as held:
        fcntl.flock(held, fcntl.LOCK_EX)
        waiter = threading.Thread(target=lambda: found.append(
            fit.stored_fit(corner, store, log=lines.append, run=run, jobs=3)))
        waiter.start()
        for _ in range(200):
            if lines:
                break
            time.sleep(0.01)
        assert lines and "waiting" in lines[0] and not found

        # the other bench stores its fit and lets go
        other = Counting()(corner)
        fit.save_fit(store / ("%s.pickle" % key), key, other)
    waiter.join(10)
    assert not run.calls
    assert np.array_equal(found[0]["table"], other["table"])

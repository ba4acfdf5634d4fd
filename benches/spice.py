# ------------------------------------------------------------------------------
# spice.py    corner environment and ngspice runner for the benches
# ------------------------------------------------------------------------------

import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
STARTED = time.monotonic()


class SimError(RuntimeError):
    pass


class Corner:
    """The corner that signoff hands to a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                               "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environ.get(k)]
        if missing:
            raise SimError("not run by signoff: %s unset" % ", ".join(missing))
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.dir = Path(environ["SIGNOFF_DIR"])
        self.name = environ["SIGNOFF_CORNER"]
        self.process = environ.get("SIGNOFF_PROCESS", "tt")
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        seed = environ.get("SIGNOFF_SEED", "")
        self.seed = int(seed) if seed.strip() else None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimError("missing %s" % path)

    def preamble(self, title):
        # title line, models and cells of the corner, one thread
        return "\n".join([
            "* %s" % title,
            ".include %s" % self.header,
            ".include %s" % self.netlist,
            ".option num_threads=1",
            "",
        ])


def run(deck, name, workdir, timeout=1800):
    """Write deck as NAME.sp in workdir, run ngspice in batch, return its output.

    Any error line, a failed measure or a non-zero exit raises SimError."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / ("%s.sp" % name)
    path.write_text(deck)
    log = workdir / ("%s.log" % name)
    notes = workdir / ("%s.err" % name)

    # Solver notes go to stderr unbuffered and can land inside a value printed
    # on stdout, so the two streams are kept in files of their own.
    with open(log, "w") as out, open(notes, "w") as err:
        proc = subprocess.run(["ngspice", "-b", path.name], cwd=workdir,
                              stdout=out, stderr=err, timeout=timeout)
    text = log.read_text(errors="replace")
    bad = [line for line in (text + "\n" + notes.read_text(errors="replace")).splitlines()
           if line.lower().startswith(("error", "fatal"))
           or "simulation(s) aborted" in line
           or "failed" in line.lower() and ".meas" in line.lower()
           or "timestep too small" in line.lower()]
    if proc.returncode != 0 or bad:
        raise SimError("%s: ngspice exit %d: %s" % (path, proc.returncode,
                                                    "; ".join(bad[:5])))
    return text


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors sharing one time axis.

    Returns (t, [v1, v2, ...])."""
    path = Path(path)
    if not path.is_file():
        raise SimError("missing wrdata file %s" % path)
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise SimError("%s: expected %d columns, found %d" % (path, 2 * columns,
                                                              data.shape[1]))
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def printed(log, name):
    """Value of `name = number` that ngspice printed in log; raises when absent."""
    for line in log.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0].lower() == name.lower() and words[1] == "=":
            try:
                return float(words[2])
            except ValueError:
                break
    raise SimError("ngspice printed no value of %s" % name)


def gmin_steps(log, notes):
    """Operating points that fell back to gmin stepping, from the log and
    the solver's notes, which ngspice writes to stderr."""
    notes = Path(notes)
    if not notes.is_file():
        raise SimError("missing solver notes %s" % notes)
    return (log + notes.read_text(errors="replace")).count("Starting dynamic gmin stepping")


def figure(name, value, fmt="%.6g"):
    """Print one figure in the form that signoff reads."""
    if value is None or not np.isfinite(value):
        raise SimError("figure %s has no finite value" % name)
    print(("%s = " + fmt) % (name, value))
    sys.stdout.flush()


def cpu_seconds():
    """CPU time of this process and every child it has waited for, s."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def wall_seconds():
    """Wall time since this process started, s."""
    return time.monotonic() - STARTED


def print_cpu(bench):
    """Last line of a bench: its CPU, ngspice and every other child included,
    and its wall time."""
    print("%s bench cpu: %.1f min, wall %.1f min" % (bench, cpu_seconds() / 60.0,
                                                    wall_seconds() / 60.0))
    sys.stdout.flush()


def workers(default, environ=None):
    """Parallel simulations of a bench: MODEL_JOBS when set, else default."""
    environ = os.environ if environ is None else environ
    text = environ.get("MODEL_JOBS", "").strip()
    if not text:
        return default
    if not text.isdigit() or int(text) < 1:
        raise SimError("MODEL_JOBS must be a whole number above zero, not %r" % text)
    return int(text)

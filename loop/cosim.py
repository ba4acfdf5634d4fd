# ------------------------------------------------------------------------------
# cosim.py    Verilator build of the co-simulated logic
# ------------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

from benches.spice import SimError

ROOT = Path(__file__).resolve().parent.parent
TOP = "laneclock_cosim"
MAX_WRITES = 16


def pack_writes(writes):
    """The (addr, data) bus writes as one integer, the first write lowest."""
    if not 0 < len(writes) <= MAX_WRITES:
        raise SimError("boot needs 1 to %d writes, not %d" % (MAX_WRITES, len(writes)))
    value = 0
    for index, (addr, data) in enumerate(writes):
        if not (0 <= addr < 16 and 0 <= data < 65536):
            raise SimError("bus write (%r, %r) out of range" % (addr, data))
        value |= ((addr << 16) | data) << (20 * index)
    return value


def boot_package(writes, status, preset, step_writes=None):
    """SystemVerilog package of the boot: the (addr, data) bus writes of a
    lock run and of a step run (the lock run's by default), the (addr,
    mask, value) status read that marks the fine loop, and the preset
    output pattern as an integer in the bit order of loop/deck.py."""
    step_writes = writes if step_writes is None else step_writes
    if [addr for addr, _ in step_writes] != [addr for addr, _ in writes]:
        raise SimError("the step run's boot must write the lock run's registers")
    value, step_value = pack_writes(writes), pack_writes(step_writes)
    addr, mask, match = status
    if not (0 <= addr < 16 and 0 <= mask < 65536 and match & ~mask == 0):
        raise SimError("status read (%r, %r, %r) out of range" % status)
    if not 0 <= preset < (1 << 21):
        raise SimError("preset pattern %r out of range" % preset)
    return "\n".join([
        "`timescale 1ns/1ps",
        "package loop_boot_pkg;",
        "    localparam int           WRITES       = %d;" % len(writes),
        "    localparam logic [319:0] BOOT         = 320'h%x;" % value,
        "    localparam logic [319:0] BOOT_STEP    = 320'h%x;" % step_value,
        "    localparam logic [3:0]   STATUS_ADDR  = 4'h%x;" % addr,
        "    localparam logic [15:0]  STATUS_MASK  = 16'h%x;" % mask,
        "    localparam logic [15:0]  STATUS_VALUE = 16'h%x;" % match,
        "    localparam logic [20:0]  PRESET       = 21'h%x;" % preset,
        "endpackage",
        "",
    ])


def sources():
    files = [ROOT / "loop" / "cosim.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    if len(files) < 2:
        raise SimError("no RTL in %s" % (ROOT / "rtl"))
    return files


def build(workdir, writes, status, preset, step_writes=None, files=None):
    """Build the d_cosim library from source in workdir; return its path."""
    workdir = Path(workdir)
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    package = workdir / "loop_boot_pkg.sv"
    package.write_text(boot_package(writes, status, preset, step_writes))
    files = sources() if files is None else [Path(f) for f in files]
    args = ["ngspice", "vlnggen", "--", "--top-module", TOP, "-Wno-fatal"]
    args += [str(f.resolve()) for f in [package] + files]
    log = workdir / "vlnggen.log"
    with open(log, "w") as out:
        proc = subprocess.run(args, cwd=workdir, stdout=out, stderr=subprocess.STDOUT,
                              timeout=900)

    # vlnggen names the library after the first .v source, and with only .sv
    # sources it writes a bare ".so"
    built = workdir / ".so"
    library = workdir / (TOP + ".so")
    if proc.returncode != 0 or not built.is_file():
        tail = log.read_text(errors="replace").splitlines()[-8:]
        raise SimError("vlnggen failed (exit %d): %s" % (proc.returncode, " | ".join(tail)))
    built.rename(library)
    return library

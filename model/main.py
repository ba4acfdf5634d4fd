# ------------------------------------------------------------------------------
# main.py    model bench at one corner, with progress and summary
# ------------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/laneclock.toml"
FIGURES = ("lock_adaptive_us", "lock_fixed_us", "band_disagreements", "range_misses",
           "window_ratio", "bandwidth_mhz")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class MainError(RuntimeError):
    pass


def figures_in(text):
    """Figures printed by the model bench, by name; a missing one raises."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in FIGURES:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MainError("garbled figure line: %r" % line) from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise MainError("the model bench printed no %s" % ", ".join(missing))
    return found


def verdict_lines(text):
    """Non-empty lines of the sign-off output: its row verdicts and notes."""
    return [line.rstrip() for line in text.splitlines() if line.strip()]


def follow(process, path, out, poll=0.5):
    """Copy new lines of path to out until the process ends; return all text."""
    text, offset = "", 0
    while True:
        done = process.poll() is not None
        if path.is_file():
            with open(path, errors="replace") as handle:
                handle.seek(offset)
                chunk = handle.read()
                offset = handle.tell()
            text += chunk
            out.write(chunk)
            out.flush()
        if done:
            return text
        time.sleep(poll)


def main(argv=None):
    parser = argparse.ArgumentParser(description="model bench at one corner, as signoff runs it")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int,
                        default=int(os.environ.get("MODEL_JOBS") or os.cpu_count() or 2))
    args = parser.parse_args(argv)
    if args.jobs < 1:
        raise MainError("jobs must be at least 1")

    out_dir = ROOT / "build" / "signoff" / ("model_%s" % args.corner)
    shutil.rmtree(out_dir, ignore_errors=True)
    log_path = out_dir / "spec" / "model" / args.corner / "command.log"
    signoff_log = ROOT / "build" / ("model_%s.signoff.log" % args.corner)
    signoff_log.parent.mkdir(parents=True, exist_ok=True)
    environ = dict(os.environ, MODEL_JOBS=str(args.jobs), PYTHONUNBUFFERED="1")

    print("model bench at %s with %d parallel simulations; log in %s"
          % (args.corner, args.jobs, log_path.relative_to(ROOT)), flush=True)
    started = time.monotonic()
    with open(signoff_log, "w") as verdicts:
        process = subprocess.Popen(["signoff", "sim", CONFIG, "model", "--corner", args.corner,
                                    "--out", str(out_dir)],
                                   cwd=ROOT, env=environ, stdout=verdicts,
                                   stderr=subprocess.STDOUT)
        text = follow(process, log_path, sys.stdout)
    minutes = (time.monotonic() - started) / 60.0

    print("\nrows at %s, judged by signoff sim (exit %d):" % (args.corner, process.returncode))
    for line in verdict_lines(signoff_log.read_text(errors="replace")):
        print("  " + line)
    print("\nper-word summary at %s:" % args.corner)
    for line in text.splitlines():
        if line.startswith("summary "):
            print("  " + line[len("summary "):])
    figures = figures_in(text)
    print("\nmodel bench finished in %.1f minutes; %s" % (
        minutes, ", ".join("%s %g" % item for item in figures.items())))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MainError as error:
        print("model run failed: %s" % error, file=sys.stderr)
        sys.exit(1)

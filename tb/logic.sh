#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# logic.sh    reset test and loop bench of the control logic
# ------------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."

out=build/logic
rm -rf "$out"
mkdir -p "$out"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done

# ---------------------------------------------------------------- reset test
if ! iverilog -g2012 -s reset_tb -o "$out/reset.vvp" rtl/*.sv tb/reset_tb.sv >"$out/reset_build.log" 2>&1; then
    cat "$out/reset_build.log"
    echo "reset test does not build"
    exit 1
fi
timeout 300 vvp -n "$out/reset.vvp" >"$out/reset.log" 2>&1
reset_status=$?

# ---------------------------------------------------------------- loop bench
if ! iverilog -g2012 -s logic_tb -o "$out/logic.vvp" rtl/*.sv model/*.sv tb/logic_tb.sv >"$out/logic_build.log" 2>&1; then
    cat "$out/logic_build.log"
    echo "loop bench does not build"
    exit 1
fi
timeout 480 vvp -n "$out/logic.vvp" >"$out/logic.log" 2>&1
logic_status=$?

# ---------------------------------------------------------------- figures
# A figure counts only when its simulation finished and printed it once.
grep -v '=' "$out/logic.log" | grep -v '\$finish' || true
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/logic.log")
unknowns=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$out/reset.log")

status=0
if [ "$logic_status" -ne 0 ] || [ "$(printf '%s\n' "$failures" | grep -c .)" -ne 1 ]; then
    echo "loop bench did not finish (status $logic_status), see $out/logic.log"
    status=1
else
    echo "failures = $failures"
fi
if [ "$reset_status" -ne 0 ] || [ "$(printf '%s\n' "$unknowns" | grep -c .)" -ne 1 ]; then
    echo "reset test did not finish (status $reset_status), see $out/reset.log"
    status=1
else
    echo "reset_unknowns = $unknowns"
fi
exit $status

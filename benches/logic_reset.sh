#!/usr/bin/env bash
# Icarus reset test of yt_logic: prints reset_unknowns, the output bits still unknown after reset
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

if ! iverilog -g2012 -o "$work/reset.vvp" -s yt_logic_reset_tb \
    "$root"/rtl/*.sv "$root/benches/tb/yt_logic_reset_tb.sv" > "$work/compile.log" 2>&1; then
    cat "$work/compile.log" >&2
    echo "error: the reset testbench did not compile" >&2
    exit 1
fi

if ! vvp -n "$work/reset.vvp" > "$work/run.log" 2>&1; then
    cat "$work/run.log" >&2
    echo "error: the reset testbench did not run to its end" >&2
    exit 1
fi
grep -v -e '^reset_unknowns' -e '\$finish' "$work/run.log" || true

count=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$work/run.log")
if [ -z "$count" ]; then
    echo "error: the reset testbench printed no reset_unknowns" >&2
    exit 1
fi
echo "reset_unknowns = $count"

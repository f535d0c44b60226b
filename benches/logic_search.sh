#!/usr/bin/env bash
# Band search and sequencer cases of yt_logic around the behavioural ring table, in Icarus
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

if ! iverilog -g2012 -o "$work/search.vvp" -s yt_search_tb "$root"/rtl/*.sv \
    "$root/benches/tb/yt_ring_table.sv" "$root/benches/tb/yt_search_tb.sv" > "$work/compile.log" 2>&1; then
    cat "$work/compile.log" >&2
    echo "error: the search testbench did not compile" >&2
    exit 1
fi

if ! vvp -n "$work/search.vvp" > "$work/run.log" 2>&1; then
    cat "$work/run.log" >&2
    echo "error: the search testbench did not run to its end" >&2
    exit 1
fi
grep -v -e '^search_' -e '\$finish' "$work/run.log" || true

cases=$(sed -n 's/^search_cases = \([0-9][0-9]*\)$/\1/p' "$work/run.log")
failures=$(sed -n 's/^search_failures = \([0-9][0-9]*\)$/\1/p' "$work/run.log")
if [ -z "$cases" ] || [ -z "$failures" ] || [ "$cases" -eq 0 ]; then
    echo "error: the search testbench printed no case count" >&2
    exit 1
fi
echo "search_cases = $cases"
echo "search_failures = $failures"

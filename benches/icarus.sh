#!/usr/bin/env bash
# One Icarus testbench of yt_logic, compiled with the RTL: benches/icarus.sh TOP FIGURES FILE...
# Prints what the testbench prints, and fails unless it printed each of the comma-separated FIGURES
# as "name = count".
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
top=$1
figures=$2
shift 2
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

if ! iverilog -g2012 -I "$root/benches/tb" -o "$work/bench.vvp" -s "$top" "$root"/rtl/*.sv "$@" \
    > "$work/compile.log" 2>&1; then
    cat "$work/compile.log" >&2
    echo "error: $top did not compile" >&2
    exit 1
fi

if ! vvp -n "$work/bench.vvp" > "$work/run.log" 2>&1; then
    cat "$work/run.log" >&2
    echo "error: $top did not run to its end" >&2
    exit 1
fi
grep -v '\$finish' "$work/run.log" || true

for figure in ${figures//,/ }; do
    grep -q "^$figure = [0-9][0-9]*\$" "$work/run.log" || { echo "error: $top printed no $figure" >&2; exit 1; }
done

#!/usr/bin/env bash
# Summary table of the lock and window sweeps of every condition under one results folder
# Usage: sweep_table.sh RESULTS KINDS CONDITION..., KINDS being "lock window" or one of them
set -uo pipefail
results=${1:?usage: sweep_table.sh RESULTS KINDS CONDITION...}
kinds=${2:?no kinds}
shift 2
status=0

{
    printf '# lock time in us and window error in kHz, worst, nearest-rank 99th percentile and mean of each run'"'"'s figure\n'
    printf '# model %s\n' "$(awk '$1 == "model_sha256" { print $3; exit }' "$results"/*/*/sweep.txt 2>/dev/null | head -n 1)"
    printf '%-8s %-6s %5s %6s %9s %9s %9s %6s %5s %5s  %s\n' condition figure runs unheld worst p99 mean ratio seed over counts
    for condition in "$@"; do
        for kind in $kinds; do
            stats=$results/$condition/$kind/stats.txt
            if [ ! -s "$stats" ]; then
                printf '%-8s %-6s failed: %s\n' "$condition" "$kind" \
                    "$(tail -n 1 "$results/$condition/$kind.log" 2>/dev/null || echo "no results")"
                status=1
                continue
            fi
            awk -v condition="$condition" -v kind="$kind" '
                { value[$1] = $3; if ($1 ~ /_runs$|^false_slips$/ && $1 != "judged_runs" && $1 != "unheld_runs" && $1 != "over_limit_runs") extra = extra sprintf("%s%s=%s", extra ? " " : "", $1, $3) }
                END {
                    printf "%-8s %-6s %5d %6d %9.2f %9.2f %9.2f %6d %5d %5d  %s\n", condition, kind, value["runs"],
                        value["unheld_runs"], value["worst"], value["p99"], value["mean"], value["worst_ratio"],
                        value["worst_seed"], value["over_limit_runs"], extra
                }' "$stats"
        done
    done
} > "$results/summary.txt"
cat "$results/summary.txt"
exit $status

#!/usr/bin/env bash
# Table of a bias_sweep run over corners, temperatures and supplies, and the scale ratio between
# slow, -40 C, 1.71 V and fast, 85 C, 1.71 V against its budget.
# Argument: the run folder that signoff sim --out was given.
set -euo pipefail
folder=${1:?usage: bias_sweep_table.sh RUN_FOLDER}
budget=0.86

printf '%-6s %6s %6s %10s %14s %10s %10s\n' corner temp vdd plain_ua band15_mid_ua full_ua seconds
for run in "$folder"/spec/bias_sweep/*/; do
    log=$run/command.log
    [ -s "$log" ] || { echo "error: no results in $run" >&2; exit 1; }
    name=$(basename "$run")
    awk -v name="$name" '
        { value[$1] = $3 }
        END {
            split(name, part, "_")
            printf "%-6s %6g %6g %10.2f %14.2f %10.2f %10.1f\n", part[1], part[3], part[5],
                value["plain_ua"], value["band15_mid_ua"], value["full_ua"], value["seconds"]
        }' "$log"
done | sort -k1,1 -k2,2g -k3,3g

scale() {
    awk '$1 == "plain_ua" { print $3 }' "$folder/spec/bias_sweep/$1/command.log"
}
slow=$(scale ss_temp_-40.0_vdd_1.71)
fast=$(scale ff_temp_85.0_vdd_1.71)
awk -v s="$slow" -v f="$fast" -v b="$budget" 'BEGIN {
    ratio = s / f
    verdict = "not met"
    if (ratio >= b) verdict = "met"
    printf "scale_ratio = %.3f (ss -40 C 1.71 V over ff 85 C 1.71 V; budget at least %.2f, %s)\n", ratio, b, verdict
}'

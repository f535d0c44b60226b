#!/usr/bin/env bash
# Table of a bias_sweep run over corners, temperatures and supplies: at each point the trim code
# whose band 15 at mid-scale lies nearest the ring's current for 920 MHz, and the plain cell and
# full scale at that code against the ring's currents for 800 and 1080 MHz and for vring at 1.45 V
# (benches/ring_currents.txt, the row of the same corner and temperature at the nearest supply).
# Then the scale ratio between slow, -40 C, 1.71 V and fast, 85 C, 1.71 V, at one trim code and at
# the codes chosen.
# Argument: the run folder that signoff sim --out was given.
set -euo pipefail
folder=${1:?usage: bias_sweep_table.sh RUN_FOLDER}
currents=$(dirname "$0")/ring_currents.txt
budget=0.86

printf '%-6s %5s %5s | %5s %8s %8s %7s | %8s %7s | %8s %8s %8s | %4s\n' corner temp vdd trim band15 i920 error plain i800 full i1080 i_1v45 s
for run in "$folder"/spec/bias_sweep/*/; do
    log=$run/command.log
    [ -s "$log" ] || { echo "error: no results in $run" >&2; exit 1; }
    name=$(basename "$run")
    awk -v name="$name" '
        NR == FNR {
            if ($1 !~ /^#/) { n++; c[n] = $1; t[n] = $2; v[n] = $3; i800[n] = $4; i920[n] = $6; i1080[n] = $8; i145[n] = $9 }
            next
        }
        { value[$1] = $3 }
        END {
            split(name, part, "_"); corner = part[1]; temp = part[3] + 0; vdd = part[5] + 0
            best = 0
            for (k = 1; k <= n; k++)
                if (c[k] == corner && t[k] == temp && (!best || (v[k] - vdd) ^ 2 < (v[best] - vdd) ^ 2)) best = k
            if (!best) { print "error: no ring currents for " name > "/dev/stderr"; exit 1 }
            trim = -1
            for (code = 0; code < 8; code++) {
                m = value["band15_mid_ua_trim" code]
                e = log(m / i920[best]); if (e < 0) e = -e
                if (trim < 0 || e < err) { trim = code; err = e }
            }
            m = value["band15_mid_ua_trim" trim]
            printf "%-6s %5g %5g | %5d %8.1f %8.1f %+6.1f%% | %8.1f %7.1f | %8.1f %8.1f %8.1f | %4.0f\n", corner, temp, vdd, trim,
                m, i920[best], 100 * (m / i920[best] - 1), value["plain_ua_trim" trim], i800[best],
                value["full_ua_trim" trim], i1080[best], i145[best], value["seconds"]
        }' "$currents" "$log"
done | sort -k1,1r -k2,2g -k3,3g > "$folder/bias_sweep_table.txt"
cat "$folder/bias_sweep_table.txt"

scale() {
    awk -v key="$2" '$1 == key { print $3 }' "$folder/spec/bias_sweep/$1/command.log"
}
slow=$(scale ss_temp_-40.0_vdd_1.71 plain_ua_trim3)
fast=$(scale ff_temp_85.0_vdd_1.71 plain_ua_trim3)
awk -v s="$slow" -v f="$fast" -v b="$budget" 'BEGIN {
    ratio = s / f
    verdict = "not met"
    if (ratio >= b) verdict = "met"
    printf "scale_ratio = %.3f (ss -40 C 1.71 V over ff 85 C 1.71 V at trim code 3; budget at least %.2f, %s)\n", ratio, b, verdict
}'
chosen() {
    awk -v c="$1" -v t="$2" '$1 == c && $2 == t && $3 == 1.71 { print $5 " " $10 }' "$folder/bias_sweep_table.txt"
}
read -r slow_trim slow_plain <<< "$(chosen ss -40)"
read -r fast_trim fast_plain <<< "$(chosen ff 85)"
awk -v s="$slow_plain" -v f="$fast_plain" -v a="$slow_trim" -v c="$fast_trim" 'BEGIN {
    printf "scale_ratio_trimmed = %.3f (ss -40 C 1.71 V at trim code %d over ff 85 C 1.71 V at trim code %d)\n", s / f, a, c
}'

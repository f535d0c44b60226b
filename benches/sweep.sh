#!/usr/bin/env bash
# One model figure over many ratios and seeds on the fitted tables of one model bench run
# Usage: sweep.sh lock|window FIT_FOLDER OUT MODEL JOBS RATIOS SEEDS
# FIT_FOLDER is the --out of a signoff sim of the model bench at one corner.
source "$(dirname "$0")/lib.sh"

kind=${1:?usage: sweep.sh lock|window FIT_FOLDER OUT MODEL JOBS RATIOS SEEDS}
fit=${2:?no fit folder}
out=${3:?no output folder}
model=${4:?no model binary}
jobs=${5:?no job count}
ratios=${6:?no ratios}
seeds=${7:?no seeds}
tools=$(cd "$(dirname "$0")/.." && pwd)/build/tools

[ -x "$model" ] || fail "$model is not built"
model=$(realpath "$model")
[ -x "$tools/sweepstats" ] || fail "$tools/sweepstats is not built; run make tools"
runs=("$fit"/spec/model/*/)
[ "${#runs[@]}" -eq 1 ] && [ -d "${runs[0]}" ] || fail "$fit holds ${#runs[@]} model run folders, expected 1"
run=${runs[0]%/}
for file in bands.txt model_options.txt; do
    [ -s "$run/$file" ] || fail "$run/$file is missing; the model bench did not finish"
done

mapfile -t options < "$run/model_options.txt"
option() {
    local k
    for k in "${!options[@]}"; do
        [ "${options[$k]}" = "$1" ] && { echo "${options[$((k + 1))]}"; return; }
    done
    fail "$run/model_options.txt has no $1"
}
pn_dbc=$(option --pn-dbc)
flicker_hz=$(option --flicker-corner)

# every option but the noise, then the noise and the run of this kind as benches/model.sh gives them
fitted=()
for ((k = 0; k < ${#options[@]}; k++)); do
    case "${options[$k]}" in
        --pn-dbc | --flicker-corner) k=$((k + 1)) ;;
        *) fitted+=("${options[$k]}") ;;
    esac
done
case "$kind" in
    lock)
        figure=lock_time_us limit=80
        extra=(--pn-dbc "$pn_dbc" --flicker-corner "$flicker_hz" --run-us 300)
        ;;
    window)
        figure=window_err_khz limit=100
        window_dbc=$(calc "$pn_dbc > -85 ? $pn_dbc : -85")
        window_flicker_hz=$(calc "$flicker_hz * 10^(($pn_dbc - ($window_dbc)) / 10)")
        extra=(--pn-dbc "$window_dbc" --flicker-corner "$window_flicker_hz" --lock-us 1000 --window-us 50)
        ;;
    *) fail "unknown sweep kind $kind" ;;
esac

# every run goes from the fit's run folder, whose table paths are relative
out=$(realpath -m "$out")
rm -rf "$out"
mkdir -p "$out/runs"
(cd "$run" && printf '%s\n' "$kind" "$PWD/bands.txt" "${fitted[@]}" "${extra[@]}") > "$out/arguments.txt"
{
    echo "model = $model"
    echo "model_sha256 = $(sha256sum "$model" | cut -d' ' -f1)"
    echo "fit = $run"
    echo "ratios = $ratios"
    echo "seeds = $seeds"
} > "$out/sweep.txt"

# one model run per ratio and seed, each with its own output, exit code and stderr
export model out
for ratio in ${ratios//,/ }; do
    for seed in ${seeds//,/ }; do
        echo "$ratio $seed"
    done
done | (cd "$run" && xargs -P "$jobs" -n 2 bash -c '
    mapfile -t arguments < "$out/arguments.txt"
    base=$out/runs/r$0_s$1
    "$model" "${arguments[@]}" --ratios "$0" --seeds "$1" > "$base.out" 2> "$base.err"
    echo $? > "$base.rc"')

"$tools/sweepstats" "$out/runs" --figure "$figure" --ratios "$ratios" --seeds "$seeds" --limit "$limit" \
    --by-ratio "$out/by_ratio.txt" > "$out/stats.txt"
cat "$out/stats.txt"

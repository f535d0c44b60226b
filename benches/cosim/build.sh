#!/usr/bin/env bash
# Build the d_cosim libraries of the benches with vlnggen
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 OUTDIR" >&2
  exit 2
fi

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)

# NAME EXPECTED_INPUTS EXPECTED_OUTPUTS SOURCES...
# vlnggen names the library after the first .v argument, so the wrapper goes in through a .v link,
# and it exits 0 on a failed build, so the library and its port tables are checked here.
build() {
  local name=$1 inputs=$2 outputs=$3
  shift 3
  cd "$out"
  rm -rf "${name}_obj_dir" "$name.so" "$name.v"
  ln -s "$here/$name.sv" "$name.v"
  ngspice vlnggen -- --top-module "$name" -Wall "$name.v" "$@" > "$name.build.log" 2>&1 || true
  if grep -q -- '-march=native' "$name.build.log"; then
    echo "build.sh: -march=native found in the compile commands of $name" >&2
    exit 1
  fi
  if [ ! -f "$name.so" ]; then
    cat "$name.build.log" >&2
    echo "build.sh: vlnggen did not produce $name.so, see $out/$name.build.log" >&2
    exit 1
  fi
  # d_cosim port order comes from these generated tables
  if [ "$(grep VL_DATA "${name}_obj_dir/inputs.h")" != "$inputs" ] ||
     [ "$(grep VL_DATA "${name}_obj_dir/outputs.h")" != "$outputs" ]; then
    echo "build.sh: unexpected port order from vlnggen for $name" >&2
    cat "${name}_obj_dir/inputs.h" "${name}_obj_dir/outputs.h" >&2
    exit 1
  fi
  echo "built $out/$name.so"
}

build yt_logic_cosim \
  $'VL_DATA(16,din,12,0)\nVL_DATA(,cfg,30,0)\nVL_DATA(,bus,20,0)' \
  $'VL_DATA(,dout,30,0)\nVL_DATA(,therm,30,0)' \
  "$root"/rtl/*.sv

build yt_settling_cosim \
  $'VL_DATA(8,din,5,0)\nVL_DATA(,cfg,30,0)' \
  $'VL_DATA(,dout,30,0)\nVL_DATA(,therm,30,0)' \
  "$here/yt_ring_model.sv" "$here/yt_logic_cosim.sv" "$root"/rtl/*.sv

#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/cosim"
sources="$root/rtl/allstow_sync.sv $root/rtl/allstow_clock_gate.sv $root/rtl/allstow_div_counter.sv
 $root/rtl/allstow_lock_detect.sv $root/rtl/allstow_ctrl.sv $root/cosim/allstow_ctrl_cosim.sv"

# Bench start of the transistor loop: the logic starts in its run state after two bias cycles
bench_start="-GBENCH_START=1 -GBIAS_CYCLES=2"

build() {
  folder=$1
  name=$2
  shift 2
  work="$folder/$name.work"
  rm -rf "$work"
  mkdir -p "$work"

  # vlnggen names its object after the first source ending in .v, so with
  # .sv sources it writes a file called .so, which is renamed here.
  (cd "$work" && ngspice vlnggen -- --top-module allstow_ctrl_cosim "$@" $sources </dev/null >build.log 2>&1) || true
  if [ ! -s "$work/.so" ]; then
    cat "$work/build.log" >&2
    echo "cosim build of $name failed" >&2
    exit 1
  fi
  mv "$work/.so" "$folder/$name.so"
  echo "built $folder/$name.so"
}

# The loop bench builds its own object into its run folder, with the band that it measured
# and the ratio as nsel (2 is N = 6).
if [ $# -gt 0 ]; then
  if [ $# -ne 3 ]; then
    echo "usage: $0 [FOLDER BAND NSEL]" >&2
    exit 2
  fi
  mkdir -p "$1"
  build "$(cd "$1" && pwd)" allstow_ctrl_bench $bench_start -GRESET_BAND="$2" -GRESET_NSEL="$3"
  exit 0
fi

build "$out" allstow_ctrl

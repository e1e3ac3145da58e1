#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/cosim"
sources="$root/rtl/allstow_sync.sv $root/rtl/allstow_clock_gate.sv $root/rtl/allstow_div_counter.sv
 $root/rtl/allstow_lock_detect.sv $root/rtl/allstow_ctrl.sv $root/cosim/allstow_ctrl_cosim.sv"

# Bench start of the transistor loop: band and ratio, ratio as nsel (2 is N = 6)
fast_band=${ALLSTOW_FAST_BAND:-3}
fast_nsel=${ALLSTOW_FAST_NSEL:-2}

build() {
  name=$1
  shift
  work="$out/$name.work"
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
  mv "$work/.so" "$out/$name.so"
  echo "built $out/$name.so"
}

build allstow_ctrl
build allstow_ctrl_fast -GBENCH_START=1 -GBIAS_CYCLES=2 -GRESET_BAND="$fast_band" -GRESET_NSEL="$fast_nsel"

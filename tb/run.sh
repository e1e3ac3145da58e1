#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

iverilog -g2012 -o "$work/allstow_ctrl_tb.vvp" "$root"/rtl/*.sv "$root/tb/allstow_ctrl_tb.sv"
iverilog -g2012 -o "$work/allstow_reset_tb.vvp" "$root"/rtl/*.sv "$root/tb/allstow_reset_tb.sv"

vvp -n "$work/allstow_ctrl_tb.vvp"
vvp -n "$work/allstow_reset_tb.vvp"

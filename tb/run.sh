#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# The model's own testbenches stay out.
model=$(ls "$root"/model/*.sv | grep -v '_tb\.sv$')
iverilog -g2012 -o "$work/allstow_ctrl_tb.vvp" "$root"/rtl/*.sv $model "$root/tb/allstow_ctrl_tb.sv"
iverilog -g2012 -o "$work/allstow_reset_tb.vvp" "$root"/rtl/*.sv "$root/tb/allstow_reset_tb.sv"

# Every figure must be printed, so a run that stops early fails here.
status=0
vvp -n "$work/allstow_ctrl_tb.vvp" "+params=$root/model/params" | tee "$work/ctrl.log" || status=1
vvp -n "$work/allstow_reset_tb.vvp" | tee "$work/reset.log" || status=1
for figure in failures cases; do
  grep -q "^$figure = " "$work/ctrl.log" || { echo "logic testbench printed no $figure" >&2; status=1; }
done
grep -q "^reset_unknown = " "$work/reset.log" || { echo "reset test printed no reset_unknown" >&2; status=1; }

# CPU time of the runs above
times > "$work/times"
awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "cpu_s = %.1f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$work/times"
exit $status

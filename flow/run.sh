#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
if [ ! -f "$FLOW_HOME/Makefile" ] || [ ! -d "$FLOW_HOME/platforms/ihp-sg13g2" ]; then
  echo "flow: no OpenROAD-flow-scripts with ihp-sg13g2 at $FLOW_HOME" >&2
  exit 1
fi
export FLOW_HOME ALLSTOW_ROOT="$root" NUM_CORES=2
# Yosys's abc hangs with a long TMPDIR.
export TMPDIR=/tmp

# Every run starts from synthesis, so no stage is taken from an older run.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/flow.log"

# STOCK FLOW TO THE ROUTED AND FILLED DESIGN
# make runs in the run folder, since some steps write into their working directory.
start=$(date +%s)
status=0
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish) \
  > "$work/flow.log" 2>&1 || status=$?
end=$(date +%s)
if [ "$status" -ne 0 ]; then
  tail -40 "$work/flow.log" >&2
  echo "flow: OpenROAD-flow-scripts stopped with status $status (log in $work/flow.log)" >&2
fi

# FIGURES
if [ "$status" -eq 0 ]; then
  (cd "$root" && python3 -m allstow.flowreport "$work") || status=1
fi
echo "flow: $((end - start)) s of wall time"
times > "$work/times"
awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "cpu_s = %.1f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$work/times"
exit $status

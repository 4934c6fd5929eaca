#!/bin/sh
# flow/run.sh: thctl (rtl/thctl.sv) through OpenROAD-flow-scripts' stock flow on ihp-sg13g2,
# synthesis to route and final, with flow/config.mk and flow/thctl.sdc; then static timing of the
# routed design at the slow and at the fast corner, one corner loaded a session (flow/sta.tcl);
# then the figures as 'name = number' lines (scripts/flow_figures.py).
# Run from anywhere: it works in the project's root and writes only under build/flow/.
# Exits non-zero when a step fails or a figure can't be read.
set -eu

cd "$(dirname "$0")/.."
ROOT=$(pwd)
OUT=build/flow

: "${FLOW_HOME:?FLOW_HOME must name OpenROAD-flow-scripts' flow folder}"
for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || { echo "flow/run.sh: $tool is not on PATH" >&2; exit 1; }
done

# A fresh run each time: the flow's make doesn't remake a stage when only the configuration moved.
rm -rf "$OUT"
mkdir -p "$OUT/home"
# The tools' own settings and caches stay in the build too (CI runs with an empty HOME).
export HOME="$ROOT/$OUT/home"
mkdir -m 700 "$OUT/runtime"
export XDG_RUNTIME_DIR="$ROOT/$OUT/runtime"

t0=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" PROJECT_DIR="$ROOT" \
     WORK_HOME="$ROOT/$OUT" FLOW_VARIANT=base finish >"$OUT/flow.log" 2>&1; then
  tail -n 40 "$OUT/flow.log" >&2
  echo "flow/run.sh: the flow failed (log: $OUT/flow.log)" >&2
  exit 1
fi
echo "flow/run.sh: flow done in $(( $(date +%s) - t0 )) s" >&2

RESULTS="$OUT/results/ihp-sg13g2/thctl/base"
REPORTS="$OUT/reports/ihp-sg13g2/thctl/base"
LOGS="$OUT/logs/ihp-sg13g2/thctl/base"
for corner in slow fast; do
  if ! STA_CORNER=$corner STA_RESULTS="$RESULTS" STA_REPORT="$OUT/sta_$corner.rpt" \
       openroad -no_init -no_splash -threads 2 -exit flow/sta.tcl >"$OUT/sta_$corner.log" 2>&1; then
    tail -n 20 "$OUT/sta_$corner.log" >&2
    echo "flow/run.sh: static timing at $corner failed (log: $OUT/sta_$corner.log)" >&2
    exit 1
  fi
done

python3 scripts/flow_figures.py "$REPORTS/5_route_drc.rpt" "$LOGS/5_2_route.log" \
  "$OUT/sta_slow.rpt" "$OUT/sta_fast.rpt"

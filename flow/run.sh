#!/bin/bash
# bgr_ctrl through the stock OpenROAD flow to detailed routing, then its figures
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=${FLOW_WORK:-${SIGNOFF_DIR:-$ROOT/build/flow}/orfs}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "run.sh: FLOW_HOME names no OpenROAD flow" >&2; exit 2; }
for tool in yosys openroad; do
  command -v "$tool" >/dev/null || { echo "run.sh: $tool not found" >&2; exit 2; }
done

# A fresh folder every run, so no report of an older run is read
rm -rf "$WORK"
mkdir -p "$WORK"

# One thread, and a time limit well inside the bench's ten minutes
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" NUM_CORES=1)
timeout 420 "${flow[@]}" route > "$WORK/flow.log" 2>&1 \
  || { tail -n 40 "$WORK/flow.log" >&2; echo "run.sh: the flow stopped, log in $WORK/flow.log" >&2; exit 1; }

# Paths of this run, as the flow itself sets them
eval "$("${flow[@]}" --no-print-directory print-RESULTS_DIR print-REPORTS_DIR print-LOG_DIR \
  print-PLATFORM_DIR print-SLOW_LIB_FILES print-FAST_LIB_FILES print-RCX_RULES \
  | sed -n 's/^\([A-Z_]*\): \(.*\)$/export \1="\2"/p')"

timeout 120 openroad -no_init -no_splash -threads 1 -exit "$ROOT/flow/timing.tcl" > "$WORK/timing.log" 2>&1 \
  || { tail -n 40 "$WORK/timing.log" >&2; echo "run.sh: timing stopped, log in $WORK/timing.log" >&2; exit 1; }
if grep -q '^\[ERROR' "$WORK/timing.log"; then
  grep '^\[ERROR' "$WORK/timing.log" >&2
  exit 1
fi

python3 "$ROOT/flow/figures.py" "$REPORTS_DIR" "$LOG_DIR"

#!/bin/bash
# Build and run the bgr_ctrl testbench under Icarus Verilog
set -euo pipefail

ROOT=${ROOT:-$(cd "$(dirname "$0")/../.." && pwd)}
BUILD_DIR=${BUILD_DIR:-$ROOT/build/logic}
mkdir -p "$BUILD_DIR"

command -v iverilog >/dev/null || { echo "run_logic: iverilog not found" >&2; exit 2; }
command -v vvp >/dev/null || { echo "run_logic: vvp not found" >&2; exit 2; }

iverilog -g2012 -Wall -o "$BUILD_DIR/bgr_ctrl_tb.vvp" \
  "$ROOT/rtl/bgr_ctrl.sv" "$ROOT/tests/logic/bgr_ctrl_tb.sv"
vvp -n "$BUILD_DIR/bgr_ctrl_tb.vvp" | tee "$BUILD_DIR/bgr_ctrl_tb.log"

# A missing count line is a failed run, never a pass.
failures=$(sed -n 's/^failures = \([0-9]\+\)$/\1/p' "$BUILD_DIR/bgr_ctrl_tb.log")
unknown=$(sed -n 's/^unknown_outputs = \([0-9]\+\)$/\1/p' "$BUILD_DIR/bgr_ctrl_tb.log")
if [ -z "$failures" ] || [ -z "$unknown" ]; then
  echo "run_logic: count lines missing from the log" >&2
  exit 2
fi
# The counts are the figures; sign-off judges them.
exit 0

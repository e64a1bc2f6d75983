#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# logic.sh    calibration testbench in Icarus
# ------------------------------------------------------------------------------

set -euo pipefail

cd "$(dirname "$0")/.."

work="${SIGNOFF_DIR:-build/rtl}"
mkdir -p "$work"

iverilog -g2012 -o "$work/calibration_tb.vvp" \
    rtl/calibration.sv rtl/calibration_cosim.sv tests/calibration_tb.sv

# $fatal in the testbench makes vvp exit non-zero on any failure
# With the argument "reset" only the reset figure is printed. The bench runs
# around a behavioural guard, not the real-number model, so its failure count
# does not stand for the model bench.
if [ "${1:-}" = reset ]; then
  log=$(vvp -n "$work/calibration_tb.vvp")
  echo "$log" | grep -E '^unknown_outputs = [0-9]+$'
else
  vvp -n "$work/calibration_tb.vvp"
fi

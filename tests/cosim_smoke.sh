#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# cosim_smoke.sh    calibration logic through d_cosim in ngspice
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

[ -f build/rtl/calibration_cosim.vvp ] || { echo "no build/rtl/calibration_cosim.vvp; run make rtl" >&2; exit 1; }
log=$(timeout 300 ngspice -b tests/cases/cosim_smoke.sp 2>&1)
echo "$log" | grep -E '^smoke_'

code=$(echo "$log" | sed -n 's/^smoke_code = *//p')
done_flag=$(echo "$log" | sed -n 's/^smoke_done = *//p')
fail_flag=$(echo "$log" | sed -n 's/^smoke_fail = *//p')
[ "$code" = 11 ] || { echo "expected smoke_code = 11, got '$code'" >&2; exit 1; }
[ "$done_flag" = 1 ] || { echo "expected smoke_done = 1, got '$done_flag'" >&2; exit 1; }
[ "$fail_flag" = 0 ] || { echo "expected smoke_fail = 0, got '$fail_flag'" >&2; exit 1; }

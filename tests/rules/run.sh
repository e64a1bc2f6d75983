#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    own layout rule scripts on drawn test layouts
# ------------------------------------------------------------------------------

set -uo pipefail
cd "$(dirname "$0")/../.."

python=${PYTHON_EXE:?PYTHON_EXE is not set}
work=build/tests/rules
rm -rf "$work"
mkdir -p "$work"
"$python" tests/cases/rule_layouts.py "$work" || { echo "FAIL  drawing the test layouts"; exit 1; }

failed=0

# expect SCRIPT EXIT RULE COUNT FILE...
# EXIT is 0 clean, 1 violations, 2 not judged. COUNT violation lines must all
# name RULE (an extended regex).
expect() {
  local script=$1 code=$2 rule=$3 count=$4
  shift 4
  local files=() file
  for file in "$@"; do files+=("$work/$file"); done

  local log status
  log=$("$python" "layout/rules/$script.py" "${files[@]}" 2>&1)
  status=$?
  local lines matching closing
  lines=$(grep -cvE "^($script: |$)" <<<"$log")
  matching=$(grep -cE "^[^ ]+  $rule  " <<<"$log")
  closing=$(grep -c "^$script: " <<<"$log")

  local problem=""
  if [ "$status" -ne "$code" ]; then
    problem="exit $status, expected $code"
  elif [ "$lines" -ne "$count" ] || [ "$matching" -ne "$count" ]; then
    problem="$lines violation lines ($matching of $rule), expected $count"
  elif [ "$closing" -ne "$#" ]; then
    problem="$closing closing lines for $# files"
  elif [ "$code" -eq 2 ] && ! grep -q "not judged" <<<"$log"; then
    problem="no 'not judged' line"
  fi

  if [ -n "$problem" ]; then
    echo "FAIL  $script $*: $problem"
    sed 's/^/      /' <<<"$log"
    failed=$((failed + 1))
  else
    echo "ok    $script $*"
  fi
}

# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
expect latchup_ties  0  LU.b  0  lu_near.gds
expect latchup_ties  1  LU.b  1  lu_far.gds
expect latchup_ties  0  LU.b  0  lu_diagonal_near.gds
expect latchup_ties  1  LU.b  1  lu_diagonal_far.gds
expect latchup_ties  1  LU.b  1  lu_bare_tie.gds
expect latchup_ties  1  LU.b  1  lu_tie_in_nwell.gds
expect latchup_ties  0  LU.b  0  lu_ntap_far.gds
expect latchup_ties  0  LU.b  0  lu_ring_near.gds
expect latchup_ties  1  LU.b  1  lu_ring_far.gds
expect latchup_ties  1  LU.b  1  lu_near.gds lu_far.gds
expect latchup_ties  2  LU.b  0  lu_no_activ.gds

# ------------------------------------------------------------------------------
# Wide metal spacing
# ------------------------------------------------------------------------------
expect wide_metal  1  'M1\.e'      1  m1e_fail.gds
expect wide_metal  0  'M1\.e'      0  m1e_at_space.gds
expect wide_metal  0  'M1\.e'      0  m1e_at_width.gds
expect wide_metal  0  'M1\.e'      0  m1e_at_run.gds
expect wide_metal  1  'M1\.e'      1  m1e_notch.gds
expect wide_metal  0  'M1\.e'      0  m1e_stub.gds
expect wide_metal  1  'M[2-5]\.e'  4  mne_fail.gds
expect wide_metal  0  'M[2-5]\.e'  0  mne_at_space.gds
expect wide_metal  0  'M[2-5]\.e'  0  mne_at_width.gds
expect wide_metal  0  'M[2-5]\.e'  0  mne_at_run.gds
expect wide_metal  1  'M[1-5]\.f'  5  mnf_fail.gds
expect wide_metal  0  'M[1-5]\.f'  0  mnf_at_space.gds
expect wide_metal  0  'M[1-5]\.f'  0  mnf_at_width.gds
expect wide_metal  0  'M[1-5]\.f'  0  mnf_at_run.gds
expect wide_metal  1  'TM2\.bR'    1  tm2_fail.gds
expect wide_metal  0  'TM2\.bR'    0  tm2_at_space.gds
expect wide_metal  0  'TM2\.bR'    0  tm2_at_width.gds
expect wide_metal  0  'TM2\.bR'    0  tm2_at_run.gds
expect wide_metal  1  'M1\.e'      1  m1e_at_space.gds m1e_fail.gds
expect wide_metal  2  'M1\.e'      0  metal_none.gds

# ------------------------------------------------------------------------------
# Inputs that can't be judged
# ------------------------------------------------------------------------------
for script in latchup_ties wide_metal; do
  expect "$script"  2  -  0  missing.gds
  expect "$script"  2  -  0  garbled.gds
  expect "$script"  2  -  0  truncated.gds
  expect "$script"  2  -  0  empty.gds
  expect "$script"  2  -  0  two_tops.gds
  expect "$script"  2  -  0  two_tops.gds:third
  expect "$script"  0  -  0  two_tops.gds:first
  expect "$script"  2  -  0  two_tops.gds:second missing.gds
done

if "$python" layout/rules/latchup_ties.py >/dev/null 2>&1; then
  echo "FAIL  latchup_ties with no file passed"
  failed=$((failed + 1))
fi
if "$python" layout/rules/wide_metal.py >/dev/null 2>&1; then
  echo "FAIL  wide_metal with no file passed"
  failed=$((failed + 1))
fi

echo "$failed failed"
[ "$failed" -eq 0 ]

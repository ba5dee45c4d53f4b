#!/usr/bin/env bash
# Runs the controller's co-simulation bench at typical and needs failures = 0.
set -euo pipefail
cd "$(dirname "$0")/.."

tools/build_rtl.sh
out=$(tools/spice_run benches/blocks/cam_ctrl_tb.sp tt)
echo "$out"
failures=$(awk '$1 == "failures" && $2 == "=" {print $3}' <<< "$out")
if [ -z "$failures" ]; then
  echo "FAIL controller bench: no failures line"
  exit 1
fi
if ! awk -v n="$failures" 'BEGIN {exit !(n + 0 == 0)}'; then
  echo "FAIL controller bench: failures = $failures"
  exit 1
fi
echo "PASS controller bench: failures = 0"

#!/usr/bin/env bash
# Runs the controller's co-simulation bench at typical and needs failures = 0; then runs it on copies of
# the controller with a deliberate bug each, where it must count exactly the checks that the bug breaks.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

# failures printed by one run of the bench on the given compiled controller
failures_of() {
  local vvp=$1 name=$2 deck out
  deck=build/test_controller/$name.sp
  sed "s#\$ROOT/build/rtl/cam_ctrl.vvp#\$ROOT/$vvp#" benches/blocks/cam_ctrl_tb.sp > "$deck"
  out=$(tools/spice_run "$deck" tt)
  awk '$1 == "failures" && $2 == "=" {print $3 + 0}' <<< "$out"
}

status=0
check() {
  local name=$1 wanted=$2 seen=$3
  if [ -z "$seen" ]; then
    echo "FAIL $name: no failures line"
    status=1
  elif [ "$seen" != "$wanted" ]; then
    echo "FAIL $name: failures = $seen, wanted $wanted"
    status=1
  else
    echo "PASS $name: failures = $seen"
  fi
}

mkdir -p build/test_controller
tools/build_rtl.sh
check "controller bench" 0 "$(failures_of build/rtl/cam_ctrl.vvp clean)"

# planted bugs: the encoder's priority breaks one check, the missing register three
for case in highest:1 unregistered:3; do
  name=${case%%:*}
  copy=build/test_controller/$name
  rm -rf "$copy"
  mkdir -p "$copy/rtl"
  cp rtl/cam_ctrl.sv "$copy/rtl/"
  (cd "$copy" && patch -s -p1 < "$root/tests/cases/ctrl_$name.patch")
  iverilog -g2012 -o "$copy/cam_ctrl.vvp" "$copy/rtl/cam_ctrl.sv"
  check "controller bench on the $name bug" "${case##*:}" "$(failures_of "$copy/cam_ctrl.vvp" "$name")"
done

exit $status

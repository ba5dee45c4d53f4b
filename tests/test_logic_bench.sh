#!/usr/bin/env bash
# Runs tools/logic_bench on copies of the project with a deliberate bug or a broken bench each; every
# copy must give its known figures, or fail as a broken run must.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

status=0
pass() { echo "PASS $1"; }
fail() { echo "FAIL $1"; status=1; }

# a fresh copy of what the benches read
copy_of() {
  local copy=build/test_logic/$1
  rm -rf "$copy"
  mkdir -p "$copy/tools" "$copy/benches"
  cp -r rtl model "$copy/"
  cp -r benches/logic "$copy/benches/"
  cp tools/logic_bench "$copy/tools/"
  echo "$copy"
}

# figure NAME as printed by a run's output
figure_of() {
  awk -v name="$1" '$1 == name && $2 == "=" {print $3}' <<< "$2"
}

# a planted controller bug must give exactly these figures
known() {
  local name=$1 patch=$2 failures=$3 unknown=$4 copy out
  copy=$(copy_of "$name")
  (cd "$copy" && patch -s -p1 < "$root/$patch")
  if ! out=$("$copy/tools/logic_bench" 2>&1); then
    fail "$name: the run failed"
    return
  fi
  local seen_failures seen_unknown
  seen_failures=$(figure_of failures "$out")
  seen_unknown=$(figure_of unknown_outputs "$out")
  if [ "$seen_failures" = "$failures" ] && [ "$seen_unknown" = "$unknown" ]; then
    pass "$name: failures = $seen_failures, unknown_outputs = $seen_unknown"
  else
    fail "$name: failures = ${seen_failures:-none}, unknown_outputs = ${seen_unknown:-none}, wanted $failures and $unknown"
  fi
}

# a broken bench or controller must end the run with a non-zero status
broken() {
  local name=$1 copy=$2
  if "$copy/tools/logic_bench" > "$copy.log" 2>&1; then
    fail "$name: the run passed"
  elif ! grep -q "$3" "$copy.log"; then
    fail "$name: the run failed without '$3'"
  else
    pass "$name: $(tail -1 "$copy.log")"
  fi
}

mkdir -p build/test_logic

# Rows 3, 7 and 12 of the testbench hold one word, so an encoder that reports the highest matching row
# gets 7 addresses wrong. A write-data register that loads only with WE leaves the 16 BLD outputs unknown.
known highest tests/cases/ctrl_highest.patch 7 0
known bit_lines_on_write tests/cases/ctrl_bit_lines_on_write.patch 0 16

# A model whose status raises DONE whatever VREF is leaves the search with VREF at 0 V unflagged.
known done_without_vref tests/cases/model_done_without_vref.patch 1 0

copy=$(copy_of missing_figure)
sed -i '/unknown_outputs = /d' "$copy/benches/logic/cam_ctrl_reset_tb.sv"
broken "reset test without its figure line" "$copy" "no single line 'unknown_outputs = N'"

copy=$(copy_of garbled_figure)
sed -i 's/"unknown_outputs = %0d"/"unknown_outputs = %0d%%"/' "$copy/benches/logic/cam_ctrl_reset_tb.sv"
broken "reset test with a garbled figure" "$copy" "no single line 'unknown_outputs = N'"

copy=$(copy_of initialised_register)
sed -i 's/^    logic \[3:0\] first;/    initial BLD = 16'"'"'h0000;\n&/' "$copy/rtl/cam_ctrl.sv"
broken "controller with an initialised register" "$copy" "a register or latch starts known"

copy=$(copy_of cut_controller)
sed -i '/^endmodule/d' "$copy/rtl/cam_ctrl.sv"
broken "controller cut short" "$copy" "compile failed"

exit $status

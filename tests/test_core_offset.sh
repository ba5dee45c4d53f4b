#!/usr/bin/env bash
# Known-answer and fail-loudly tests of the core offset bench, on the core's schematic at tt
# without mismatch.
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
work=build/tests/core_offset
rm -rf "$work"
mkdir -p "$work"
deck=benches/core_offset.sp
failures=0

# The bench leaves cam_core to signoff, so the tests add the schematic, and a known offset
# source in series with each match line's pin, at zero unless a test sets it.
base() {
  sed -e '1a .include spice/cam_core.spice\n.include spice/bias_gen.spice\n.include spice/trip_detector.spice\n.include spice/replica_source.spice\n.include spice/row_source.spice\n.include spice/sense_latch.spice\n.param inserted0=0 inserted1=0\nVKNOWN0 ml0 ml0_pin {inserted0}\nVKNOWN1 ml1 ml1_pin {inserted1}' \
      -e 's/^\(XDUT .*\) ml0 ml1 /\1 ml0_pin ml1_pin /' "$deck"
}

# copy of the base deck with one more sed edit, failing unless the copy passes a grep test
variant() {
  local name=$1 edit=$2 test=$3
  base | sed -e "$edit" > "$work/$name.sp"
  if ! grep -q '^XDUT .* ml0_pin ml1_pin ' "$work/$name.sp" || ! eval "$test" "$work/$name.sp" > /dev/null; then
    echo "FAIL $name: the edit '$edit' did not apply" >&2
    return 1
  fi
}

# the value printed under one name, exit status non-zero unless the run passed and printed
# exactly one number under each of the two names
measure() {
  local output name=$2 values
  output=$(tools/spice_run "$1" tt 2>&1) || return 1
  for figure in offset_mv offset1_mv; do
    values=$(awk -v f="$figure" '$1 == f && $2 == "=" && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { print $3 }' <<< "$output")
    [ "$(grep -c . <<< "$values")" -eq 1 ] || return 1
    [ "$figure" = "$name" ] && echo "$values"
  done
  return 0
}

# shift of both rows' flip points by an offset inserted in one row
check_shift() {
  local name=$1 moved=$2 inserted_mv=$3 measured0 measured1 verdict line
  if [ "$moved" = row0 ]; then
    line=".param inserted0=${inserted_mv}m inserted1=0"
  else
    line=".param inserted0=0 inserted1=${inserted_mv}m"
  fi
  if ! variant "$name" "s/^\.param inserted0=0 inserted1=0\$/$line/" "grep -qx '$line'" \
      || ! measured0=$(measure "$work/$name.sp" offset_mv) || ! measured1=$(measure "$work/$name.sp" offset1_mv); then
    echo "FAIL $name: no offset_mv or offset1_mv"
    failures=$((failures + 1))
    return
  fi
  verdict=$(python3 -c "
moved = '$moved'
shift0 = $measured0 - $base0
shift1 = $measured1 - $base1
want0 = $inserted_mv if moved == 'row0' else 0.0
want1 = $inserted_mv if moved == 'row1' else 0.0
ok = abs(shift0 - want0) <= 1.5 and abs(shift1 - want1) <= 1.5
print('PASS' if ok else 'FAIL', f'$name: inserted $inserted_mv mV in $moved, row 0 moved {shift0:.3f} mV, row 1 moved {shift1:.3f} mV, tolerance 1.5 mV')")
  echo "$verdict"
  [[ $verdict == PASS* ]] || failures=$((failures + 1))
}

# a deck that cannot give an offset must print none and fail the check
check_refused() {
  local name=$1 edit=$2 test=$3 measured
  if ! variant "$name" "$edit" "$test"; then
    failures=$((failures + 1))
    return
  fi
  if measured=$(measure "$work/$name.sp" offset_mv); then
    echo "FAIL $name: printed offset_mv = $measured where none can be found"
    failures=$((failures + 1))
  else
    echo "PASS $name: no offset and the check failed, as it must"
  fi
}

# reference point without an inserted offset
if variant zero "s/^\.param inserted0=0 inserted1=0$/&/" "grep -qx '.param inserted0=0 inserted1=0'" \
    && base0=$(measure "$work/zero.sp" offset_mv) && base1=$(measure "$work/zero.sp" offset1_mv); then
  echo "PASS zero: offsets $base0 mV (row 0) and $base1 mV (row 1) without an inserted offset"
  check_shift row0_plus row0 15
  check_shift row1_minus row1 -15
else
  echo "FAIL zero: no offset_mv or offset1_mv without an inserted offset"
  failures=$((failures + 1))
fi

# fail loudly
check_refused no_reference '/^VREF /d' "! grep -q '^VREF '"
check_refused no_sense 's/^VSAE .*/VSAE sae_source 0 0/' "grep -qx 'VSAE sae_source 0 0'"
check_refused out_of_range "s/^\.param inserted0=0 inserted1=0\$/.param inserted0=250m inserted1=0/" "grep -qx '.param inserted0=250m inserted1=0'"

if [ "$failures" -ne 0 ]; then
  echo "test_core_offset: $failures failed"
  exit 1
fi
echo "test_core_offset: all passed"

#!/usr/bin/env bash
# Known-answer and fail-loudly tests of the latch offset bench benches/offset.sp, at tt without mismatch.
# The deck itself gives the reference point; each variant is a copy that differs from it in one line only.
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
work=build/tests/offset
rm -rf "$work"
mkdir -p "$work"
deck=benches/offset.sp
failures=0

# copy of the deck with one sed edit, failing unless the copy passes a grep test and differs in one line
variant() {
  local name=$1 edit=$2 test=$3 changed
  sed -e "$edit" "$deck" > "$work/$name.sp"
  if ! eval "$test" "$work/$name.sp" > /dev/null; then
    echo "FAIL $name: the edit '$edit' did not apply" >&2
    return 1
  fi
  changed=$(diff "$deck" "$work/$name.sp" | grep -c '^[<>]')
  if [ "$changed" -gt 2 ]; then
    echo "FAIL $name: the edit '$edit' changed more than one line" >&2
    return 1
  fi
}

# offset of one deck in mV, exit status non-zero unless exactly one number was printed
measure() {
  local output values
  output=$(tools/spice_run "$1" tt 2>&1) || return 1
  values=$(awk '$1 == "offset_mv" && $2 == "=" && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { print $3 }' <<< "$output")
  [ "$(grep -c . <<< "$values")" -eq 1 ] || return 1
  echo "$values"
}

# shift of the flip point by an inserted offset
check_shift() {
  local name=$1 inserted_mv=$2 base_mv=$3 measured_mv verdict
  if ! variant "$name" "s/^\.param inserted=.*/.param inserted=${inserted_mv}m/" "grep -qx '.param inserted=${inserted_mv}m'" || ! measured_mv=$(measure "$work/$name.sp"); then
    echo "FAIL $name: no offset_mv"
    failures=$((failures + 1))
    return
  fi
  verdict=$(python3 -c "
shift = $measured_mv - $base_mv
ok = abs(shift - $inserted_mv) <= 0.5
print('PASS' if ok else 'FAIL', f'$name: inserted $inserted_mv mV, measured {shift:.3f} mV ($measured_mv - $base_mv), tolerance 0.5 mV')")
  echo "$verdict"
  [[ $verdict == PASS* ]] || failures=$((failures + 1))
}

# a deck that cannot give an offset must print none and fail the check
check_refused() {
  local name=$1 edit=$2 test=$3 measured_mv
  if ! variant "$name" "$edit" "$test"; then
    failures=$((failures + 1))
    return
  fi
  if measured_mv=$(measure "$work/$name.sp"); then
    echo "FAIL $name: printed offset_mv = $measured_mv where none can be found"
    failures=$((failures + 1))
  else
    echo "PASS $name: no offset_mv and the check failed, as it must"
  fi
}

# reference point: the deck itself, which must insert nothing
if ! grep -qx '.param inserted=0' "$deck"; then
  echo "FAIL zero: $deck does not hold the line .param inserted=0"
  failures=$((failures + 1))
elif base_mv=$(measure "$deck"); then
  echo "PASS zero: $deck gives offset $base_mv mV"
  check_shift plus 15 "$base_mv"
  check_shift minus -15 "$base_mv"
else
  echo "FAIL zero: no offset_mv from $deck"
  failures=$((failures + 1))
fi

# fail loudly
check_refused no_reference '/^VREF /d' "! grep -q '^VREF '"
check_refused out_of_range "s/^\.param inserted=.*/.param inserted=200m/" "grep -qx '.param inserted=200m'"

if [ "$failures" -ne 0 ]; then
  echo "test_offset: $failures failed"
  exit 1
fi
echo "test_offset: all passed"

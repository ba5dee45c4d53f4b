#!/usr/bin/env bash
# Known-answer and fail-loudly tests of the core offset bench, on the core's schematic at tt without
# mismatch.
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
work=build/tests/core_offset
rm -rf "$work"
mkdir -p "$work"
deck=benches/core_offset.sp
failures=0

# The bench leaves cam_core to signoff, so the tests add the schematic, and a known offset source in
# series with each match line's pin, at zero unless a test sets it.
schematic=$(grep -o 'spice/[a-z_]*\.spice' signoff/cam_core.toml | sort -u | sed 's/^/.include /')
base() {
  { sed -n 1p "$deck"
    echo "$schematic"
    echo ".param inserted0=0 inserted1=0"
    echo "VKNOWN0 ml0 ml0_pin {inserted0}"
    echo "VKNOWN1 ml1 ml1_pin {inserted1}"
    sed -e 1d -e 's/^\(XDUT .*\) ml0 ml1 /\1 ml0_pin ml1_pin /' "$deck"
  }
}

# copy of the base deck with more sed edits, failing unless the copy passes a grep test
variant() {
  local name=$1 edit=$2 test=$3
  base | sed -e "$edit" > "$work/$name.sp"
  if ! grep -q '^XDUT .* ml0_pin ml1_pin ' "$work/$name.sp" || ! eval "$test" "$work/$name.sp" > /dev/null; then
    echo "FAIL $name: the edit '$edit' did not apply" >&2
    return 1
  fi
}

# the one number printed as offset_mv, or a non-zero status unless the run passed and printed exactly one
measure() {
  local output values
  output=$(tools/spice_run "$1" tt 2>&1) || return 1
  values=$(awk '$1 == "offset_mv" && $2 == "=" && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { print $3 }' <<< "$output")
  [ "$(grep -c . <<< "$values")" -eq 1 ] || return 1
  echo "$values"
}

# the deck's own line that picks the bisected row, rewritten for a row and inserted offsets
select_row() {
  echo "s/^\.param row=0 held=-0.1\$/.param row=$1 held=-0.1/;s/^\.param inserted0=0 inserted1=0\$/.param inserted0=$2 inserted1=$3/"
}

# shift of the bisected row's flip point against its reference point
check_shift() {
  local name=$1 row=$2 inserted0=$3 inserted1=$4 want=$5 reference=$6 measured verdict
  if ! variant "$name" "$(select_row "$row" "${inserted0}m" "${inserted1}m")" "grep -qx '.param row=$row held=-0.1'" \
      || ! measured=$(measure "$work/$name.sp"); then
    echo "FAIL $name: no offset_mv"
    failures=$((failures + 1))
    return
  fi
  verdict=$(python3 -c "
shift = $measured - $reference
ok = abs(shift - $want) <= 1.5
print('PASS' if ok else 'FAIL', f'$name: row $row with $inserted0 mV in row 0 and $inserted1 mV in row 1 moved {shift:.3f} mV, wanted $want mV within 1.5 mV')")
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
  if measured=$(measure "$work/$name.sp"); then
    echo "FAIL $name: printed offset_mv = $measured where none can be found"
    failures=$((failures + 1))
  else
    echo "PASS $name: no offset and the check failed, as it must"
  fi
}

# reference points without an inserted offset
if variant zero0 "$(select_row 0 0 0)" "grep -qx '.param row=0 held=-0.1'" && base0=$(measure "$work/zero0.sp") \
    && variant zero1 "$(select_row 1 0 0)" "grep -qx '.param row=1 held=-0.1'" && base1=$(measure "$work/zero1.sp"); then
  echo "PASS zero: offsets $base0 mV (row 0) and $base1 mV (row 1) without an inserted offset"
  check_shift row0_plus 0 15 0 15 "$base0"
  check_shift row1_minus 1 0 -15 -15 "$base1"
  # an offset in the held row must not move the bisected one
  check_shift row0_other_moved 0 0 15 0 "$base0"

  # A decision that turns back to a miss 1.2 to 1.8 mV above the flip point. The window is placed where
  # no bisection step of this reference point lands, so only the bench's monotonic check can find it.
  window=$(python3 -c "
flip = $base0 / 1000
low, high = -0.1, 0.1
points = []
for _ in range(11):
    middle = (low + high) / 2
    points.append(middle)
    if middle > flip: high = middle
    else: low = middle
start = (low + high) / 2 + 0.0012
while any(start - 1e-5 <= p <= start + 0.0006 + 1e-5 for p in points):
    start += 0.0001
print(f'{start:.6f} {start + 0.0006:.6f}')")
  read -r start stop <<< "$window"
  check_refused not_monotonic \
      "$(select_row 0 0 0);s/^BFLAG flag 0 V = .*/BFLAG flag 0 V = (v(bisect) > $start \&\& v(bisect) < $stop) ? v(vdd) - v(match0) : v(match0)/" \
      "grep -q '^BFLAG flag 0 V = (v(bisect) > $start'"
else
  echo "FAIL zero: no offset_mv without an inserted offset"
  failures=$((failures + 1))
fi

# fail loudly
check_refused no_reference '/^VREF /d' "! grep -q '^VREF '"
check_refused no_sense 's/^VSAE .*/VSAE sae_source 0 0/' "grep -qx 'VSAE sae_source 0 0'"
check_refused out_of_range "$(select_row 0 250m 0)" "grep -qx '.param inserted0=250m inserted1=0'"

if [ "$failures" -ne 0 ]; then
  echo "test_core_offset: $failures failed"
  exit 1
fi
echo "test_core_offset: all passed"

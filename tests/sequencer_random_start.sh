#!/bin/sh
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
rtl=${1:-$root/rtl/gmc_sequencer.sv}
work=${2:-$root/build/logic/test}
name=sequencer_random_start
log=$work/$name.log

fail() {
  echo "FAIL $name: $1"
  echo "$name: 0 passed, 1 failed"
  exit 1
}

[ -f "$rtl" ] || fail "no RTL file $rtl"
mkdir -p "$work" || fail "cannot create $work"
rm -f "$work/$name.vvp" "$log"

iverilog -g2012 -Wall -Wno-timescale -o "$work/$name.vvp" "$rtl" "$root/tests/$name.sv" \
  || fail "compile error"

vvp -n "$work/$name.vvp" > "$log" 2>&1
status=$?
cat "$log"

# The bench prints its own failure lines, but a crash or a truncated log
# must fail as well
grep -q "^FAIL $name:" "$log" && exit 1
[ $status -eq 0 ] || fail "simulator exit status $status"
grep -q "^PASS $name:" "$log" || fail "no pass line in the log"
grep -q "^$name: [1-9][0-9]* passed, 0 failed\$" "$log" || fail "no closing count in the log"

#!/bin/sh
set -u

cd "$(dirname "$0")/../.." || exit 1
root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/logic/reset}
log=$work/gmc_digital_reset.log

fail() {
  echo "reset: $1" >&2
  exit 1
}

command -v iverilog > /dev/null 2>&1 || fail "iverilog is not installed"
mkdir -p "$work" || fail "cannot create $work"
rm -f "$work/gmc_digital_reset.vvp" "$log"

iverilog -g2012 -Wall -Wno-timescale -o "$work/gmc_digital_reset.vvp" -s gmc_digital_reset \
  rtl/gmc_sequencer.sv rtl/gmc_tuner.sv rtl/gmc_digital.sv bench/logic/gmc_digital_reset.sv \
  || fail "compile error"

vvp -n "$work/gmc_digital_reset.vvp" > "$log" 2>&1
status=$?
cat "$log"
[ $status -eq 0 ] || fail "the simulator stopped with status $status"
grep -q '^end of run$' "$log" || fail "the test did not finish"

# A sequence that went wrong leaves the unknown count without meaning
grep -q '^other_failures = 0$' "$log" || fail "the sequence did not run as the test expects"
grep -q '^unknown_outputs = [0-9][0-9]*$' "$log" || fail "no count of unknown outputs"

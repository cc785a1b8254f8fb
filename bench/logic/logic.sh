#!/bin/sh
set -u

cd "$(dirname "$0")/../.." || exit 1
root=$(pwd)
params=${1:-model/params}
laws=${2:-bench/logic/gmc_master_laws.svh}
work=${SIGNOFF_DIR:-$root/build/logic/bench}
corners="ss_cold tt"
digital="rtl/gmc_sequencer.sv rtl/gmc_tuner.sv rtl/gmc_digital.sv"

fail() {
  echo "logic: $1" >&2
  exit 1
}

command -v verilator > /dev/null 2>&1 || fail "verilator is not installed"
mkdir -p "$work" || fail "cannot create $work"

# ONE RUN A TESTBENCH
# Builds and runs one testbench, prints its lines with the check count renamed
# after the run, and leaves its failure count in count.
run() {
  name=$1
  top=$2
  shift 2
  build=$work/$name
  log=$work/$name.log
  rm -rf "$build" "$log"

  verilator --binary --timing -Wno-fatal -j 1 --top-module "$top" \
    -Mdir "$build" -o "$top" "$@" > "$work/$name.build.log" 2>&1
  [ -x "$build/$top" ] || { tail -n 20 "$work/$name.build.log"; fail "the $name bench did not build"; }

  "$build/$top" ${plusargs:-} > "$log" 2>&1
  status=$?
  # Only the total goes out under the name failures
  sed -n -e '/^- /d' -e '/^failures = /d' -e '/^end of run$/d' \
    -e "s/^checks = /checks_$name = /" -e p "$log"
  [ $status -eq 0 ] || fail "the $name bench stopped with status $status"
  grep -q '^end of run$' "$log" || fail "the $name bench did not finish"
  count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
  [ -n "$count" ] && [ "$(echo "$count" | wc -l)" -eq 1 ] || fail "no single count of failures from $name"
  echo "failures_$name = $count"
}

total=0

# SEQUENCER, ONE RUN A PARAMETER SET
# Each corner's parameters are a package of the same name, so every corner is
# built on its own.
for corner in $corners; do
  case $corner in
    ss_cold) vdd=1.71 ;;
    tt)      vdd=1.8 ;;
  esac
  package=$params/$corner.svh
  [ -f "$package" ] || fail "no model parameters $package"
  plusargs=+vdd=$vdd
  run "$corner" gmc_sequencer_tb "$package" model/gmc_biquad.sv $digital bench/logic/gmc_sequencer_tb.sv
  total=$((total + count))
done

# TUNER
# Each corner's laws, as the tune bench writes them, become a package named
# after the corner, so that one build holds all three.
[ -f "$laws" ] || fail "no master laws $laws"
corner_laws=
for corner in tt ss_cold ff_hot; do
  source=bench/logic/laws/$corner.svh
  [ -f "$source" ] || fail "no master laws $source"
  grep -q "^  localparam string CORNER = \"$corner\";\$" "$source" || fail "$source holds no laws of $corner"
  sed "s/^package gmc_master_laws;\$/package gmc_master_laws_$corner;/" "$source" > "$work/laws_$corner.svh"
  grep -q "^package gmc_master_laws_$corner;\$" "$work/laws_$corner.svh" || fail "$source holds no package gmc_master_laws"
  corner_laws="$corner_laws $work/laws_$corner.svh"
done

plusargs=
run tuner gmc_tuner_tb "$laws" $corner_laws bench/logic/gmc_master_model.sv $digital bench/logic/gmc_tuner_tb.sv
total=$((total + count))

# Each figure of the starts from every pin code once
for figure in starts_off cal_us; do
  [ "$(grep -c "^$figure = [0-9][0-9.]*\$" "$work/tuner.log")" -eq 1 ] || fail "no single figure $figure from the tuner"
done

echo "failures = $total"

#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

config=doc/records/tune.toml
work=build/tune_record
record=doc/records/tune.txt
samples=${TUNE_SAMPLES:-10}
mkdir -p "$work"
rm -f "$work/failed" "$work"/*.time

# One signoff sim, timed on its own. A failed run leaves its log for the record.
run() {
  local tag=$1
  shift
  /usr/bin/time -f "%U %S %e" -o "$work/$tag.time" signoff sim "$config" "$@" --out "$work/$tag" \
    > "$work/$tag.log" 2>&1 || echo "$tag" >> "$work/failed"
}

cpu_minutes() {
  awk '{printf "%.1f", ($1 + $2)/60}' "$1" 2>/dev/null || echo -
}

# A figure that a run printed as "name = value"
printed() {
  cat "$1"/run.log "$1"/post.log 2>/dev/null | sed -n "s/^$2 = \([-0-9.e+]*\)$/\1/p" | tail -n 1
}

# THE MISMATCH SAMPLES, TUNE_JOBS AT A TIME, BESIDE EVERYTHING ELSE
run part_tt tune_part --corner tt --samples "$samples" -j "${TUNE_JOBS:-4}" &
part=$!

# THE BENCH AT TT AND THE FIRST MICROSECONDS ON TRANSISTORS
# The short run sizes the whole calibration before it starts. Its post finds no end
# of the calibration in 3 us and fails, so only its time is kept.
run bench_tt tune --corner tt --samples 0 -j 1 &
first=$!
/usr/bin/time -f "%U %S %e" -o "$work/cosim_tt_3us.time" signoff sim "$config" tune_cosim --corner tt --samples 0 \
  -j 1 --at stop=3e-6 --out "$work/cosim_tt_3us" > "$work/cosim_tt_3us.log" 2>&1 &
second=$!
wait "$first" "$second" || true

# WHOLE CALIBRATION AT TT
run cosim_tt tune_cosim --corner tt --samples 0 -j 1

# The cutoff at the codes of each calibration on transistors
cutoff() {
  local corner=$1 folder=$work/cosim_$1/spec/tune_cosim/$1 ftrim qtrim
  ftrim=$(printed "$folder" ftrim)
  qtrim=$(printed "$folder" qtrim)
  if [[ -n $ftrim && -n $qtrim ]]; then
    run "ac_$corner" tune_ac --corner "$corner" --samples 0 -j 1 --at "force_f=$ftrim" --at "force_q=$qtrim"
  else
    echo "ac_$corner (no codes from cosim_$corner)" >> "$work/failed"
  fi
}
cutoff tt

# The other corners only when tt took under 40 CPU minutes
minutes=$(cpu_minutes "$work/cosim_tt.time")
if awk -v m="$minutes" 'BEGIN {exit !(m != "-" && m < 40)}'; then
  run cosim_ss_cold tune_cosim --corner ss_cold --samples 0 -j 1 &
  first=$!
  run cosim_ff_hot tune_cosim --corner ff_hot --samples 0 -j 1 &
  second=$!
  wait "$first" "$second"
  run bench_ss_cold tune --corner ss_cold --samples 0 -j 1 &
  first=$!
  run bench_ff_hot tune --corner ff_hot --samples 0 -j 1 &
  second=$!
  wait "$first" "$second"
  cutoff ss_cold
  cutoff ff_hot
fi
wait "$part"

python3 scripts/tune_records.py "$work" "$record" "$samples"
[[ ! -f $work/failed ]]

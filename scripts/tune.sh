#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

config=doc/records/tune.toml
work=build/tune_record
record=doc/records/tune.txt
samples=${TUNE_SAMPLES:-10}
rm -rf "$work"
mkdir -p "$work"

# One signoff sim, timed on its own. A failed run leaves its log for the record.
run() {
  local tag=$1
  shift
  /usr/bin/time -f "%U %S %e" -o "$work/$tag.time" signoff sim "$config" "$@" --out "$work/$tag" \
    > "$work/$tag.log" 2>&1 || echo "$tag" >> "$work/failed"
}

# A figure that a run printed as "name = value"
printed() {
  cat "$1"/run.log "$1"/post.log 2>/dev/null | sed -n "s/^$2 = \([-0-9.e+]*\)$/\1/p" | tail -n 1
}

# EVERY RUN AT ONCE
# The mismatch samples TUNE_JOBS at a time, the tune bench at each corner, and the
# whole calibrations on transistors at tt from the static codes and from pins 0/0,
# which take about 40 CPU minutes each on one core. The calibrations at ss_cold and
# ff_hot run too where TUNE_CORNERS names them.
run part_tt tune_part --corner tt --samples "$samples" -j "${TUNE_JOBS:-4}" &
pids=($!)
for corner in tt ss_cold ff_hot; do
  run "bench_$corner" tune --corner "$corner" --samples 0 -j 1 &
  pids+=($!)
done
run cosim_tt tune_cosim --corner tt --samples 0 -j 1 &
pids+=($!)
run cosim_tt_pins0 tune_cosim --corner tt --samples 0 -j 1 --at ftrim_pin=0 --at qtrim_pin=0 &
pids+=($!)
for corner in ${TUNE_CORNERS:-}; do
  run "cosim_$corner" tune_cosim --corner "$corner" --samples 0 -j 1 &
  pids+=($!)
done
wait "${pids[@]}" || true

# The cutoff at the codes of each calibration on transistors
cutoff() {
  local tag=$1 corner=$2 folder ftrim qtrim
  folder=$(python3 scripts/tune_records.py folder "$work" "cosim_$tag" tune_cosim "$corner")
  ftrim=$(printed "$folder" ftrim)
  qtrim=$(printed "$folder" qtrim)
  if [[ -n $ftrim && -n $qtrim ]]; then
    run "ac_$tag" tune_ac --corner "$corner" --samples 0 -j 1 --at "force_f=$ftrim" --at "force_q=$qtrim"
  else
    echo "ac_$tag (no codes from cosim_$tag)" >> "$work/failed"
  fi
}
cutoff tt tt &
cutoff tt_pins0 tt &
for corner in ${TUNE_CORNERS:-}; do
  cutoff "$corner" "$corner" &
done
wait

python3 scripts/tune_records.py "$work" "$record" "$samples"
[[ ! -f $work/failed ]]

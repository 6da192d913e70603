#!/usr/bin/env bash
# Every block deck at one corner, two at a time: run-all.sh CORNER [DECK...]
# Each run keeps its folder under build/runs/blocks-CORNER/. CELLS is passed on to run-deck.sh.
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
corner=${1:?corner (tt, ss or ff)}
shift
out=$root/build/runs/blocks-$corner
mkdir -p "$out"

if [ $# -gt 0 ]; then
  decks=("$@")
else
  decks=("$root"/benches/blocks/*.sp)
fi

run_one() {
  local deck=$1 name folder status
  name=$(basename "$deck" .sp)
  folder=$out/$name
  mkdir -p "$folder"
  local TIMEFORMAT='%U %S'
  { time "$root/benches/run-deck.sh" "$deck" "$corner" "$folder" > "$folder/figures.txt" 2> "$folder/errors.txt"; } 2> "$folder/cpu.txt"
  status=$?
  echo "$status" > "$folder/status"
}

for deck in "${decks[@]}"; do
  [ -f "$deck" ] || { echo "run-all.sh: no deck $deck" >&2; exit 2; }
  while [ "$(jobs -rp | wc -l)" -ge 2 ]; do
    wait -n
  done
  run_one "$deck" &
done
wait

# summary: exit status, CPU seconds (user + system) and the fault count of each deck
for deck in "${decks[@]}"; do
  name=$(basename "$deck" .sp)
  folder=$out/$name
  status=$(cat "$folder/status" 2>/dev/null || echo missing)
  cpu=$(awk '{ printf "%.0f", $1 + $2 }' "$folder/cpu.txt" 2>/dev/null)
  faults=$(sed -n 's/^faults *= *//p' "$folder/figures.txt" 2>/dev/null | tail -1)
  if [ "$status" = 0 ]; then
    echo "$name: ok, cpu ${cpu:-?} s, faults ${faults:-not printed}"
  else
    echo "$name: run failed (status $status), cpu ${cpu:-?} s, see $folder/run.log"
  fi
done | tee "$out/summary.txt"
! grep -q "run failed" "$out/summary.txt"

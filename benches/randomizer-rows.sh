#!/usr/bin/env bash
# The line, phase and spur benches at tt, ss and ff with seeds 1 to 3, JOBS at a time:
# randomizer-rows.sh [JOBS]. Each run keeps its folder under build/runs/rows/.
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
jobs=${1:-$(nproc)}
out=$root/build/runs/rows
mkdir -p "$out"

for bench in line phase spur; do
  for corner in tt ss ff; do
    for seed in 1 2 3; do
      echo "$bench $corner $seed"
    done
  done
done | ROOT=$root xargs -P "$jobs" -L 1 sh -c \
  '"$ROOT/benches/run.sh" "$1" "$2" "$0/$1-$2-$3" --seed "$3" > "$0/$1-$2-$3.out" 2>&1; echo "$1 $2 seed $3: exit $?"' "$out" \
  | sort > "$out/exits.txt"

cat "$out/exits.txt"
! grep -qv "exit 0" "$out/exits.txt"

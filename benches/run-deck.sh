#!/usr/bin/env bash
# Run one bench deck at one corner in its own folder: run-deck.sh DECK CORNER [FOLDER]
# CELLS="vco coil" limits cells.spice to those circuit files (default: all of circuits/)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
deck=${1:?deck}
corner=${2:?corner}
name=$(basename "$deck" .sp)
run=${3:-$root/build/runs/$name-$corner}

mkdir -p "$run"
"$root/benches/corner-header.sh" "$corner" > "$run/header.spice"
if [ -n "${CELLS:-}" ]; then
  for cell in $CELLS; do cat "$root/circuits/$cell.spice"; done > "$run/cells.spice"
else
  cat "$root"/circuits/*.spice > "$run/cells.spice"
fi
cp "$deck" "$run/deck.sp"
cd "$run"
ROOT=$root SPICE_USERINIT_DIR=$root/benches/spiceinit ngspice -b deck.sp > run.log 2>&1 || { tail -20 run.log >&2; echo "run-deck.sh: ngspice failed in $run" >&2; exit 1; }
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+ *$' run.log || true

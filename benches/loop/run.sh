#!/usr/bin/env bash
# The loop bench outside signoff, in its own folder: run.sh CORNER FOLDER [pllchar loop options]
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
corner=${1:?corner (tt, ss or ff)}
run=${2:?run folder}
shift 2

mkdir -p "$run"
run=$(cd "$run" && pwd)
"$root/benches/corner-header.sh" "$corner" > "$run/header.spice"
for cell in pfd randomizer cp lpf vco div32 bias clkbuf; do
  cat "$root/circuits/$cell.spice"
done > "$run/cells.spice"
vdd=$(sed -n 's/^.param vdd=//p' "$run/header.spice")

cd "$root"
SIGNOFF_CORNER=$corner SIGNOFF_DIR=$run SIGNOFF_HEADER=$run/header.spice SIGNOFF_NETLIST=$run/cells.spice \
SIGNOFF_VDD=$vdd build/bin/pllchar loop "$@" | tee "$run/figures.txt"

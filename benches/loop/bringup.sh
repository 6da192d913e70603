#!/usr/bin/env bash
# Settling run of the loop outside signoff, with a bring-up core: bringup.sh CORE F0,K1,CVAR [CORNER]
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
core=${1:?core (core_step1, core_step2, core_step3 or pll_core)}
oscillator=${2:?F0,K1,CVAR}
corner=${3:-tt}
run=$root/build/runs/bringup-$core-$corner

mkdir -p "$run"
"$root/benches/corner-header.sh" "$corner" > "$run/header.spice"
for cell in pfd randomizer cp lpf; do
  if [ -f "$root/circuits/$cell.spice" ]; then cat "$root/circuits/$cell.spice"; else echo "bringup.sh: no $cell yet" >&2; fi
done > "$run/cells.spice"
vdd=$(sed -n 's/^.param vdd=//p' "$run/header.spice")
cd "$root"
SPICE_USERINIT_DIR=$root/benches/spiceinit SIGNOFF_CORNER=$corner SIGNOFF_DIR=$run SIGNOFF_HEADER=$run/header.spice SIGNOFF_NETLIST=$run/cells.spice \
SIGNOFF_VDD=$vdd build/bin/pllchar loop --core "$core" --settle-only --oscillator "$oscillator" | tee "$run/figures.txt"

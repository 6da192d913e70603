#!/usr/bin/env bash
# A pllchar bench outside signoff, in its own folder, with signoff's ngspice settings:
# run.sh BENCH CORNER FOLDER [--seed N] [pllchar options]
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
bench=${1:?bench (loop, line, phase, spur, vco or model)}
corner=${2:?corner (tt, ss or ff)}
run=${3:?run folder}
shift 3
seed=0
if [ "${1:-}" = "--seed" ]; then
  seed=${2:?seed}
  shift 2
fi

mkdir -p "$run"
run=$(cd "$run" && pwd)
"$root/benches/corner-header.sh" "$corner" "$seed" > "$run/header.spice"
for cell in pfd randomizer cp lpf vco div32 bias clkbuf; do
  cat "$root/circuits/$cell.spice"
done > "$run/cells.spice"
vdd=$(sed -n 's/^.param vdd=//p' "$run/header.spice")
seed_variable=()
[ "$seed" -gt 0 ] && seed_variable=(SIGNOFF_SEED="$seed")

cd "$root"
env SPICE_USERINIT_DIR="$root/benches/spiceinit" SIGNOFF_CORNER="$corner" SIGNOFF_DIR="$run" \
  SIGNOFF_HEADER="$run/header.spice" SIGNOFF_NETLIST="$run/cells.spice" SIGNOFF_VDD="$vdd" "${seed_variable[@]}" \
  build/bin/pllchar "$bench" "$@" | tee "$run/figures.txt"

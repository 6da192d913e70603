#!/usr/bin/env bash
# One oscillator-chain run: run.sh PROCESS TEMP VDD BAND VCTRL QCOIL FOLDER
# (CIRCUITS=DIR takes the block files from DIR instead of circuits/, STEP=2.5p halves the step)
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
process=$1 temp=$2 vdd=$3 band=$4 vctrl=$5 qcoil=$6 run=$7
tstop=${TSTOP:-100n}
step=${STEP:-5p}
circuits=${CIRCUITS:-$root/circuits}

mkdir -p "$run"
"$root/benches/corner-header.sh" "$process" 0 "$temp" "$vdd" > "$run/header.spice"
for cell in bias vco lpf div32 clkbuf; do cat "$circuits/$cell.spice"; done > "$run/cells.spice"
bit() { (( (band >> $1) & 1 )) && echo vddb || echo vss; }
sed -e "s|{{HEADER}}|$run/header.spice|" -e "s|{{NETLIST}}|$run/cells.spice|" -e "s|{{ROOT}}|$root|g" \
    -e "s|{{STDCELLS}}|$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice|" \
    -e "s|{{VCTRL}}|$vctrl|" -e "s|{{QCOIL}}|$qcoil|" -e "s|{{TSTOP}}|$tstop|" -e "s|{{STEP}}|$step|g" \
    -e "s|{{BAND0}}|$(bit 0)|" -e "s|{{BAND1}}|$(bit 1)|" -e "s|{{BAND2}}|$(bit 2)|" \
    "$root/benches/crossings/chain.sp" > "$run/deck.sp"
cd "$run"
SPICE_USERINIT_DIR=$root/benches/spiceinit ngspice -b deck.sp > run.log 2>&1 || { tail -20 run.log >&2; echo "crossings: ngspice failed in $run" >&2; exit 1; }
"$root/build/bin/pllchar" chain-count chain.raw "$vdd" > figures.txt

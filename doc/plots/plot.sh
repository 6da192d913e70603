#!/usr/bin/env bash
# Writes the README's lock transient: plot.sh LOOP_RUN_FOLDER [VDD]
# LOOP_RUN_FOLDER is the tt folder of a loop bench run (it holds settle/settle.raw). The tuning
# curves are drawn by tools/plot-vco-tuning.sh from the vco bench's runs.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
run=${1:?loop run folder}
vdd=${2:-1.8}
out=$root/doc/plots
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

"$root/build/bin/pllcycles" "$run/settle/settle.raw" "$vdd" > "$work/cycles.txt"
gnuplot <<GP
set terminal pngcairo size 900,520 font ",10"
set output "$out/lock-transient-tt.png"
set multiplot layout 2,1
set grid
set ylabel "phase error (ps)"
set key top right
plot "$work/cycles.txt" using 1:2 with linespoints pt 7 ps 0.3 title "div - ref, each reference edge", \
     "" using 1:(\$4*50) with steps title "randomizer on (x50)"
set xlabel "time (us)"
set ylabel "vctrl (V)"
plot "$work/cycles.txt" using 1:3 with lines title "vctrl at each reference edge"
unset multiplot
GP

echo "plot.sh: wrote $out/lock-transient-tt.png"

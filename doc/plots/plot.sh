#!/usr/bin/env bash
# Writes the README's plots: plot.sh LOOP_RUN_FOLDER [VDD]
# LOOP_RUN_FOLDER is the tt folder of a loop bench run (it holds settle/settle.raw); the tuning
# curves come from the committed table benches/blocks/vco_tune_tt.txt.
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

awk '!/^\*/ && !/^band/ { for (i = 2; i <= NF; i++) print 0.35 + 0.05 * (i - 1), $i, $1 }' \
  "$root/benches/blocks/vco_tune_tt.txt" > "$work/tuning.txt"
gnuplot <<GP
set terminal pngcairo size 700,480 font ",10"
set output "$out/vco-tuning-tt.png"
set grid
set xlabel "vctrl (V)"
set ylabel "output frequency (GHz)"
set key outside right
set arrow from 0.4,3.2 to 1.4,3.2 nohead dashtype 2
plot for [band=0:7] "$work/tuning.txt" using 1:(\$3==band ? \$2 : 1/0) with linespoints pt 7 ps 0.5 title sprintf("band %d", band)
GP
echo "plot.sh: wrote $out/lock-transient-tt.png and $out/vco-tuning-tt.png"

#!/usr/bin/env bash
# Tuning curves of every band from the vco bench's tuning.txt tables, one colour a corner:
# plot-vco-tuning.sh OUT.png CORNER=FOLDER...
# doc/plots/vco-tuning.png was made from the vco bench's folders of the clean-clone CI run of
# e45fa45 at tt, ss and ff.
set -euo pipefail
out=${1:?png}
shift
[ $# -gt 0 ] || { echo "plot-vco-tuning.sh: no corner folders" >&2; exit 1; }
colours=("#1f77b4" "#d62728" "#2ca02c")
series=()
index=0
for pair in "$@"; do
  corner=${pair%%=*}
  folder=${pair#*=}
  [ -s "$folder/tuning.txt" ] || { echo "plot-vco-tuning.sh: no tuning.txt in $folder" >&2; exit 1; }
  series+=("\"$folder/tuning.txt\" using 2:3 with lines linecolor rgb \"${colours[index % 3]}\" title \"$corner, bands 0 to 7\"")
  index=$((index + 1))
done
plots=$(IFS=,; echo "${series[*]}")

gnuplot <<PLOT
set terminal pngcairo size 640,420 font ",10"
set output "$out"
set xlabel "vctrl (V)"
set ylabel "output frequency (GHz)"
set xrange [0.4:1.4]
set grid
set key top left
set object 1 rect from 0.4,3.12 to 1.4,3.28 fillcolor rgb "#e8e8e8" fillstyle solid noborder behind
plot $plots
PLOT

#!/usr/bin/env bash
# Output phase noise by source from a table of `pllmodel noise`: plot-phase-noise.sh TABLE OUT.png
set -euo pipefail
table=${1:?table}
out=${2:?png}
[ -s "$table" ] || { echo "plot-phase-noise.sh: no table $table" >&2; exit 1; }
header=$(grep -m1 '^# frequency_hz ' "$table") || { echo "plot-phase-noise.sh: no column header in $table" >&2; exit 1; }
read -r -a names <<< "${header#\# frequency_hz }"
[ "${#names[@]}" -ge 2 ] && [ "${names[-1]}" = sum ] || { echo "plot-phase-noise.sh: garbled header in $table" >&2; exit 1; }

# Sources in thin lines, the sum in a thick black one
series=()
for index in "${!names[@]}"; do
  column=$((index + 2))
  name=${names[index]//_/ }
  if [ "${names[index]}" = sum ]; then
    series+=("\"$table\" using 1:$column with lines linewidth 2.5 linecolor rgb \"black\" title \"sum\"")
  else
    series+=("\"$table\" using 1:$column with lines linewidth 1.2 title \"$name\"")
  fi
done
plots=$(IFS=,; echo "${series[*]}")

gnuplot <<PLOT
set terminal pngcairo size 640,420 font ",10"
set output "$out"
set logscale x
set format x "10^{%L}"
set xlabel "offset from 3.2 GHz (Hz)"
set ylabel "L(f) (dBc/Hz)"
set grid
set key top right
plot $plots
PLOT

#!/usr/bin/env bash
# The oscillator chain at every crossing of process, supply and temperature: sweep.sh JOBS FOLDER
# Band 0 at 0.4 V and band 7 at 1.4 V (the ends of the control window) and the corner's stored
# band at 0.9 V, each with the coil at Q 10 and 12. One row a run goes to FOLDER/table.txt.
# QCOILS="10" and POINTS="low stored" narrow the sweep.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
jobs=${1:?jobs}
out=${2:?folder}
mkdir -p "$out"

stored_band() { awk -v c="$1" '$1 == c { print $2 }' "$root/benches/loop/warm_start.txt"; }
list=$out/runs.txt
: > "$list"
for process in tt ss ff; do
  for vdd in 1.71 1.89; do
    for temp in -40 105; do
      for point in ${POINTS:-low stored high}; do
        case $point in
          low) band=0 vctrl=0.4 ;;
          stored) band=$(stored_band $process) vctrl=0.9 ;;
          high) band=7 vctrl=1.4 ;;
        esac
        for q in ${QCOILS:-10 12}; do
          echo "$process $temp $vdd $band $vctrl $q $out/$process/t${temp}_v${vdd}_b${band}_q${q}" >> "$list"
        done
      done
    done
  done
done

# a failed run leaves its folder without figures and is reported as failed in the table
xargs -P "$jobs" -L 1 bash -c '"$0"/benches/crossings/run.sh "$@" > /dev/null 2>&1 || true' "$root" < "$list"

table=$out/table.txt
printf "%-7s %5s %5s %4s %6s %3s %7s %7s %8s %9s %9s %7s %7s %6s %6s\n" process temp vdd band vctrl q tank_v f_ghz periods cycles_lo cycles_hi spine_lo spine_hi div32 spine > "$table"
status=0
while read -r process temp vdd band vctrl q folder; do
  fig() { awk -v k="$1" '$1 == k { print $3 }' "$folder/figures.txt"; }
  if [[ -s $folder/figures.txt ]]; then
    printf "%-7s %5s %5s %4s %6s %3s %7.3f %7.3f %8s %9s %9s %7.3f %7.3f %6s %6s\n" "$process" "$temp" "$vdd" "$band" "$vctrl" "$q" \
      "$(fig tank_amplitude_v)" "$(fig tank_frequency_ghz)" "$(fig divider_periods)" "$(fig cycles_min || true)" "$(fig cycles_max || true)" \
      "$(fig spine_low_v)" "$(fig spine_high_v)" "$(fig divider_counts_32)" "$(fig spine_follows)" >> "$table"
    [[ $(fig divider_counts_32) == 1 && $(fig spine_follows) == 1 ]] || status=1
  else
    printf "%-7s %5s %5s %4s %6s %3s %s\n" "$process" "$temp" "$vdd" "$band" "$vctrl" "$q" "run failed ($folder/run.log)" >> "$table"
    status=1
  fi
done < "$list"
cat "$table"
exit $status

#!/usr/bin/env bash
# Model header for benches run outside signoff: corner name and mismatch seed in, includes out
# (a temperature and supply after the seed override the corner's own, for the crossing runs)
set -euo pipefail
corner=${1:?corner (tt, ss or ff)}
seed=${2:-0}
lib=$PDK_ROOT/sky130A/libs.tech/combined

case $corner in
  tt) fet=tt; rc=nom;  rescap=res_typical__cap_typical; temp=27;  vdd=1.8 ;;
  ss) fet=ss; rc=high; rescap=res_high__cap_high;       temp=105; vdd=1.71 ;;
  ff) fet=ff; rc=low;  rescap=res_low__cap_low;         temp=-40; vdd=1.89 ;;
  *) echo "corner-header.sh: unknown corner $corner" >&2; exit 2 ;;
esac

temp=${3:-$temp}
vdd=${4:-$vdd}

mismatch=0
[ "$seed" -gt 0 ] && mismatch=1

cat <<HDR
* $corner, seed $seed
.param MC_MM_SWITCH=$mismatch
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $lib/continuous/parameters_fet_$fet.spice
.include $lib/continuous/parameters_res_$rc.spice
.include $lib/continuous/parameters_cap_$rc.spice
.include $lib/continuous/models_global.spice
.include $lib/continuous/models_fet.spice
.include $lib/continuous/models_bjt.spice
.include $lib/continuous/models_diodes.spice
.include $lib/continuous/models_resistors.spice
.include $lib/continuous/models_capacitors.spice
.include $lib/corners/$fet.spice
.include $lib/corners/$fet/specialized_cells.spice
.include $lib/rescap/$rescap.spice
.include $lib/rescap/${rescap}__lin.spice
.option seed=$(( seed > 0 ? seed : 1 ))
.temp $temp
.param vdd=$vdd
HDR

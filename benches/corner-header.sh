#!/usr/bin/env bash
# Model header for block benches run outside signoff: corner name in, includes out
set -euo pipefail
corner=${1:?corner (tt, ss or ff)}
lib=$PDK_ROOT/sky130A/libs.tech/combined

case $corner in
  tt) fet=tt; rc=nom;  rescap=res_typical__cap_typical; temp=27;  vdd=1.8 ;;
  ss) fet=ss; rc=high; rescap=res_high__cap_high;       temp=105; vdd=1.71 ;;
  ff) fet=ff; rc=low;  rescap=res_low__cap_low;         temp=-40; vdd=1.89 ;;
  *) echo "corner-header.sh: unknown corner $corner" >&2; exit 2 ;;
esac

cat <<HDR
* $corner
.param MC_MM_SWITCH=0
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
.temp $temp
.param vdd=$vdd
HDR

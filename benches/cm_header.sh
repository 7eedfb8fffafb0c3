#!/usr/bin/env bash
# ------------------------------------------------------------------------
# cm_header.sh   sign-off corner header for the common-mode study decks
# ------------------------------------------------------------------------
# Unlike study_header.sh, the resistors and capacitors follow the corner
# as they do in the sign-off benches.
set -euo pipefail
corner=$1
root=$(cd "$(dirname "$0")/.." && pwd)
lib=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined

case "$corner" in
  tt)      process=tt; rescap=typical; temp=27;  vdd=1.8  ;;
  ss_cold) process=ss; rescap=high;    temp=-30; vdd=1.62 ;;
  ss_hot)  process=ss; rescap=high;    temp=85;  vdd=1.62 ;;
  ff_hot)  process=ff; rescap=low;     temp=85;  vdd=1.98 ;;
  *) echo "unknown corner $corner" >&2; exit 1 ;;
esac
case "$rescap" in
  typical) res=nom ;;
  *)       res=$rescap ;;
esac

cat <<END
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $lib/continuous/parameters_fet_$process.spice
.include $lib/continuous/parameters_res_$res.spice
.include $lib/continuous/parameters_cap_$res.spice
.include $lib/continuous/models_global.spice
.include $lib/continuous/models_fet.spice
.include $lib/continuous/models_bjt.spice
.include $lib/continuous/models_diodes.spice
.include $lib/continuous/models_resistors.spice
.include $lib/continuous/models_capacitors.spice
.include $lib/corners/$process.spice
.include $lib/corners/$process/specialized_cells.spice
.include $lib/rescap/res_${rescap}__cap_${rescap}.spice
.include $lib/rescap/res_${rescap}__cap_${rescap}__lin.spice
.temp $temp
.param vdd=$vdd
END
for block in bias coil gm quad caldac rfamp detector comparator mixcore gustiq; do
  echo ".include $root/ip/$block.spice"
done

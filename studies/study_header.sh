#!/usr/bin/env bash
# ------------------------------------------------------------------------
# study_header.sh   models and blocks for a study deck at one corner
# ------------------------------------------------------------------------
# The resistor and capacitor corners follow the sign-off benches: high at
# ss, low at ff, typical at tt.
# A second argument "extracted" takes the mixer core from its merged
# extraction (make extract) in place of its schematic.
set -euo pipefail
corner=$1
core=${2:-schematic}
root=$(cd "$(dirname "$0")/.." && pwd)
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined

case "$corner" in
  tt)      process=tt; rescap=typical; res=nom;  temp=27;  vdd=1.8  ;;
  ss_cold) process=ss; rescap=high;    res=high; temp=-30; vdd=1.62 ;;
  ss_hot)  process=ss; rescap=high;    res=high; temp=85;  vdd=1.62 ;;
  ff_hot)  process=ff; rescap=low;     res=low;  temp=85;  vdd=1.98 ;;
  *) echo "unknown corner $corner" >&2; exit 1 ;;
esac

# ------------------------------------------------------------------------
# Models, mismatch off
# ------------------------------------------------------------------------
echo "* study at $corner, $vdd V, $temp C, res $rescap, cap $rescap"
echo ".param MC_MM_SWITCH=0"
echo ".param MC_PR_SWITCH=0"
echo ".param corner_factor=1"
echo ".param process_mc_factor=1"
echo ".param mismatch_factor=1"
echo ".include $kit/continuous/parameters_fet_$process.spice"
echo ".include $kit/continuous/parameters_res_$res.spice"
echo ".include $kit/continuous/parameters_cap_$res.spice"
for part in global fet bjt diodes resistors capacitors; do
  echo ".include $kit/continuous/models_$part.spice"
done
echo ".include $kit/corners/$process.spice"
echo ".include $kit/corners/$process/specialized_cells.spice"
echo ".include $kit/rescap/res_${rescap}__cap_${rescap}.spice"
echo ".include $kit/rescap/res_${rescap}__cap_${rescap}__lin.spice"
echo ".temp $temp"
echo ".param vdd=$vdd"

# ------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------
case "$core" in
  schematic) blocks="bias coil gm quad caldac rfamp detector comparator mixcore gustiq" ;;
  extracted) blocks="bias coil caldac rfamp detector comparator gustiq"
             netlist=$root/build/extracted/mixcore_merged.spice
             [ -f "$netlist" ] || { echo "missing $netlist: run make extract" >&2; exit 1; }
             echo ".include $netlist" ;;
  *) echo "unknown core view $core" >&2; exit 1 ;;
esac
for block in $blocks; do
  echo ".include $root/ip/$block.spice"
done

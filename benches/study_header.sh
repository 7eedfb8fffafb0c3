#!/usr/bin/env bash
# ------------------------------------------------------------------------
# study_header.sh   models and blocks for a study deck at one corner
# ------------------------------------------------------------------------
# The studies use the kit's process corner with typical resistors and
# capacitors; the sign-off benches use the full corners.
set -euo pipefail
corner=$1
root=$(cd "$(dirname "$0")/.." && pwd)

case "$corner" in
  tt)      process=tt; temp=27;  vdd=1.8  ;;
  ss_cold) process=ss; temp=-30; vdd=1.62 ;;
  ss_hot)  process=ss; temp=85;  vdd=1.62 ;;
  ff_hot)  process=ff; temp=85;  vdd=1.98 ;;
  *) echo "unknown corner $corner" >&2; exit 1 ;;
esac

echo ".lib ${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice $process"
echo ".temp $temp"
echo ".param vdd=$vdd"
for block in bias coil gm quad caldac rfamp detector comparator mixcore gustiq; do
  echo ".include $root/ip/$block.spice"
done

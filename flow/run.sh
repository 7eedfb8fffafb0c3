#!/usr/bin/env bash
# ------------------------------------------------------------------------
# run.sh   stock ORFS flow of gustiq_cal, then slack a corner
# ------------------------------------------------------------------------

set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

for tool in make openroad yosys python3; do
  command -v "$tool" > /dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done
[ -f "$flow_home/Makefile" ] || { echo "flow: no ORFS Makefile in $flow_home" >&2; exit 1; }
liberty=${PDK_ROOT:?PDK_ROOT must be set}/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow_lib=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib
fast_lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib
for library in "$slow_lib" "$fast_lib"; do
  [ -f "$library" ] || { echo "flow: missing $library" >&2; exit 1; }
done

# ------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------
# One core, because sign-off runs benches side by side. The flow's own
# lvs target is not run, since it fails as installed.
results=$work/results/sky130hd/gustiq_cal/base
if ! TMPDIR=/tmp make -C "$flow_home" \
     DESIGN_CONFIG="$root/flow/config.mk" GUSTIQ_ROOT="$root" \
     WORK_HOME="$work" NUM_CORES=1 finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: ORFS failed, see $work/flow.log" >&2
  exit 1
fi

# ------------------------------------------------------------------------
# Slack, each corner alone
# ------------------------------------------------------------------------
for corner in slow fast; do
  if [ "$corner" = slow ]; then library=$slow_lib; else library=$fast_lib; fi
  if ! FLOW_RESULTS="$results" FLOW_CORNER=$corner FLOW_LIBERTY="$library" \
       FLOW_SDC="$root/flow/gustiq_cal.sdc" \
       openroad -no_init -no_splash -exit "$root/flow/slack.tcl" \
       > "$work/slack_$corner.rpt" 2>&1; then
    tail -n 20 "$work/slack_$corner.rpt" >&2
    echo "flow: timing at $corner failed" >&2
    exit 1
  fi
done

python3 "$root/flow/figures.py" \
  --route-log "$work/logs/sky130hd/gustiq_cal/base/5_2_route.log" \
  --slow "$work/slack_slow.rpt" --fast "$work/slack_fast.rpt"

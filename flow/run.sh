#!/usr/bin/env bash
# sequencer through the stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."

export SEQUENCER_ROOT=$PWD
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=$PWD/build/flow
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export SLOW_LIB_FILES=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export RESULTS=$work/results/sky130hd/sequencer/base

# check the tools
for tool in yosys openroad make python3; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
test -d "${FLOW_HOME:?FLOW_HOME is not set}/platforms/sky130hd" || { echo "no sky130hd platform in $FLOW_HOME" >&2; exit 1; }

# run the flow from a clean folder
rm -rf "$work"
mkdir -p "$work"
echo "flow: synthesis to final layout in $work" >&2
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  echo "flow: failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s" >&2

# time each corner alone on the routed layout
: > "$work/slack.log"
for corner in slow fast; do
  echo "flow: slack at the $corner corner" >&2
  lib_variable=${corner^^}_LIB_FILES
  CORNER=$corner CORNER_LIB=${!lib_variable} openroad -no_init -exit -threads 1 flow/slack.tcl \
    >> "$work/slack.log" 2>&1 || { tail -20 "$work/slack.log" >&2; exit 1; }
done

# report the cost of the run, then the figures
echo "flow: wall $(( $(date +%s) - start )) s, CPU user and system of this script, then of the tools:" >&2
times >&2
python3 flow/report.py --drc "$work/reports/sky130hd/sequencer/base/5_route_drc.rpt" \
  --route "$work/logs/sky130hd/sequencer/base/5_2_route.json" --slack "$work/slack.log"

#!/bin/sh
# Sequencer through the kit's stock ORFS flow, then its slack at each corner alone
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
cores=${FLOW_CORES:-2}

rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" finish drc

results=$work/results/sky130hd/sar_sequencer/base
reports=$work/reports/sky130hd/sar_sequencer/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
    FLOW_RESULTS=$results FLOW_LIBERTY=$liberty/sky130_fd_sc_hd__${corner#*:}.lib \
    FLOW_SDC=$root/flow/sar_sequencer.sdc FLOW_SLACK=$reports/slack_${corner%%:*}.rpt \
        openroad -no_init -exit "$root/flow/slack.tcl" > "$work/slack_${corner%%:*}.log" 2>&1
done

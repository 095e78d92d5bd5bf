#!/bin/sh
# Sequencer through the kit's stock ORFS flow, then its slack with each corner loaded alone
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
orfs="make -C $FLOW_HOME DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=2"

rm -rf "$work"
mkdir -p "$work"

$orfs finish drc > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; exit 1; }

results=$work/results/sky130hd/sar_sequencer/base
reports=$work/reports/sky130hd/sar_sequencer/base
for corner in slow fast; do
    variable=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    liberty=$($orfs -s "print-$variable" | sed -n "s/^$variable: //p")
    test -n "$liberty"
    FLOW_RESULTS=$results FLOW_LIBERTY=$liberty FLOW_SDC=$root/flow/sar_sequencer.sdc \
    FLOW_SLACK=$reports/slack_$corner.rpt \
        openroad -no_init -threads 1 -exit "$root/flow/slack.tcl" > "$work/slack_$corner.log" 2>&1
done

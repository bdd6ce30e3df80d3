#!/bin/sh
# run from the project's root: flow/run.sh [OUT]
set -eu

out=${1:-build/flow}
work=$out/orfs
results=$work/results/ihp-sg13g2/sequencer/base

# every run starts from the rtl, because make would keep an older layout
rm -rf "$work"
mkdir -p "$work"

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-$(nproc)}" finish > "$out/flow.log" 2>&1

RESULTS_DIR=$results PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2 SEQUENCER_SDC=flow/constraint.sdc \
    openroad -exit -no_init -threads 1 flow/timing.tcl > "$out/timing.rpt" 2>&1

cp "$work/logs/ihp-sg13g2/sequencer/base/5_2_route.log" "$out/route.log"
cp "$work/reports/ihp-sg13g2/sequencer/base/5_route_drc.rpt" "$out/route_drc.rpt"

#!/bin/sh
set -e
export TMPDIR=/tmp
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

root=$PWD
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"

# OpenROAD works in make's directory and deletes a file there, so make runs inside build/flow.
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" >flow.log 2>&1

export SEQUENCER_SDC="$root/flow/tgc_sequencer.sdc"
export SEQUENCER_BASE="$work/results/sky130hd/tgc_sequencer/base"
export SEQUENCER_DRC="$work/reports/sky130hd/tgc_sequencer/base/5_route_drc.rpt"
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
SEQUENCER_CORNER=slow SEQUENCER_LIB=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib \
    openroad -exit -no_init "$root/flow/measure.tcl" >measure_slow.log 2>&1
SEQUENCER_CORNER=fast SEQUENCER_LIB=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib \
    openroad -exit -no_init "$root/flow/measure.tcl" >measure_fast.log 2>&1

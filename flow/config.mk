SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQUENCER_ROOT := $(abspath $(SEQUENCER_FLOW)/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tgc_sequencer
export DESIGN_NICKNAME = tgc_sequencer
export PLATFORM = sky130hd
export SYNTH_HDL_FRONTEND = slang

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/tgc_sequencer.sv
export SDC_FILE = $(SEQUENCER_FLOW)/tgc_sequencer.sdc
export SEQUENCER_SDC = $(SDC_FILE)

# FLOORPLAN
# The die is set by hand because the 27 um power-strap pitch must fit inside the core.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# TIMING REPAIR AFTER THE TREE
# The port budgets count from the built tree, so the SDC is read again before repair.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW)/post_cts.tcl

# Picoseconds; without it the flow reads the SDC's 25 ns as 25 ps.
export ABC_CLOCK_PERIOD_IN_PS = 25000

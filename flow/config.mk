# Cinsar controller on sky130hd, stock ORFS flow

CINSAR_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cinsar_logic
export DESIGN_NICKNAME = cinsar_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(CINSAR_ROOT)/rtl/cinsar_logic.sv
export SDC_FILE = $(CINSAR_ROOT)/flow/cinsar_logic.sdc

# ORFS takes ABC's target in ps but would read 12.5 from the SDC as it stands
export ABC_CLOCK_PERIOD_IN_PS = 12500

# Floorplan
export DIE_AREA = 0 0 115 115
export CORE_AREA = 5 5 110 110
export PLACE_DENSITY = 0.5

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Repair after the tree, against the re-sourced SDC
# SDC_FILE is gone by the CTS stage, so the hooks read the SDC under a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export CINSAR_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(CINSAR_ROOT)/flow/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(CINSAR_ROOT)/flow/final_figures.tcl

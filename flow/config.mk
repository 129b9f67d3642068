# Stock ORFS flow of the trim logic devtick_trim on sky130hd (flow/run.sh, make flow).
# Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG; every output goes under build/flow/ of the project.

DEVTICK_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = devtick_trim
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DEVTICK_ROOT)/rtl/devtick_trim.sv
export SDC_FILE      = $(DEVTICK_ROOT)/flow/constraint.sdc
# Yosys' built-in slang frontend reads the SystemVerilog (package-free, one file)
export SYNTH_HDL_FRONTEND = slang

# Outputs: build/flow/{logs,reports,results,objects}/sky130hd/devtick_trim/base
export WORK_HOME = $(DEVTICK_ROOT)/build/flow

# The tools come with the machine, on the PATH (not under $(FLOW_HOME)/../tools)
export OPENROAD_EXE := $(shell command -v openroad)
export YOSYS_EXE    := $(shell command -v yosys)

# Two threads at most, whatever the machine has
export NUM_CORES = 2

# A small block: 117 registers and their logic, 644 cells after the flow
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Repair both corners, not just the typical one ('signoff help closing')
DEVTICK_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
# slow: the project's slow corner is ss, 1.62 V, 0 C; ss at -40 C and 1.60 V bounds it (cold is slower at 1.6 V)
export SLOW_LIB_FILES = $(DEVTICK_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
# fast: ff, 1.95 V, -40 C, the kit's fast view (its fastest registers)
export FAST_LIB_FILES = $(DEVTICK_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Port budgets follow the tree: repair timing only once the SDC is read again after CTS
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DEVTICK_ROOT)/flow/post_cts.tcl
# SDC_FILE is unset by the CTS stage, so the path goes under a name of the project's own
export DEVTICK_SDC            = $(DEVTICK_ROOT)/flow/constraint.sdc

# ORFS' per-stage summaries, as its own metrics
export TNS_END_PERCENT = 100

# ABC's delay target: the ring clock's 20 ns (given in ps; ORFS would otherwise take the first -period it sees)
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Per-corner worst slack after the final report, into reports/.../6_corner_slack.rpt
export POST_FINAL_REPORT_TCL = $(DEVTICK_ROOT)/flow/final_corners.tcl

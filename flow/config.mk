FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = hp_logic
export PLATFORM = sky130hd

# DESIGN
export VERILOG_FILES = $(PROJECT_DIR)/rtl/hp_counters.sv $(PROJECT_DIR)/rtl/hp_fsm.sv \
	$(PROJECT_DIR)/rtl/hp_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
# ss at -40 C is slower than ss at 100 C at 1.60 V in this kit. vdd_sw sits
# under vdd by the header's drop, so 1.60 V stands for ss_cold's 1.62 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND GRID
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
export PWR_NETS_VOLTAGES = vdd_sw 1.8
export GND_NETS_VOLTAGES = vss 0.0

# REPAIR
# Hold is repaired to 100 ps over zero, so that an extraction or a session
# other than the flow's, one corner at a time, still reads it met.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# RUN
# Two threads leave the rest of the machine to the ngspice runs of a sign-off.
export NUM_CORES = 2

export DESIGN_NAME = mintrip_seq
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/mintrip_seq.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Keep the RTL's state encoding, so that its default branch still recovers an illegal state
export SYNTH_ARGS = -nofsm

# CORNERS
# The stock flow repairs a single corner unless it is given both.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 55
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.65

# FINAL NETLIST
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/powered_netlist.tcl

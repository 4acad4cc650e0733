# Controller on sky130hd, run by flow/run.tcl with WORK_HOME under build/flow

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = deskew_ctrl
export DESIGN_NICKNAME = deskew_ctrl
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/deskew_ctrl.sv $(PROJECT_DIR)/rtl/updown_counter.sv \
	$(PROJECT_DIR)/rtl/ripple_prescaler.sv $(PROJECT_DIR)/rtl/clock_gate.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Repair and final timing at both extremes. The cells are slower cold at
# low supply, so the slow corner is the cold one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The port delays follow the built tree, so timing is repaired after the SDC is read again
export PRE_CTS_TCL = $(FLOW_DIR)/pre_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export CONSTRAINTS_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# post_cts.tcl keeps the prescaler's nets untouched, and the repair's pin
# swap stops with ODB-0372 when it meets one of them
export SKIP_PIN_SWAP = 1

# The kit's flops with a set input take 1.2 ns from clock to Q at the slow
# corner, against 0.7 ns for a reset flop, and BPD_EN comes from one with a
# 2 ns budget. Keeping them out makes synthesis use a reset flop and an
# inverter.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 sky130_fd_sc_hd__dfstp_4 \
	sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dfsbp_2 sky130_fd_sc_hd__dfbbp_1 sky130_fd_sc_hd__dfbbn_1 sky130_fd_sc_hd__dfbbn_2

# Worst slack at each corner, read back by flow/run.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# Floorplan. A dense placement keeps the prescaler's fast nets short.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.75

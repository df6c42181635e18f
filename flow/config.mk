# kei-split logic flow

FLOW_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
PDK_ROOT ?= /opt/pdk
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME = kei_split_digital
export PLATFORM = sky130hd
export VERILOG_FILES = $(FLOW_ROOT)/rtl/sar_loop.sv $(FLOW_ROOT)/rtl/kei_split_digital.sv
export SDC_FILE = $(FLOW_ROOT)/flow/constraint.sdc

# Slow and fast corners
# Both are cold. At -40 C the slow library gives 0.05 ns less setup slack than at 100 C and the fast one
# 0.015 ns less hold slack, on this block.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Keep flip-flops with a preset out
# They take 1.2 ns from clock to Q at the slow corner, twice the flip-flop with a clear, so synthesis stores
# the trial code's MSB and the pointer's top bit inverted in a cleared flip-flop.
export DONT_USE_CELLS = sky130_fd_sc_hd__dfstp_* sky130_fd_sc_hd__dfsbp_* sky130_fd_sc_hd__dfbbp_* sky130_fd_sc_hd__dfbbn_*

# Time clear and preset to Q in every stage
# Each stage reads back an SDC written by OpenSTA, which drops the variable that enables these arcs.
export PLATFORM_TCL = $(FLOW_ROOT)/flow/arcs.tcl

# Floorplan and placement
# Timing-driven placement put two buffers on each trial output, 0.57 ns at the slow corner, and the READY
# budget cannot spare them. Outputs are left unbuffered for the same reason.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export GPL_TIMING_DRIVEN = 0
export BUFFER_PORTS_ARGS = -inputs

# Clock tree and repair
# Setup is repaired towards 0.3 ns, so the margin survives routing.
export PRE_CTS_TCL = $(FLOW_ROOT)/flow/ready_delay.tcl
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

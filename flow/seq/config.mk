SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQ_ROOT := $(abspath $(SEQ_FLOW_DIR)/../..)
SEQ_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = seq
export DESIGN_NICKNAME = seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQ_ROOT)/rtl/seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQ_FLOW_DIR)/constraint.sdc

# timing corners
# slow: ss at 1.60 V and -40 C. No ss view sits at 1.62 V, and sky130's temperature inversion makes -40 C slower
# than 100 C at this supply (dfrtp_1 clock to q 0.59 against 0.57 ns).
# fast: ff at 1.95 V and -40 C, the highest supply with an ff view, 30 mV under the top of the range. Its flops
# are faster than at 100 C (dfrtp_1 clock to q 0.18 against 0.19 ns). The missing 30 mV is worth about 5 ps of
# clock to q, well inside the hold margin.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

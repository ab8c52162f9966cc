# Sequencer on sky130hd in the stock OpenROAD flow
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PDK_ROOT ?= /opt/pdk
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = nanoamp_seq
export PLATFORM = sky130hd

# Yosys's own Verilog reader stops at the size casts in the RTL, which slang takes.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/nanoamp_seq.sv
export SDC_FILE = $(FLOW_DIR)/nanoamp_seq.sdc

# timing corners
# The slow corner is cold because ss at -40 C is slower than ss at 100 C in this kit. The kit's
# Liberty does not reach the whole range at the fast end. Its ff views stop at 1.95 V (none at
# 2.0 V) and sit at -40 or 100 C (none at 85 C). We take ff at -40 C, where the registers are
# fastest, although an inv_1 switches about 8% faster at 100 C.
# typ only feeds the final report's power at tt_025C_1v80.
export CORNERS = slow fast typ
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

export HOLD_SLACK_MARGIN = 0.1
export CORE_UTILIZATION = 30

# sar_ctrl on sky130hd through the stock ORFS flow

export DESIGN_NAME = sar_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sar_ctrl.sv
export SDC_FILE      = $(DESIGN_DIR)/sar_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock flow repairs one corner unless it is given both. The kit has no 1.7 V or 70 C views,
# so the range is bounded from outside by ss at 100 C and 1.60 V and ff at -40 C and 1.95 V.
PDK_ROOT ?= /opt/pdk
SKY130_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION  = 40
export HOLD_SLACK_MARGIN = 0.1

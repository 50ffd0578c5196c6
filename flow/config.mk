export DESIGN_NAME = storb_trim_reg
export DESIGN_NICKNAME = storb_trim_reg
export PLATFORM = sky130hd

STORB_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(STORB_FLOW)/../rtl/storb_trim_reg.sv)
export SDC_FILE = $(STORB_FLOW)/constraint.sdc

export CORE_UTILIZATION = 30

# the kit has no view at 1.62 V or 125 C: ss_n40C_1v60 is its slowest below VDDD's minimum (the 100 C view
# is 12% faster at 1.60 V), and ff_n40C_1v95 its fastest near VDDD's maximum (the 5% derate covers 1.98 V)
STORB_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STORB_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(STORB_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.25

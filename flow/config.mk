# Search logic on sky130hd

SAR_LOGIC_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(SAR_LOGIC_FLOW)/../rtl/sar_logic.sv)
export SDC_FILE = $(SAR_LOGIC_FLOW)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# Repair at both extremes
# The kit's ss 100 C 1.60 V and ff -40 C 1.95 V lie beyond the column's slow and fast corners.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Size the floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Repair once the tree is built
# The port budgets count from the tree's mean arrival, so the SDC is read again after the tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SAR_LOGIC_FLOW)/post_cts.tcl
export SAR_LOGIC_SDC = $(SDC_FILE)

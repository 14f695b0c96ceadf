export DESIGN_NAME = calibration
export PLATFORM    = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/calibration.sv
export SDC_FILE           = $(FLOW_DIR)/calibration.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock rule reads the SDC's period in ns as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# CORNERS
# The platform times its typical library alone, so repair runs at both extremes.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The slow library at 1.60 V stands in for 1.62 V, the fast one at 1.95 V for 1.98 V.
# Of the two temperatures at each voltage, -40 C is the slower on this logic at 1.60 V
# and the faster at 1.95 V. The hot fast library is read for leakage alone, as a bound
# on the 70 C corner.
export HOT_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.6

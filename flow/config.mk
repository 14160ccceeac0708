# Trim search on sky130hd

NUKLO_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = nuklo_trim_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(NUKLO_ROOT)/rtl/nuklo_trim_sar.sv
export SDC_FILE = $(NUKLO_ROOT)/flow/constraint.sdc

# Repair at both corners. Both lie outside the 1.71 to 1.89 V range, so they
# bound it (ss at 1.60 V and 100 C, ff at 1.95 V and -40 C).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# Floorplan
export DIE_AREA = 0 0 70 70
export CORE_AREA = 7.36 8.16 62.56 62.56
export PLACE_DENSITY = 0.40

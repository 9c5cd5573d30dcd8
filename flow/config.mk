export DESIGN_NAME = kowtr_seq
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/kowtr_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DESIGN_DIR)/kowtr_seq.sdc

# TIMING CORNERS
# The flow repairs setup and hold at both corners, with the hold margin
# covering what the routed parasitics add after the last repair.
KIT_LIB           = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core sits on the site grid and holds one met4 and one met5 power strap
# (27 um pitch).
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.06 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

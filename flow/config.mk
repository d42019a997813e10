export DESIGN_NAME        = test_sequencer
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/test_sequencer.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
# Kit Liberty nearest to the project's slow (ss, 1.62 V) and fast (ff, 1.98 V)
# corners. Both are taken at -40 C, the faster end for hold at ff.
CORNER_LIB_DIR            = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(CORNER_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(CORNER_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# The block is a dozen cells. The core is sized to hold one met4 and one met5
# power strap of the platform's grid, which has a pitch of about 27 um.
export DIE_AREA           = 0 0 80 80
export CORE_AREA          = 10 10 70 70
export PLACE_DENSITY      = 0.30

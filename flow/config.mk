export DESIGN_NAME = floqtx_logic
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(DESIGN_DIR)/../rtl/*.sv))
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
# the clock root buffer in rtl/floqtx_logic.sv
export VERILOG_DEFINES = -D KIT_CELLS
export ABC_AREA = 1

# timing at both ends of the kit
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export DIE_AREA  = 0 0 420 420
export CORE_AREA = 20 20 400 400
export MAKE_TRACKS   = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
export PLACE_DENSITY = 0.6
export PRE_IO_PLACEMENT_TCL = $(DESIGN_DIR)/io_pins.tcl
# a free site beside each cell keeps the pin vias on Metal2 apart
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# clock tree
export PRE_GLOBAL_PLACE_TCL  = $(DESIGN_DIR)/clock_root_hold.tcl
export POST_GLOBAL_PLACE_TCL = $(DESIGN_DIR)/clock_root_release.tcl
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# The SDC is read again once the tree is built, so that the port budgets count from the mean clock
# arrival. Timing repair after the tree runs there, and not in the stock step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL    = $(DESIGN_DIR)/post_cts.tcl
export FLOQTX_SDC_FILE = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.05

# decap cells break the kit's rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# worst slack at each corner in 6_finish.rpt
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_report.tcl

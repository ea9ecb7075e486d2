# hr_block on the ihp-sg13g2 platform of OpenROAD-flow-scripts, with the hr_cells views added.
# The Makefile at the project's root sets HR_ROOT and runs the flow into build/block/.
export DESIGN_NAME = hr_block
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(HR_ROOT)/block/hr_block.v
export SDC_FILE      = $(HR_ROOT)/block/hr_block.sdc

# hr_cells views
export ADDITIONAL_LEFS = $(wildcard $(HR_ROOT)/build/lef/hr_*.lef)
export ADDITIONAL_LIBS = $(HR_ROOT)/build/lib/hr_cells_typ_1p20V_25C.lib \
                         $(HR_ROOT)/build/lib/hr_cells_ratioed_typ_1p20V_25C.lib
export ADDITIONAL_GDS  = $(wildcard $(HR_ROOT)/build/gds/hr_*.gds)

# The platform builds its corner lists from these, and LIB_FILES from the typical one.
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)
export ADDITIONAL_SLOW_LIBS = $(HR_ROOT)/build/lib/hr_cells_slow_1p08V_125C.lib \
                              $(HR_ROOT)/build/lib/hr_cells_ratioed_slow_1p08V_125C.lib

# Synthesis must never map logic onto the ratioed cells; hr_maj3_x1 is instantiated only.
export HR_RATIOED_CELLS = hr_thr2of3_x1 hr_chk1of4_x1 hr_chk2of4_x1
export DONT_USE_CELLS += $(HR_RATIOED_CELLS) hr_maj3_x1

# Fill cells alone, because the kit's decap cells break rule M1.b beside ours
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export OR_SEED = 1

# CTS takes the cells' CLK pins for macro sinks and counts their CLK to output delay as insertion
# delay, which leaves them 0.2 ns ahead of the flops and fails hold at the rising-edge samplers.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay

export PRE_FLOORPLAN_TCL = $(HR_ROOT)/block/keep_ratioed.tcl
export PRE_CTS_TCL       = $(HR_ROOT)/block/cts_stop.tcl
export POST_CTS_TCL      = $(HR_ROOT)/block/cts_restore.tcl

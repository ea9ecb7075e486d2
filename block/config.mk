# hr_block on the ihp-sg13g2 platform of OpenROAD-flow-scripts, with the hr_cells views added.
# The Makefile at the project's root sets HR_ROOT and runs the flow into build/block/.
export DESIGN_NAME = hr_block
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(HR_ROOT)/block/hr_block.v
export SDC_FILE      = $(HR_ROOT)/block/hr_block.sdc

# hr_cells by the recipe that any design uses (README, "Using the cells in an ORFS design"), with
# the views of build/ in place of the committed ones, so that the block routes the cells as now drawn
export HR_VIEWS = $(HR_ROOT)/build
export HR_RATIOED_CELLS = hr_thr2of3_x1 hr_chk1of4_x1 hr_chk2of4_x1
include $(HR_ROOT)/block/hr_cells.mk

# Fill cells alone: the kit's decap cells break rule M1.b beside kit cells (README)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export OR_SEED = 1

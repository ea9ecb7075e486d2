# hr_cells in a design on the ihp-sg13g2 platform of OpenROAD-flow-scripts. A design's config.mk
# sets HR_ROOT, lists in HR_RATIOED_CELLS the ratioed cells that it instantiates (empty when none)
# and includes this file; README.md, "Using the cells in an ORFS design", gives the lines.
#
# Every cell with a LEF in $(HR_VIEWS)/lef is added. The full-swing cells are left to synthesis to
# map. The ratioed cells, those of the ratioed Liberty, are always dont_use: they are instantiated,
# and the flow hooks keep their outputs unbuffered and their CLK arcs out of the clock tree.

ifeq ($(strip $(HR_ROOT)),)
$(error hr_cells: set HR_ROOT to the hr_cells folder before including hr_cells.mk)
endif

# LEF and Liberty as committed in views/; the GDS as `make gds` draws it, since it is not committed.
# hr_block sets HR_VIEWS to build/, so that it routes the cells as now drawn.
HR_VIEWS ?= $(HR_ROOT)/views
HR_GDS_DIR ?= $(HR_ROOT)/build/gds

hr_lib = $(HR_VIEWS)/lib/hr_cells_$(1).lib
hr_lib_cells = $(sort $(shell sed -n 's/^ *cell *( *"\{0,1\}\([A-Za-z0-9_]*\)"\{0,1\} *).*/\1/p' $(1)))
HR_LIBS_TYP  := $(call hr_lib,typ_1p20V_25C) $(call hr_lib,ratioed_typ_1p20V_25C)
HR_LIBS_SLOW := $(call hr_lib,slow_1p08V_125C) $(call hr_lib,ratioed_slow_1p08V_125C)
ifneq ($(filter-out $(wildcard $(HR_LIBS_TYP) $(HR_LIBS_SLOW)),$(HR_LIBS_TYP) $(HR_LIBS_SLOW)),)
$(error hr_cells: no Liberty $(filter-out $(wildcard $(HR_LIBS_TYP) $(HR_LIBS_SLOW)),$(HR_LIBS_TYP) $(HR_LIBS_SLOW)))
endif

HR_CELLS := $(sort $(basename $(notdir $(wildcard $(HR_VIEWS)/lef/hr_*.lef))))
ifeq ($(HR_CELLS),)
$(error hr_cells: no LEF of a cell in $(HR_VIEWS)/lef)
endif
HR_FULL_SWING_CELLS := $(call hr_lib_cells,$(call hr_lib,typ_1p20V_25C))
HR_RATIOED_MASTERS  := $(call hr_lib_cells,$(call hr_lib,ratioed_typ_1p20V_25C))
ifneq ($(sort $(HR_FULL_SWING_CELLS) $(HR_RATIOED_MASTERS)),$(HR_CELLS))
$(error hr_cells: the LEF in $(HR_VIEWS)/lef hold $(HR_CELLS), the typical Liberty $(sort $(HR_FULL_SWING_CELLS) $(HR_RATIOED_MASTERS)))
endif
ifneq ($(sort $(foreach lib,$(HR_LIBS_SLOW),$(call hr_lib_cells,$(lib)))),$(HR_CELLS))
$(error hr_cells: the slow Liberty does not hold the cells $(HR_CELLS))
endif

# A missing layout would otherwise stop the flow only at the final merge, after every step.
HR_GDS := $(HR_CELLS:%=$(HR_GDS_DIR)/%.gds)
ifneq ($(filter-out $(wildcard $(HR_GDS)),$(HR_GDS)),)
$(error hr_cells: no layout $(filter-out $(wildcard $(HR_GDS)),$(HR_GDS)); run `make gds` in $(HR_ROOT))
endif

HR_RATIOED_CELLS ?=
ifneq ($(filter-out $(HR_RATIOED_MASTERS),$(HR_RATIOED_CELLS)),)
$(error hr_cells: HR_RATIOED_CELLS names $(filter-out $(HR_RATIOED_MASTERS),$(HR_RATIOED_CELLS)), not a ratioed cell; those are $(HR_RATIOED_MASTERS))
endif
export HR_RATIOED_CELLS HR_RATIOED_MASTERS

# The platform builds its corner lists from the TYP and SLOW variables, so ADDITIONAL_LIBS alone
# would only blackbox the cells in synthesis.
export ADDITIONAL_LEFS      += $(HR_CELLS:%=$(HR_VIEWS)/lef/%.lef)
export ADDITIONAL_GDS       += $(HR_GDS)
export ADDITIONAL_LIBS      += $(HR_LIBS_TYP)
export ADDITIONAL_TYP_LIBS  += $(HR_LIBS_TYP)
export ADDITIONAL_SLOW_LIBS += $(HR_LIBS_SLOW)
export DONT_USE_CELLS       += $(HR_RATIOED_MASTERS)

# The hooks find every instance of a ratioed cell and stop the flow when its master is not in
# HR_RATIOED_CELLS. A design with a hook of its own sets it before the include and sources ours.
hr_hook = $(if $($(1)),$(if $(filter $(2),$(notdir $($(1))))$(shell grep -qsF '$(2)' '$($(1))' && echo sourced),,\
  $(error hr_cells: $(1) is $($(1)), which does not source $(HR_ROOT)/block/$(2))))
$(call hr_hook,PRE_FLOORPLAN_TCL,keep_ratioed.tcl)
$(call hr_hook,PRE_CTS_TCL,cts_stop.tcl)
$(call hr_hook,POST_CTS_TCL,cts_restore.tcl)
export PRE_FLOORPLAN_TCL ?= $(HR_ROOT)/block/keep_ratioed.tcl
export PRE_CTS_TCL       ?= $(HR_ROOT)/block/cts_stop.tcl
export POST_CTS_TCL      ?= $(HR_ROOT)/block/cts_restore.tcl

# CTS takes the ratioed cells' CLK pins for macro sinks and counts their CLK to output delay as
# insertion delay, which in hr_block left them 0.2 ns ahead of the flops and failed hold at the
# rising-edge samplers (design review W7).
ifneq ($(strip $(HR_RATIOED_CELLS)),)
ifeq ($(strip $(CTS_ARGS)),)
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay
else ifeq ($(filter -no_insertion_delay,$(CTS_ARGS)),)
$(error hr_cells: CTS_ARGS must hold -no_insertion_delay when the design has ratioed cells)
endif
endif

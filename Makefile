# hr_cells build, sign-off and tests

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT PYTHON_EXE FLOW_HOME

CELLS := hr_maj3_x1 hr_thr2of3_x1 hr_chk1of4_x1 hr_chk2of4_x1
# single-output checkers of the fault study
CHECKERS := hr_chk1of4_x1 hr_chk2of4_x1
# cells that reach the kit's slew thresholds, characterised into hr_cells_CORNER.lib
FULL_SWING := hr_maj3_x1
# Ratioed cells, characterised into hr_cells_ratioed_CORNER.lib with slew thresholds of their own,
# which must lie inside the stated swing of every one of them at both corners
RATIOED := hr_thr2of3_x1 hr_chk1of4_x1 hr_chk2of4_x1
RATIOED_SLEWS := --slew-low-pct 40 --slew-high-pct 55
CORNERS := typ_1p20V_25C slow_1p08V_125C
# the corner whose Liberty gives the Verilog specify delays
VERILOG_CORNER := typ_1p20V_25C

HRCELLS := build/bin/hrcells
SIGNOFF_CONFIG := signoff/hrcells.toml
BENCH_CELL := hr_maj3_x1
BENCH_RUNS := 20
BENCH_PIN := A

# The input edge of char and signoff's arcs check, the normalised output edge of a kit
# sg13g2_inv_1 driven by another at each corner: committed, and rebuilt by `make edge` for the
# rebuilt check
DRIVER_EDGE := signoff/driver_edge.toml
EDGE := build/edge/driver_edge.toml build/edge/driver_edge.json

# The kit's own cells, characterised by char with that edge on signoff's extraction of the kit's
# layout and held against the kit's Liberty by signoff/kitref.toml
KIT_CELLS := sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_a21oi_1
KITREF_CONFIG := signoff/kitref.toml
KIT_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
# The kit's loads jump from 1 fF to 23.4 fF, and a point between them was up to 11% off the
# tables' interpolation in the arcs check, so char adds a load there
KITREF_POINTS := --add-load 0.006
KITREF_LIBS := $(CORNERS:%=build/kitref/sg13g2_kitref_%.lib)
# a straight ramp as the input edge, for the comparison before and after the kit inverter's edge
RAMP_EDGE := tests/cases/char/ramp_edge.toml
KITREF_RAMP_LIBS := $(CORNERS:%=build/kitref_ramp/sg13g2_kitref_%.lib)

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/hr_cells_%.lib) $(CORNERS:%=build/lib/hr_cells_ratioed_%.lib)
# char writes its record (the flop's band and the 50%-to-band times) beside each Liberty
RECORDS := $(LIBS:.lib=.json)
VERILOG := $(FULL_SWING:%=build/verilog/%.v) $(RATIOED:%=build/verilog/%.v)
DATASHEETS := $(CELLS:%=build/doc/datasheets/%.md)
PICTURES := $(CELLS:%=build/doc/%.png)

.PHONY: all deps tool gds lef extract lib verilog datasheets views block example study test bench clean edge kitref

all: deps tool gds lef extract edge lib verilog datasheets block example study kitref
	mkdir -p build
	signoff run $(SIGNOFF_CONFIG) 2>&1 | tee build/signoff.log

deps:
	scripts/install-deps.sh

tool: deps
	cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release
	cmake --build build/cmake -j$$(nproc) --target hrcells

# The binary is remade by cmake through tool, and the views follow its time stamp.
$(HRCELLS): tool ;

# Cell views
.SECONDEXPANSION:
build/gds/%.gds: cells/$$*/$$*.cdl cells/$$*/$$*.toml tech/sg13g2_row.toml $(HRCELLS)
	mkdir -p $(@D)
	$(HRCELLS) gds --cell $* --out $@

build/lef/%.lef: cells/$$*/$$*.cdl cells/$$*/$$*.toml tech/sg13g2_row.toml $(HRCELLS)
	mkdir -p $(@D)
	$(HRCELLS) lef --cell $* --out $@

gds: $(GDS)

lef: $(LEF)

# signoff extracts every cell of the configuration at once
$(EXTRACTED) &: $(GDS) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl)
	signoff extract $(SIGNOFF_CONFIG)

extract: $(EXTRACTED)

$(EDGE) &: signoff/hrcells.limits.toml $(HRCELLS)
	mkdir -p build/edge
	$(HRCELLS) edge --out build/edge/driver_edge.toml --record build/edge/driver_edge.json --run-dir build/edge/runs

edge: $(EDGE)

# Liberty from our own ngspice runs on the extracted netlists, one file per corner, each library
# with a run folder of its own so that make -j can run them side by side
$(CORNERS:%=build/lib/hr_cells_%.lib): build/lib/hr_cells_%.lib: $(FULL_SWING:%=build/extracted/%.spice) \
        $(FULL_SWING:%=build/lef/%.lef) $(foreach cell,$(FULL_SWING),cells/$(cell)/$(cell).toml) \
        signoff/hrcells.limits.toml $(DRIVER_EDGE) $(HRCELLS)
	mkdir -p $(@D)
	$(HRCELLS) char $(FULL_SWING:%=--cell %) --corner $* --run-dir build/char/$(basename $(@F)) --out $@

$(CORNERS:%=build/lib/hr_cells_ratioed_%.lib): build/lib/hr_cells_ratioed_%.lib: $(RATIOED:%=build/extracted/%.spice) \
        $(RATIOED:%=build/lef/%.lef) $(foreach cell,$(RATIOED),cells/$(cell)/$(cell).toml) \
        signoff/hrcells.limits.toml $(DRIVER_EDGE) $(HRCELLS)
	mkdir -p $(@D)
	$(HRCELLS) char $(RATIOED:%=--cell %) --corner $* $(RATIOED_SLEWS) --run-dir build/char/$(basename $(@F)) --out $@

lib: $(LIBS)

# signoff extracts the kit's cells of kitref.toml from the kit's layout
$(KIT_CELLS:%=build/extracted/%.spice) &: $(KITREF_CONFIG)
	signoff extract $(KITREF_CONFIG)

$(KITREF_LIBS): build/kitref/sg13g2_kitref_%.lib: $(KIT_CELLS:%=build/extracted/%.spice) $(DRIVER_EDGE) \
        signoff/hrcells.limits.toml $(HRCELLS)
	mkdir -p $(@D)
	$(HRCELLS) char --kit-cells $(KIT_CELLS:%=--cell %) --corner $* --lef $(KIT_LEF) $(KITREF_POINTS) \
	    --run-dir build/char/kitref_$* --out $@

$(KITREF_RAMP_LIBS): build/kitref_ramp/sg13g2_kitref_%.lib: $(KIT_CELLS:%=build/extracted/%.spice) $(RAMP_EDGE) \
        signoff/hrcells.limits.toml $(HRCELLS)
	mkdir -p $(@D)
	$(HRCELLS) char --kit-cells $(KIT_CELLS:%=--cell %) --corner $* --lef $(KIT_LEF) $(KITREF_POINTS) \
	    --waveform $(RAMP_EDGE) --run-dir build/char/kitref_ramp_$* --out $@

# The kit's cells, signed off as kind models, and the deviation of our tables from the kit's
# with each input edge. Both runs write build/signoff/kitref/, so one recipe runs them in turn
# and keeps each run's reference tables: the straight ramp's run is the reference check alone,
# since the arcs check drives the configuration's edge. The last signoff run is the full one.
KITREF_ADDED_LOAD := 1
build/doc/kitref.md: $(KITREF_LIBS) $(KITREF_RAMP_LIBS) $(KITREF_CONFIG) scripts/kitref_deviation.py
	mkdir -p $(@D)
	signoff run $(KITREF_CONFIG) --only reference -D libs=kitref_ramp
	cp build/signoff/kitref/models/reference.*.csv build/kitref_ramp/
	signoff run $(KITREF_CONFIG)
	cp build/signoff/kitref/models/reference.*.csv build/kitref/
	$(PYTHON_EXE) scripts/kitref_deviation.py --run "kit inverter's edge" build/kitref \
	    --run "straight ramp" build/kitref_ramp $(CORNERS:%=--corner %) --added-load $(KITREF_ADDED_LOAD) --out $@

kitref: build/doc/kitref.md

$(FULL_SWING:%=build/verilog/%.v): build/verilog/%.v: build/lib/hr_cells_$(VERILOG_CORNER).lib cells/$$*/$$*.toml \
        $(HRCELLS)
	mkdir -p $(@D)
	$(HRCELLS) verilog --cell $* --lib $< --out $@

$(RATIOED:%=build/verilog/%.v): build/verilog/%.v: build/lib/hr_cells_ratioed_$(VERILOG_CORNER).lib \
        cells/$$*/$$*.toml $(HRCELLS)
	mkdir -p $(@D)
	$(HRCELLS) verilog --cell $* --lib $< --out $@

verilog: $(VERILOG)

# Datasheets, from the description, LEF, Liberty and char's records of both corners
library_of = $(if $(filter $(1),$(RATIOED)),hr_cells_ratioed,hr_cells)

build/doc/datasheets/%.md: cells/$$*/$$*.toml cells/$$*/$$*.cdl build/lef/%.lef \
        $$(foreach corner,$(CORNERS),build/lib/$$(call library_of,$$*)_$$(corner).lib) $(HRCELLS)
	mkdir -p $(@D)
	$(HRCELLS) datasheet --cell $* --lef build/lef/$*.lef --picture ../../build/doc/$*.png --out $@ \
	    $(foreach corner,$(CORNERS),--lib build/lib/$(call library_of,$*)_$(corner).lib)

build/doc/%.png: build/gds/%.gds scripts/render_layout.py
	$(PYTHON_EXE) scripts/render_layout.py $< $@

datasheets: $(DATASHEETS) $(PICTURES)

# The block, placed and routed by OpenROAD-flow-scripts in build/block/orfs; signoff reads the
# final database, GDS and parasitics from build/block/
BLOCK_RESULTS := build/block/orfs/results/ihp-sg13g2/hr_block/base
BLOCK := $(foreach ext,odb gds spef v sdc,build/block/6_final.$(ext))

$(BLOCK) &: block/hr_block.v block/hr_block.sdc block/config.mk block/hr_cells.mk $(wildcard block/*ratioed*.tcl block/cts_*.tcl) \
        $(GDS) $(LEF) $(LIBS)
	rm -rf build/block
	mkdir -p build/block/orfs
	$(MAKE) -C build/block/orfs -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	    HR_ROOT=$(CURDIR) WORK_HOME=$(CURDIR)/build/block/orfs NUM_CORES=$$(nproc) \
	    > build/block/orfs.log 2>&1 || { tail -40 build/block/orfs.log; exit 1; }
	cp $(foreach ext,odb gds spef v sdc,$(BLOCK_RESULTS)/6_final.$(ext)) build/block/

# Period margin and hold at each corner, with every path into a sampler in paths_CORNER.csv
BLOCK_STA := $(CORNERS:%=build/block/sta_%.txt)

$(BLOCK_STA): build/block/sta_%.txt: $(BLOCK) block/sta.tcl block/sta_procs.tcl build/lib/hr_cells_ratioed_%.lib
	SIGNOFF_CORNER=$* openroad -no_init -exit block/sta.tcl > $@.tmp 2>&1 || { cat $@.tmp; exit 1; }
	mv $@.tmp $@
	grep ' = ' $@

# signoff refuses the block bench's figures, since the command reads no cell netlist, so the
# locked block rows are judged here until it takes them (signoff/pending)
block: $(BLOCK) $(BLOCK_STA)
	$(PYTHON_EXE) scripts/block_rows.py

# gcd, the design that OpenROAD-flow-scripts installs for ihp-sg13g2, run with the recipe of the
# README's "Using the cells in an ORFS design" appended to its config.mk as the README gives it
EXAMPLE_DESIGN := $(FLOW_HOME)/designs/ihp-sg13g2/gcd
EXAMPLE_RESULTS := build/example/orfs/results/ihp-sg13g2/gcd/base
EXAMPLE := $(foreach ext,odb gds v sdc spef,build/example/6_final.$(ext))

build/example/config.mk: README.md $(EXAMPLE_DESIGN)/config.mk
	mkdir -p build/example
	sed -n '/^## Using the cells in an ORFS design/,/^## /p' README.md \
	    | sed -n '/^```make$$/,/^```$$/p' | sed '1d;$$d' > $@.recipe
	grep -q 'hr_cells.mk' $@.recipe || { echo "README.md: no recipe found under 'Using the cells in an ORFS design'"; exit 1; }
	{ echo "# Generated by make example from $(EXAMPLE_DESIGN)/config.mk and the recipe of README.md; do not edit"; \
	  cat $(EXAMPLE_DESIGN)/config.mk; echo; cat $@.recipe; } > $@.tmp
	rm $@.recipe
	mv $@.tmp $@

$(EXAMPLE) &: build/example/config.mk block/hr_cells.mk $(wildcard block/*ratioed*.tcl block/cts_*.tcl) \
        $(wildcard views/lef/*.lef views/lib/*.lib) $(GDS)
	rm -rf build/example/orfs $(EXAMPLE)
	mkdir -p build/example/orfs
	$(MAKE) -C build/example/orfs -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/build/example/config.mk \
	    HR_ROOT=$(CURDIR) WORK_HOME=$(CURDIR)/build/example/orfs NUM_CORES=$$(nproc) \
	    > build/example/orfs.log 2>&1 || { tail -40 build/example/orfs.log; exit 1; }
	cp $(foreach ext,odb gds v sdc spef,$(EXAMPLE_RESULTS)/6_final.$(ext)) build/example/

# our cells in the final netlist, the router's violations, the slack at typ_1p20V_25C with the
# SPEF, and the worst setup path in build/example/worst_path.txt
build/example/figures.txt: $(EXAMPLE) block/example_sta.tcl block/sta_procs.tcl $(wildcard views/lib/*.lib)
	openroad -no_init -exit block/example_sta.tcl > $@.log 2>&1 || { cat $@.log; exit 1; }
	grep -E '^[a-z_ ]+[a-z0-9_]* = |^worst setup path' $@.log > $@.tmp
	mv $@.tmp $@

# signoff judges the routed example's decks; the design's own checks have no specification of ours
example: build/example/figures.txt
	signoff run signoff/example.toml --only drc,lvs
	cat build/example/figures.txt

# The fault study: the paper's faults in every checker at both corners, one run folder each,
# and the document made from their records
FAULT_RUNS := $(foreach cell,$(CHECKERS),$(foreach corner,$(CORNERS),build/study/faults/$(cell)_$(corner)))
BRIDGE_RUNS := $(foreach cell,$(CHECKERS),$(foreach corner,$(CORNERS),build/study/bridge/$(cell)_$(corner)))
QCRIT_RUNS := $(foreach cell,$(CELLS),$(foreach corner,$(CORNERS),build/study/qcrit/$(cell)_$(corner)))
QCRIT_RECORDS := $(QCRIT_RUNS:%=%/qcrit.json)
SPACING := $(CELLS:%=build/study/spacing/%.json)
STUDY_DOCS := build/doc/faults.md build/doc/bridging.md build/doc/qcrit.md build/doc/comparison.md

build/doc/faults.md: $(CHECKERS:%=build/extracted/%.spice) $(foreach cell,$(CHECKERS),cells/$(cell)/$(cell).toml) \
        tests/fixtures/paper_fault_classes.toml signoff/hrcells.limits.toml $(HRCELLS)
	rm -rf build/study/faults
	mkdir -p build/study
	for cell in $(CHECKERS); do \
	    for corner in $(CORNERS); do \
	        echo "hrcells faults $$cell $$corner"; \
	        $(HRCELLS) faults --cell $$cell --corner $$corner --netlist build/extracted/$$cell.spice \
	            --dir build/study/faults/$${cell}_$$corner 2> build/study/faults_$${cell}_$$corner.log || \
	            { cat build/study/faults_$${cell}_$$corner.log; exit 1; }; \
	    done; \
	done
	$(HRCELLS) faults-doc $(FAULT_RUNS:%=--run %) --out $@

# The bridging sweep: every distinct net pair of each checker at both corners, inputs through kit inverters
build/doc/bridging.md: $(CHECKERS:%=build/extracted/%.spice) $(foreach cell,$(CHECKERS),cells/$(cell)/$(cell).toml) \
        tests/fixtures/paper_bridging.toml signoff/hrcells.limits.toml $(HRCELLS)
	rm -rf build/study/bridge
	mkdir -p build/study
	for cell in $(CHECKERS); do \
	    for corner in $(CORNERS); do \
	        echo "hrcells bridge $$cell $$corner"; \
	        $(HRCELLS) bridge --cell $$cell --corner $$corner --netlist build/extracted/$$cell.spice \
	            --dir build/study/bridge/$${cell}_$$corner 2> build/study/bridge_$${cell}_$$corner.log || \
	            { cat build/study/bridge_$${cell}_$$corner.log; exit 1; }; \
	    done; \
	done
	$(HRCELLS) bridging-doc $(BRIDGE_RUNS:%=--run %) --out $@

# Critical charge of every diffusion node of the four cells at both corners, one ngspice session
# of searches per cell and corner, and the spacing of the diffusions of each drawn cell
define qcrit_run
build/study/qcrit/$(1)_$(2)/qcrit.json: build/extracted/$(1).spice cells/$(1)/$(1).toml cells/$(1)/$(1).cdl \
        signoff/hrcells.limits.toml $(HRCELLS)
	rm -rf build/study/qcrit/$(1)_$(2)
	mkdir -p build/study/qcrit
	$(HRCELLS) qcrit --cell $(1) --corner $(2) --netlist build/extracted/$(1).spice --jobs 1 \
	    --dir build/study/qcrit/$(1)_$(2) > build/study/qcrit_$(1)_$(2).txt 2> build/study/qcrit_$(1)_$(2).log || \
	    { cat build/study/qcrit_$(1)_$(2).log; exit 1; }
	sed 's/^/hrcells qcrit $(1) $(2): /' build/study/qcrit_$(1)_$(2).txt
endef
$(foreach cell,$(CELLS),$(foreach corner,$(CORNERS),$(eval $(call qcrit_run,$(cell),$(corner)))))

build/study/spacing/%.json: cells/$$*/$$*.cdl cells/$$*/$$*.toml tech/sg13g2_row.toml $(HRCELLS)
	mkdir -p $(@D)
	$(HRCELLS) spacing --cell $* --out $@ > $@.txt
	sed 's/^/hrcells spacing $*: /' $@.txt

# The searches run side by side, one session per core.
build/doc/qcrit.md: $(EXTRACTED) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).toml) signoff/hrcells.limits.toml \
        $(SPACING) $(HRCELLS)
	start=$$SECONDS; $(MAKE) --no-print-directory -j$$(nproc) $(QCRIT_RECORDS); \
	    echo "hrcells qcrit: $(words $(QCRIT_RECORDS)) runs in $$((SECONDS - start)) s on $$(nproc) cores"
	$(HRCELLS) qcrit-doc $(QCRIT_RUNS:%=--run %) $(SPACING:%=--spacing %) --out $@

# Kit compositions of each cell's function (hrcells compose), their kit cells extracted by signoff,
# and one bench of delay, energy and static current per cell or composition and corner. The
# compositions' critical charge runs with our cells' searches, strikes pruned by the logic pass.
COMPOSE_DIRS := $(CELLS:%=build/study/compose/%)
COMPOSITIONS := $(COMPOSE_DIRS:%=%/composition.json)
KIT_NETLISTS := build/study/compose/kit
SUBJECTS := cell composition
MEASURE_RUNS := $(foreach cell,$(CELLS),$(foreach subject,$(SUBJECTS),$(foreach corner,$(CORNERS),build/study/measure/$(cell)_$(subject)_$(corner))))
MEASURE_RECORDS := $(MEASURE_RUNS:%=%/measure.json)
COMPOSITION_QCRIT := $(foreach cell,$(CELLS),$(foreach corner,$(CORNERS),build/study/qcrit/$(cell)_composition_$(corner)/qcrit.json))
BLOCK_PERIOD := $(shell sed -n 's/^set clk_period //p' block/hr_block.sdc)
liberty_of = build/lib/hr_cells_$(if $(filter $(1),$(RATIOED)),ratioed_)typ_1p20V_25C.lib

build/study/compose/%/composition.json: $$(call liberty_of,$$*) cells/$$*/$$*.toml $(HRCELLS)
	rm -rf $(@D)
	$(HRCELLS) compose --cell $* --from $(call liberty_of,$*) --dir $(@D) | sed 's/^/hrcells compose $*: /'

$(KIT_NETLISTS)/extracted.txt: $(COMPOSITIONS)
	rm -rf $(KIT_NETLISTS)
	mkdir -p $(KIT_NETLISTS)
	sort -u $(COMPOSE_DIRS:%=%/cells.txt) > $(KIT_NETLISTS)/cells.txt
	signoff extract $(SIGNOFF_CONFIG) $$(cat $(KIT_NETLISTS)/cells.txt) --to $(KIT_NETLISTS) \
	    --out build/study/compose/extract > $(KIT_NETLISTS)/extract.log 2>&1 || { cat $(KIT_NETLISTS)/extract.log; exit 1; }
	for cell in $$(cat $(KIT_NETLISTS)/cells.txt); do test -s $(KIT_NETLISTS)/$$cell.spice; done
	cp $(KIT_NETLISTS)/cells.txt $@

# cell, subject, corner, folder under build/study, and options of the bench's point
define measure_run
build/study/$(4)/$(1)_$(2)_$(3)/measure.json: build/extracted/$(1).spice build/lef/$(1).lef cells/$(1)/$(1).toml \
        cells/$(1)/$(1).cdl block/hr_block.sdc signoff/hrcells.limits.toml $(HRCELLS) \
        $(if $(filter composition,$(2)),build/study/compose/$(1)/composition.json $(KIT_NETLISTS)/extracted.txt)
	rm -rf build/study/$(4)/$(1)_$(2)_$(3)
	mkdir -p build/study/$(4)
	$(HRCELLS) measure --cell $(1) --corner $(3) --period $(BLOCK_PERIOD) --jobs 1 --dir build/study/$(4)/$(1)_$(2)_$(3) \
	    $(if $(filter composition,$(2)),--composition build/study/compose/$(1)/composition.json --kit-netlists $(KIT_NETLISTS)) $(5) \
	    > build/study/$(4)_$(1)_$(2)_$(3).txt 2> build/study/$(4)_$(1)_$(2)_$(3).log || \
	    { cat build/study/$(4)_$(1)_$(2)_$(3).log; exit 1; }
	sed 's/^/hrcells measure $(1) $(2) $(3)$(if $(5), $(5)): /' build/study/$(4)_$(1)_$(2)_$(3).txt
endef
$(foreach cell,$(CELLS),$(foreach subject,$(SUBJECTS),$(foreach corner,$(CORNERS),$(eval $(call measure_run,$(cell),$(subject),$(corner),measure)))))

# The point of hr_maj3_x1's B fall to Y fall arc on the worst setup path of gcd in `make example`,
# from OpenSTA on the routed design and its SPEF. The cell and its composition are measured there
# too, for the arc's own section of the comparison. The figures are copied from build/example/
# worst_path.txt, and tests/cli/test_example.py fails when the path no longer shows them.
PATH_CELL := hr_maj3_x1
PATH_CORNER := typ_1p20V_25C
PATH_PIN := B
PATH_EDGE := fall
PATH_TRANSITION_PS := 68.8
PATH_LOAD_FF := 22.6
PATH_OPTIONS := --transition $(PATH_TRANSITION_PS) --load-ff $(PATH_LOAD_FF)
PATH_RECORDS := $(SUBJECTS:%=build/study/path/$(PATH_CELL)_%_$(PATH_CORNER)/measure.json)
$(foreach subject,$(SUBJECTS),$(eval $(call measure_run,$(PATH_CELL),$(subject),$(PATH_CORNER),path,$(PATH_OPTIONS))))

define composition_qcrit_run
build/study/qcrit/$(1)_composition_$(2)/qcrit.json: build/study/compose/$(1)/composition.json $(KIT_NETLISTS)/extracted.txt \
        cells/$(1)/$(1).toml cells/$(1)/$(1).cdl signoff/hrcells.limits.toml $(HRCELLS)
	rm -rf build/study/qcrit/$(1)_composition_$(2)
	mkdir -p build/study/qcrit
	$(HRCELLS) qcrit --cell $(1) --corner $(2) --composition build/study/compose/$(1)/composition.json \
	    --kit-netlists $(KIT_NETLISTS) --jobs 1 --dir build/study/qcrit/$(1)_composition_$(2) \
	    > build/study/qcrit_$(1)_composition_$(2).txt 2> build/study/qcrit_$(1)_composition_$(2).log || \
	    { cat build/study/qcrit_$(1)_composition_$(2).log; exit 1; }
	sed 's/^/hrcells qcrit $(1) composition $(2): /' build/study/qcrit_$(1)_composition_$(2).txt
endef
$(foreach cell,$(CELLS),$(foreach corner,$(CORNERS),$(eval $(call composition_qcrit_run,$(cell),$(corner)))))

# The benches run side by side, one session per core; the report reads their records only.
build/doc/comparison.md: $(COMPOSITIONS) build/doc/qcrit.md build/doc/faults.md build/doc/bridging.md \
        tests/fixtures/paper_table3.toml $(HRCELLS)
	start=$$SECONDS; $(MAKE) --no-print-directory -j$$(nproc) $(MEASURE_RECORDS) $(PATH_RECORDS) $(COMPOSITION_QCRIT); \
	    echo "hrcells measure and composition qcrit: $(words $(MEASURE_RECORDS) $(PATH_RECORDS) $(COMPOSITION_QCRIT)) runs in $$((SECONDS - start)) s on $$(nproc) cores"
	$(HRCELLS) report $(CELLS:%=--cell %) $(CORNERS:%=--corner %) --study build/study \
	    --path-cell $(PATH_CELL) --path-corner $(PATH_CORNER) --path-pin $(PATH_PIN) --path-edge $(PATH_EDGE) --out $@

build/doc/comparison.png: build/doc/comparison.md scripts/comparison_plot.py
	$(PYTHON_EXE) scripts/comparison_plot.py --out $@ $(MEASURE_RECORDS)

study: $(STUDY_DOCS) build/doc/comparison.png

# Committed views are written here and nowhere else.
views: edge lef lib verilog datasheets study kitref
	mkdir -p views/lef views/lib views/verilog doc/datasheets
	cp $(LEF) views/lef/
	cp $(LIBS) $(RECORDS) views/lib/
	cp $(VERILOG) views/verilog/
	cp $(DATASHEETS) doc/datasheets/
	cp $(STUDY_DOCS) build/doc/kitref.md doc/
	cp build/edge/driver_edge.json views/
	# copied only when it differs, since every Liberty follows its time stamp
	cmp -s build/edge/driver_edge.toml $(DRIVER_EDGE) || cp build/edge/driver_edge.toml $(DRIVER_EDGE)
	$(PYTHON_EXE) scripts/stale_liberty_patch.py

test: deps tool extract block example $(KIT_CELLS:%=build/extracted/%.spice)
	cmake --build build/cmake -j$$(nproc) --target unit_tests
	ctest --test-dir build/cmake --output-on-failure
	$(PYTHON_EXE) -m pytest -q tests/readback tests/cli

# Benchmark: whole hrcells runs, then one arc characterised in batched sessions against one
# ngspice process per table point, both on one worker
bench: tool extract
	mkdir -p build/bench
	for step in gds lef; do \
	    total=0; least=0; \
	    for run in $$(seq $(BENCH_RUNS)); do \
	        start=$$(date +%s%N); \
	        $(HRCELLS) $$step --cell $(BENCH_CELL) --out build/bench/$(BENCH_CELL).$$step >/dev/null; \
	        elapsed=$$(( $$(date +%s%N) - start )); \
	        total=$$(( total + elapsed )); \
	        if (( least == 0 || elapsed < least )); then least=$$elapsed; fi; \
	    done; \
	    awk -v step=$$step -v cell=$(BENCH_CELL) -v runs=$(BENCH_RUNS) -v total=$$total -v least=$$least \
	        'BEGIN { printf "hrcells %s %s: mean %.2f ms, min %.2f ms over %d runs\n", step, cell, total / runs / 1e6, least / 1e6, runs }'; \
	done | tee build/bench.txt
	for mode in batched per-point; do \
	    flag=$$([[ $$mode == per-point ]] && echo --per-point || true); \
	    printf 'char %s, pin %s of %s: ' $$mode $(BENCH_PIN) $(BENCH_CELL); \
	    $(HRCELLS) char --cell $(BENCH_CELL) --corner $(VERILOG_CORNER) --pin $(BENCH_PIN) --jobs 1 $$flag \
	        --out build/bench/char.lib --run-dir build/bench/char_$$mode 2>/dev/null; \
	done | tee -a build/bench.txt

clean:
	rm -rf build

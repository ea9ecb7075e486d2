# hr_cells

hr_cells is a cell library and a C++ tool, `hrcells`, for the IHP SG13G2 process. We use it to compare ratioed threshold gates with static CMOS as on-line checkers and voters, on real layout and after extraction. Each cell is drawn by our own geometry core from its CDL netlist (written in cells/, not generated), its description and the row template, and signed off with `signoff`.

So far the library contains four cells, all in the kit's CoreSite rows (3.78 um high):

| cell | function | sites | area um2 | output |
|---|---|---|---|---|
| hr_maj3_x1 | static mirror majority of A, B and C | 8 | 14.515 | Y, full swing |
| hr_thr2of3_x1 | 2-of-3 threshold voter, Y = !(CLK + A + B + C >= 3), valid while CLK is high | 7 | 12.701 | Y, ratioed, 0.39 to 0.72 V at worst |
| hr_chk1of4_x1 | 1-out-of-4 checker, Q = !(CLK + W >= 2) with W the inputs X1 to X4 at 1 | 8 | 14.515 | Q, ratioed, 0.31 to 0.81 V at worst |
| hr_chk2of4_x1 | 2-out-of-4 checker, Q = !(CLK + W >= 3) | 8 | 14.515 | Q, ratioed, 0.39 to 0.72 V at worst |

Each cell has a datasheet in doc/datasheets/. hr_thr2of3_x1 is the ratioed rival of hr_maj3_x1. The checkers give Q = 1 while CLK is low and Q = 0 while CLK is high for a code word (W = m), (1, 1) for a word of lower weight and (0, 0) for one of higher weight. Every ratioed output is meant for the D input of a kit flop such as sg13g2_dfrbp_1, not for a static gate. The release cells are listed in signoff/pending until they are drawn. Areas are those of `signoff run` at commits ebe8d8b and 3203249.

The ratioed levels in the table are sized and held at typ_1p20V_25C and slow_1p08V_125C only, the two corners of the specification, and "at worst" means the worse of those two. A ratioed stage compares a PMOS current with an NMOS current. The tt and ss corners move both currents together, but the kit's skewed process corners (sf and fs) move their ratio. At those corners, and with fast transistors at 125 C, a ratioed level can fall inside the flop's VIL to VIH band, and reads there can fail.

Every W and L in a schematic must lie inside the kit's limits for its model (nmos_minW, nmos_maxL and so on in the sg13g2_tech.json of the kit's PCell library). `hrcells gds` and `hrcells lef` refuse any other size and name the device and its line. A length written without a unit is read in metres, as SPICE reads it, so w=0.60 is refused.

## Sizing threshold stages

`hrcells size --m M --n N` measures KP and Vt of sg13_lv_nmos and sg13_lv_pmos and the D-input band of sg13g2_dfrbp_1 at every corner of the specification, solves relations (6) and (7) of the threshold-checker paper for pmm and pm1, and simulates the stage with m - 1, m and m + 1 inputs on in both CLK phases. doc/sizing.md explains the method and the results. The command exits with status 1 and a "window empty" line when a window is empty or a level does not clear the band.

`hrcells window --cell CELL` is the window bench of a ratioed cell. signoff runs it once for each corner and mismatch sample, as the bench window_CELL, on the netlist it extracted. It reads all 2^n input words in both CLK phases on one instance of the cell, sweeps the D input of sg13g2_dfrbp_1 in the same sample, and prints margin_mv (the least distance from any read to the flop's VIL to VIH band), vol_v, voh_v, vil_v and vih_v. Outside signoff, `--header`, `--netlist`, `--dir` and `--vdd` stand in for its environment.

## Timing views

`hrcells char --cell CELL --corner CORNER --out FILE` characterises cells on the netlists that `signoff extract` writes (build/extracted/NAME.spice) and writes NLDM Liberty. `make lib` runs it at both corners for the full-swing cells (so far hr_maj3_x1) into build/lib/hr_cells_CORNER.lib, and for the ratioed cells into build/lib/hr_cells_ratioed_CORNER.lib.

The units, thresholds and table index are read from the kit's Liberty of the same corner. Delays are taken at 50% of VDD, slews from 20% to 80%, times in ns and loads in pF. Each delay, transition and energy table is 7 by 7, on the kit's TIMING_DELAY_7x7ds1 index (0.0186 to 2.5074 ns and 0.001 to 0.3 pF). The input is the edge of a kit inverter (below), stretched so that its 20% to 80% time is the index value, and the load is a capacitor. No index point was added to the kit's seven, because for hr_maj3_x1 the arcs check of `signoff run` at commit 34c3e47 compared one grid point of each table and reported no sharp bend.

| corner | process | VDD | temperature | kit library |
|---|---|---|---|---|
| typ_1p20V_25C | tt | 1.20 V | 25 C | sg13g2_stdcell_typ_1p20V_25C.lib |
| slow_1p08V_125C | ss | 1.08 V | 125 C | sg13g2_stdcell_slow_1p08V_125C.lib |

The arcs come from the cell's function. For each input, every state of the other inputs in which the output follows it is a side state (for hr_maj3_x1 and input A, B&!C and !B&C). Each side state is screened at the two corners of the table, and the full table is run for the state that is slowest on either output edge at either point, so usually one. Where two states share that, both are run and each table point takes the slower one with its own slew and energy. One ngspice session runs all 49 points of one side state, each point one transient with the input rising and then falling. The session sizes each point's time step and hold time from the point before it, so the output is settled before the second edge. Every session has its own folder under build/char/CORNER/ with `set num_threads=1`, and the worker pool runs one session per core.

| figure | how it is measured |
|---|---|
| cell_rise, cell_fall | 50% of the input to 50% of the output |
| rise_transition, fall_transition | 20% to 80% of the output |
| rise_power, fall_power | supply energy of the edge, less the static power of the state before the input's 50% crossing and of the state after it and, for a rising output, the load's CV^2 |
| rise_capacitance, fall_capacitance | charge into the input over its edge, over VDD, at the middle transition point (0.3294 ns from 20% to 80%) and 0.001 pF in the slowest state |
| 50% to VIH, 50% to VIL | from the output's 50% crossing to the sg13g2_dfrbp_1 band, in the record beside the Liberty |
| leakage_power | static power from every source in each of the 2^n input states, with `when`; cell_leakage_power is their mean |
| area | the LEF SIZE |

A measurement that ngspice does not return, a failed session or a garbled line stops char with the arc and the table point named, and nothing is written. char prints the sessions, transients and time of each corner, which CI shows in its liberty stage.

### The input edge

Our cells sit in blocks driven by kit cells, so char drives every input with the output edge of a kit inverter rather than a straight ramp. `hrcells edge` (run by `make edge`) simulates, at each corner of the specification, a chain of four sg13g2_inv_1 from the kit's SPICE netlist: a 50 ps ramp drives the first, and the second, which drives the third, gives the edge. It samples that output at 0.1 ps, takes each share of the swing at its last crossing below 50% and its first above (so the kick through the Miller capacitance before the edge is passed over), and normalises time to the edge's own 20%-to-80% time from its 0.2% point, which counts as share 0, to its 99.8% point, which counts as share 1. It writes the table to signoff/driver_edge.toml, which signoff/hrcells.toml and signoff/kitref.toml include as `[models] waveform`, so the arcs check drives the same edge, and every edge it measured to views/driver_edge.json. Both are generated files, committed, and held equal to their rebuilt twins by the rebuilt check. The table is the kit inverter's falling output edge, turned to rise and averaged over the two corners; its 50%-to-99% time is 2.63 of its 20%-to-80% time, where a straight ramp takes 0.83.

| corner | edge | 20% to 80% | 50% to 99% | ratio |
|---|---|---|---|---|
| typ_1p20V_25C | rising | 20.80 ps | 65.59 ps | 3.15 |
| typ_1p20V_25C | falling | 17.63 ps | 46.30 ps | 2.63 |
| slow_1p08V_125C | rising | 30.86 ps | 99.86 ps | 3.24 |
| slow_1p08V_125C | falling | 27.47 ps | 72.24 ps | 2.63 |

(`make edge` at commit ecb06c9, views/driver_edge.json.) The rising edge's tail is longer. The mean of the rising and falling edges at both corners was tried first, in a run of `make kitref`'s recipe before commit ecb06c9 that was not kept: it put 78 slew entries at typ_1p20V_25C and 132 at slow_1p08V_125C of the kit's cells more than 8% over the kit's Liberty, against 12 and 31 with the falling edge alone (doc/kitref.md), so the kit's tables were made with an edge whose tail is shorter than our inverter's rising one. tests/cli/test_edge.py times both edges at typ_1p20V_25C in a second ngspice run with its own step and measure statements, within 2%.

char stretches the edge so that it takes each table point's input transition between the library's slew thresholds, and turns it upside down for the falling input. With the ratioed library's thresholds of 40% and 55% a rising input passes them at shares 0.40 and 0.55 of the edge and a falling one at 0.45 and 0.60, so the two are stretched apart, as signoff's arcs check stretches them (read from its decks in build/signoff/NAME/models/CELL/CORNER/). The Liberty's second comment line gives the table and the rule. A table that is missing, garbled, not increasing in time and share, or does not run from share 0 to 1 stops char with the file named.

The edge costs time: a point's input has 35 PWL points instead of 5, each a breakpoint of the transient, and the edge is 5.3 of its 20%-to-80% times long against 1.7 for a ramp, which lengthens every hold. With no other change, `hrcells char` of hr_maj3_x1 at typ_1p20V_25C took 25% longer on two cores (64.9 s against 52.0 s at commit 631ae4b), and the liberty stage of .ci/run took 532 s on two cores at commit fcee410, over its budget of 8 minutes (393 s with the ramp at commit 1b1d3f1). Three changes brought it back, each compared with the tables it replaced:

- A third of the edge's length is its last 1%, so the output's settling time is counted from the input's 99% point, while the hold still covers the whole edge.
- The time step resolves the input's 20%-to-80% time in twelve steps. With the ratioed library's thresholds of 40% and 55%, that is 4.2 of its transitions, where twelve steps across the transition itself had been kept; every delay and slew of the ratioed library moved by at most 2.9% (typ_1p20V_25C) and 2.6% (slow_1p08V_125C) of the arcs check's allowance of 5% or 2 ps.
- The screen's point at the largest transition and load took its time step from the quickest output of the point before it, at the least transition and load, and ran about 39,000 time points in each screen session of the ratioed library at typ_1p20V_25C. It now takes the step of its own input edge. The Liberty of the ratioed cells at typ_1p20V_25C moved by at most 0.02% of the allowance, and the screen delays in char's record by at most 5.1% of it. One state of hr_chk2of4_x1's X1 arc, equal in delay to another by symmetry, changed places with it at the screen, so one more table is run at each corner.

Run side by side on two cores each on the development machine, the ratioed library at typ_1p20V_25C then took 114.4 s against 186.9 s with the ramp at commit 631ae4b, and hr_maj3_x1 57.4 s against 56.3 s. With the new edge the ratioed library at slow_1p08V_125C runs 86 sessions and 1104 transients, against 80 and 810 with the ramp, because more side states came out slowest at a screened point and so have their tables run. The arcs check of `signoff run signoff/hrcells.toml` passes 377 of 377 items with the edge against 521 of 521 with the ramp; the difference is in the items at sharp bends of the tables, 84 for each of delay and slew against 156, which signoff picks from the tables' shape.

### The kit's cells against the kit's Liberty

`make kitref` holds char against the kit. It has signoff extract sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor2_1 and sg13g2_a21oi_1 from the kit's layout with wiring capacitance (`parasitics = "c"`, the netlist that signoff simulates for them), characterises them with `hrcells char --kit-cells` into build/kitref/sg13g2_kitref_CORNER.lib at both corners, and runs `signoff run signoff/kitref.toml` (kind models: logic, liberty, arcs and the reference check, whose median error of delays and slews against the kit's tables must be at most 10%). With `--kit-cells`, char reads each cell's function and pin directions from the kit's Liberty of the corner and its port order from the kit's CDL, at run time, and its area from the kit's LEF; nothing of the kit is copied into the project. The kit's loads jump from 1 fF to 23.4 fF, and the arcs check's point between them was up to 11% off the tables' interpolation, so `--add-load 0.006` adds a load there; the kit's own grid points are all kept. The same recipe characterises the cells with a straight ramp (tests/cases/char/ramp_edge.toml) into build/kitref_ramp/, runs the reference check on those, and scripts/kitref_deviation.py writes doc/kitref.md from signoff's reference tables of both runs.

Deviation of our tables from the kit's, ours less the kit's over the kit's, at the 49 points of the kit's grid in the 8 arcs of the four cells (784 entries a figure), from `make kitref` at commit a077812 (doc/kitref.md):

| input edge | corner | figure | median | median of the size | worst | beyond 8% |
|---|---|---|---|---|---|---|
| straight ramp | typ_1p20V_25C | delay | -3.85% | 4.33% | -15.4% (sg13g2_nor2_1 A cell_fall, 0.0186 ns, 1 fF) | 139 |
| straight ramp | typ_1p20V_25C | slew | -2.71% | 3.51% | -18.8% (sg13g2_a21oi_1 B1 fall_transition, 0.174 ns, 39 fF) | 191 |
| straight ramp | slow_1p08V_125C | delay | -3.75% | 3.99% | -13.9% (sg13g2_nor2_1 A cell_fall, 0.0186 ns, 1 fF) | 134 |
| straight ramp | slow_1p08V_125C | slew | -1.04% | 1.86% | -19.5% (sg13g2_a21oi_1 B1 fall_transition, 1.263 ns, 180 fF) | 166 |
| kit inverter's edge | typ_1p20V_25C | delay | -0.54% | 1.54% | +11.7% (sg13g2_nand2_1 A cell_rise, 2.5074 ns, 1 fF) | 15 |
| kit inverter's edge | typ_1p20V_25C | slew | +0.12% | 1.84% | +18.5% (sg13g2_nand2_1 A rise_transition, 0.0186 ns, 1 fF) | 12 |
| kit inverter's edge | slow_1p08V_125C | delay | +0.18% | 1.22% | +10.0% (sg13g2_nand2_1 A cell_rise, 0.0186 ns, 1 fF) | 5 |
| kit inverter's edge | slow_1p08V_125C | slew | +0.69% | 1.58% | +19.6% (sg13g2_nand2_1 A rise_transition, 0.0186 ns, 1 fF) | 31 |

The reference check itself reported medians of 1.88% at typ_1p20V_25C and 1.62% at slow_1p08V_125C over all 1792 entries with the kit inverter's edge, the added load included. Our aim, a median of the size within 2% and no entry beyond 8%, holds for the medians and not for 63 entries, which doc/kitref.md lists. Their causes, read from that list:

- All 27 entries at typ_1p20V_25C and 17 of the 36 at slow_1p08V_125C lie at the least load, 1 fF, where the cell's output edge is as quick as the input's and follows its shape, so the edge's tail, which the kit's driver evidently lacks, moves the delay and slew most. The worst, +18.5% and +19.6%, are rising slews of sg13g2_nand2_1 at the quickest input.
- The other 19 at slow_1p08V_125C are output slews 8.1% to 9.3% over the kit's on the diagonal of the table where the output's slew is near the input's: rising ones of sg13g2_nand2_1 (12) and sg13g2_inv_1 (6), and one falling one of sg13g2_nor2_1. We have not found what the kit's characterisation does differently there; the same entries at typ_1p20V_25C are within 8%.

With the straight ramp, the error followed the place in the table, negative along the diagonal where the output slew is near the input's, as issue 21 reported for sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_a21oi_1. The kit inverter's edge takes the medians from -3.9% and -3.8% to -0.5% and +0.2% for delays.

### Ratioed cells

The outputs of hr_thr2of3_x1, hr_chk1of4_x1 and hr_chk2of4_x1 never reach 20% or 80% of VDD, so these cells go into a library of their own, build/lib/hr_cells_ratioed_CORNER.lib. Its slew thresholds are 40% and 55% of VDD on both edges, set once in the Makefile (RATIOED_SLEWS) and stated in the file. They lie inside the stated swing of every ratioed cell at both corners: 0.48 and 0.66 V at typ_1p20V_25C and 0.432 and 0.594 V at slow_1p08V_125C, against 0.39 to 0.72 V for the narrowest swing. The Liberty writer stops with the cell and corner named when a swing does not hold them. Delays stay at 50% of VDD, as in the kit. The transition index is the kit's scaled by the time that the input edge takes from 40% to 55% over its time from 20% to 80% (0.2357 for the kit inverter's edge, 0.25 for a ramp), so each index point is the same rising input edge as in the kit's library (0.004384 to 0.5909 ns from 40% to 55%).

A ratioed output can pass 50% before a slow input does, because pm1 starts to conduct before CLK reaches 50%, so some delays of this library are negative. These cells draw up to 0.92 mW of static power at typ_1p20V_25C in some input states. char takes the static power to change where the input crosses 50%, so the internal energy of a ratioed arc, which is what remains, can be negative at the larger input ramps.

Beside each Liberty, char writes a record (build/lib/LIBRARY.json) with the D-input band of sg13g2_dfrbp_1 at that corner, measured as `hrcells size` does, and for every arc and table point the time from the output's 50% crossing to VIH (rising) or VIL (falling). The block adds it to a ratioed output's arrival (design review S1).

signoff's logic check judges each ratioed output at its stated swing, the `levels` of its [[cell]] entry in signoff/hrcells.toml, and a test holds those equal to swing_v of each description.

### Verilog and datasheets

`hrcells verilog --cell CELL --lib FILE --out FILE` writes the cell's Verilog model: its function as an `assign` and a specify block whose delays are cell_rise and cell_fall at 0.0966 ns input transition and 0.0234 pF load, the second point of each index, from the typical library. `make verilog` writes build/verilog/NAME.v for every cell, and `[library] verilog` in signoff/hrcells.toml points at the committed copies in views/verilog/.

`hrcells datasheet` writes the datasheet of a cell from its description, schematic, LEF, the Liberty of both corners and char's records: function and code table, pins, area, transistor count, stated swing, and the delay, transition, energy and 50%-to-band time of every arc and the static power of every input state at both corners. `make datasheets` writes them to build/doc/datasheets/ and renders each layout with KLayout (scripts/render_layout.py) into build/doc/NAME.png, which the datasheet links but the repository does not hold. `make views` copies the datasheets to doc/datasheets/, and a [[rebuilt]] pair holds them equal to the rebuilt ones.

Both subcommands hold the Liberty to the cell's description before they write anything. Every related_pin must be an input of the cell, every input that the function depends on must have its timing arc, and the Liberty function must equal the description's over every input word. `hrcells datasheet` also holds each record to its Liberty: the record's library, voltage and temperature must be those of the Liberty beside it, its corner must be a corner of the specification (`--spec`, signoff/hrcells.limits.toml by default), and every corner must be given exactly once. `--transition` and `--load` of `hrcells verilog` must lie inside the table's index.

## The block

block/hr_block.v shows that the cells place and route in a real block. It holds two instances of every row cell, between sg13g2_dfrbp_1 flops of the kit. Input flops on the rising edge of clk drive all 28 data inputs from the block's ports. Each ratioed output is sampled twice, on the rising edge and on the falling edge through an sg13g2_inv_1, because a single-output checker gives its code word as (1, 0) over one period. hr_maj3_x1 is sampled on the rising edge only. The cells' CLK pins take clk.

| port | width | use |
|---|---|---|
| clk | 1 | the clock of the flops and of the cells' CLK pins |
| maj_in, thr_in | 6 each | inputs of the two hr_maj3_x1 and the two hr_thr2of3_x1 |
| chk1_in, chk2_in | 8 each | inputs of the two hr_chk1of4_x1 and the two hr_chk2of4_x1 |
| maj_out | 2 | hr_maj3_x1, sampled on the rising edge |
| thr_rise, chk1_rise, chk2_rise | 2 each | ratioed outputs sampled on the rising edge (the CLK-low value) |
| thr_fall, chk1_fall, chk2_fall | 2 each | ratioed outputs sampled on the falling edge (the CLK-high value) |

`make block` runs OpenROAD-flow-scripts on the ihp-sg13g2 platform with block/config.mk into build/block/orfs/, copies 6_final.odb, .gds, .spef, .v and .sdc to build/block/, and times the block at both corners. `[routed]` in signoff/hrcells.toml names the final database and GDS, and signoff's routed check runs the kit's DRC and LVS on them. block/config.mk takes the cells by the recipe that any design uses, given below under "Using the cells in an ORFS design", with HR_VIEWS set to build/ rather than views/, so that the block always routes the cells as now drawn.

We use the platform as installed. Its tapcell.tcl only cuts the rows and places no tap cell, so the wells are tied by the kit cells and by the sg13g2_fill_1 and sg13g2_fill_2 cells that fill every gap (FILL_CELLS holds fill cells only, because a kit decap cell placed after routing can break rule M1.b; see "The decap cells"). Its make_tracks.tcl has the Metal1 and Metal2 pitches of the tech LEF exchanged: it lays Metal1 tracks 0.48 um apart and Metal2 tracks 0.42 um apart, where sg13g2_tech.lef gives 0.42 um for Metal1 (horizontal) and 0.48 um for Metal2 (vertical). The router reaches our Metal1 pins from the tracks as installed, and the routed block passes the kit's DRC and LVS in signoff's routed check.

Three settings of block/hr_cells.mk keep the flow off the ratioed outputs:

- The ratioed output nets are dont_touch (block/keep_ratioed.tcl), because a buffer on them would read a level that only the flop's D input was sized for.
- The CLK to output arcs of the ratioed cells are disabled while the clock tree is built (block/cts_stop.tcl and block/cts_restore.tcl). Otherwise CTS takes the outputs for clock nets and buffers them.
- CTS runs with -no_insertion_delay.

The hooks find the ratioed instances by their masters, listed in HR_RATIOED_CELLS, and stop the flow with a message when the variable or HR_RATIOED_MASTERS (every ratioed cell of the library, which block/hr_cells.mk exports) is unset, when the list names a cell that is not ratioed or that no loaded Liberty holds, and when the design holds a ratioed cell that the list leaves out (block/ratioed_cells.tcl). In a trial route before commit 86cb315, not committed, with the default CTS took the cells' CLK pins for macro sinks and left them 0.2 ns ahead of the flops, which failed hold at the rising-edge samplers by 0.13 ns at slow_1p08V_125C (design review W7).

At commit 86cb315 the block has a die of 12,411 um2 and a core of 5,447 um2. Its 156 cells (the 8 cells under test, 42 sg13g2_dfrbp_1, 42 sg13g2_tiehi on the reset pins, 58 buffers on the ports and in the clock tree, and 6 clock inverters) cover 3,146 um2, a utilisation of 57.8%, and 660 fill cells fill the rest of the rows. On two cores `make block` took 76 s in the CI run below.

### Period margin and hold

A sampled value must settle within half a period, so the period T must exceed 2(td + ts). td is the arrival at a sampler's D input from the launching edge, through the input flops and the X pins and through the CLK pin, and ts is the sampler's setup time. block/sta.tcl (`openroad -no_init -exit block/sta.tcl` with SIGNOFF_CORNER set) reads the routed database, the SPEF and the kit's and our Liberty of the corner, and times every path into a sampler through each input pin of the cell that drives it, on both output edges. A ratioed output is read at the flop's VIH or VIL rather than at 50%, so the time from 50% to that level, looked up in char's record at the path's input transition and load, is added before the worst path is chosen (design review S1). td is the arrival less the sampler's clock latency, so margin_ns = T - 2(td + ts) is twice the least setup slack. hold_slack_ns is the least hold slack into any sampler. Every path goes into build/block/paths_CORNER.csv.

The period is 1.6 ns (block/hr_block.sdc). margin_ns is the setup margin that OpenSTA gives, and a shorter period that it allows is not one at which the block reads right. In ngspice runs of hr_block's path on transistors outside make, not committed, every read was right at 1.6 ns at slow_1p08V_125C, but below 1.6 ns the falling-edge samplers of hr_thr2of3_x1 and hr_chk2of4_x1 read code words wrong at periods that margin_ns allows. Those reads fail on the race described under hold below, not on a late output. The worst path at slow_1p08V_125C launches input A of hr_thr2of3_x1 from its flop and reaches the falling-edge sampler on a falling output.

| corner | td | ts | margin_ns | hold_slack_ns |
|---|---|---|---|---|
| typ_1p20V_25C | 0.282 ns | 0.133 ns | 0.771 | 0.031 |
| slow_1p08V_125C | 0.438 ns | 0.246 ns | 0.233 | 0.075 |

The figures are from `make block` at commit a077812, with the Liberty of the kit inverter's input edge; with the straight ramp, at commit 86cb315, td was 0.273 and 0.422 ns, the margin 0.789 and 0.271 ns and the hold slack 0.026 and 0.067 ns. The SPEF is ORFS's extraction with the platform's single RC rule set, used at both corners. Hold is judged at 50% of VDD, as OpenSTA times it: the ratioed output leaves its old level before it crosses 50%, and that part of its edge is not subtracted (design review W8).

hold_slack_ns is OpenSTA's figure at 50% and no skew budget for a ratioed output. The falling-edge sampler's read of a code word is a race. CLK falling at the cell starts the output's rise from its 0 level, and the output crosses the flop's switching point only just after the sampler's clock reaches 50%, so the flop's own internal delay keeps the read right. The kit flop's hold table, made with full-swing D edges, does not describe a D input that rises on the very edge that samples it. In the same runs at slow_1p08V_125C, with the cells' CLK pins ahead of the samplers' clock by less than hold_slack_ns, the falling-edge samplers of hr_thr2of3_x1 and hr_chk2of4_x1 read the next phase's value, so the cells' CLK pins must not lead the samplers' clock. At typ_1p20V_25C, where hold_slack_ns is smaller, no read failed in those runs, and hr_chk1of4_x1 read right at both corners.

tests/cli/test_block_sta.py checks hold_slack_ns at both corners against a second sum: for the worst hold check into each sampler on each D edge, every cell arc is looked up in its Liberty at the slew and load that OpenSTA reports, the sampler's hold time in the kit's hold table, and the wires and clock edges are taken as OpenSTA times them. The least sum must lie within 3 ps of hold_slack_ns.

The locked rows block_period_margin and block_hold read these figures from the bench `block`. signoff refuses them because the command reads no cell netlist, so they stand in signoff/pending with a 'tool:' reason, and scripts/block_rows.py, run by `make block`, judges both rows on the STA outputs against the locked limits and fails the build when one is not met.

### The worst path in ngspice

`hrcells pathsim --cell CELL` simulates the worst setup path of the slow corner at the signed-off period (design review R7). It takes the least-slack row of build/block/paths_CORNER.csv, finds the instance in the routed netlist and refuses to run when its master is not CELL. It builds a deck of kit sg13g2_dfrbp_1 launch flops, the extracted cell and both samplers, with each net's routed wire capacitance from the SPEF, and an ideal clock with 0.1 ns edges at every clock pin. The input words run through every word in binary order and then the first two again, one word per period, so the output changes on both edges. Each sampler is read just before its next capture, and a level between 20% and 80% of VDD counts as wrong. The bench block_path runs it with a project row, block_path_sampled, at slow_1p08V_125C. Run on its own, outside signoff, at commit a8c30f1 on build/extracted/hr_thr2of3_x1.spice, it read all 20 samples of dut[1].u_thr right at 1.6 ns and 5 of 20 wrong at 0.6 ns. tests/cli/test_pathsim.py makes both runs and requires the second to fail.

## Fault injection

`hrcells faults --cell CELL` injects the faults of Section III.1 of "TSC checkers for m-out-of-n codes under a realistic fault model" into a single-output checker's extracted netlist and classifies each one as the sampling flop would see it. signoff runs it at both corners as the benches faults_chk1of4 and faults_chk2of4, and `make study` runs it on build/extracted/ at both corners into build/study/faults/CELL_CORNER/ and writes doc/faults.md from the records (`hrcells faults-doc`). Outside signoff, `--corner` (or `--header` and `--vdd`), `--netlist` and `--dir` stand in for the environment.

The transistors are found by their role from their gate and diffusion nets together: nm_i has gate X_i and Q on either diffusion, pmm has its gate on VSS and pm1 on CLK. The harness stops with the cell named unless every transistor has a role and every role is found. Each fault is one ngspice session:

| class | faults | model |
|---|---|---|
| a | X_i stuck-at 0, nm_i stuck-open | input held at VSS; the drain on Q moved to a node of its own |
| b | X_i stuck-at 1, nm_i stuck-on | input held at VDD; gate moved to VDD |
| c | CLK stuck-at 0, pm1 stuck-on | CLK held at VSS; gate moved to VSS |
| d | CLK stuck-at 1, pm1 stuck-open | CLK held at VDD; drain moved |
| e | pmm stuck-on | gate moved to VSS, where it already is |
| f | pmm stuck-open | drain moved |
| g, h | Q stuck-at 0, Q stuck-at 1 | Q tied through 10 Ohm to VSS or VDD |

A moved drain gets 1 TOhm to VSS, so ngspice has a DC path. A role drawn as fingers takes each fault on every finger at once (design review R12), and each finger of pm1 or pmm is also failed alone, as our own records outside the agreement.

The bench applies the test set of Section III first, max{ceil(n/m), ceil(n/(n-m))} code words in which every input takes both values (1000, 0100, 0010 and 0001 for hr_chk1of4_x1, 1100 and 0011 for hr_chk2of4_x1), then every other word in binary order, one word per 2 ns clock period. Q drives the D input of an sg13g2_dfrbp_1 and is read 0.1 ns before each clock edge. A read is 0 below the flop's VIL, 1 above its VIH and unsafe in between, with the band swept in the fault-free session as `hrcells size` sweeps it. A fault is detected when a test word reads a safe (0,0) or (1,1). Otherwise it is undetected but code-disjoint when every non-code word still reads a safe (0,0) or (1,1) and no code word reads (0,1), and an escape when not. Both (1,0) and (0,1) are code pairs of an output that is two-rail in time, and a flop resolves an unsafe read either way, so a non-code word reads as code unless both its reads are safe and equal (R5, R15).

The paper's records are in tests/fixtures/paper_fault_classes.toml, labelled by reading each record of Section III.1. agreement_pct is the share of those records, 4n + 8 per cell, whose simulated class and pattern equal the paper's, and a record that no deck serves counts as a miss. The bench also prints escapes, pmm_on_code_disjoint, noncode_as_code and code_not_safe (the locked rows), the count of each class, finger_escapes and its sessions.

| cell | corner | agreement | miss |
|---|---|---|---|
| hr_chk1of4_x1 | typ_1p20V_25C | 23 of 24, 95.8% | pmm stuck-open reads a code pair, so it is undetected but code-disjoint, not detected (0,0) |
| hr_chk1of4_x1 | slow_1p08V_125C | 23 of 24, 95.8% | the same |
| hr_chk2of4_x1 | typ_1p20V_25C | 24 of 24, 100% | none |
| hr_chk2of4_x1 | slow_1p08V_125C | 24 of 24, 100% | none |

The figures are those of doc/faults.md, which `make study` writes from `hrcells faults --corner CORNER` on build/extracted/ and which the rebuilt check of `signoff run` holds equal to a fresh run on every landing. hr_chk1of4_x1 misses pmm stuck-open because its pm1 is two fingers, twice pmm. With pmm gone and CLK low, pm1 alone against one input leaves Q at 0.535 V at typ_1p20V_25C, inside the flop's band, so no test word reads a safe (0,0). Every non-code word still reads a safe pair, so the fault is undetected but code-disjoint, and a flop may or may not flag it. pmm stuck-on leaves the netlist as it was, so its reads are the fault-free ones. One finger of pmm of hr_chk2of4_x1 stuck-open is an escape at both corners. With two fingers left and CLK high, one input pulls Q into the band (0.535 V at typ_1p20V_25C on word 0001), so a word of weight 1 can be taken for code. It is our own record and outside the paper's list.

The planted fault chk1of4_pmm_wide gives pmm of hr_chk1of4_x1 three fingers in place of one. Every word of weight 2 then reads (1,0) at slow_1p08V_125C, and spec:chk1of4_noncode_as_code must fail.

## Resistive bridging

`hrcells bridge --cell CELL --corner CORNER --netlist build/extracted/CELL.spice --dir DIR` places a resistor between two nets of a single-output checker and sweeps it from 1 Ohm to 1 MOhm, one point per decade. Each resistance runs the fault bench of `hrcells faults` and is classified the same way. Wherever the class changes between two neighbouring resistances, the interval is bisected at its geometric midpoint until its ends are at most 10^(1/32) apart (7.5%), five steps from a decade, and a midpoint of a third class splits the interval in two. Every edge is reported as a bracket, the last resistance of the class below and the first of the class above. The threshold is the bracket where detection first stops, and an escape range is given by the brackets where it starts and ends. A sweep that is not detected at 1 Ohm says so, and one whose detection changes more than once along R is reported as not monotonic with every edge listed. `--steps` takes 5 to 20, since fewer would leave the edges coarser than the stated resolution. `make study` runs it for both checkers at both corners into build/study/bridge/ and writes doc/bridging.md beside Table II of the paper (tests/fixtures/paper_bridging.toml, labelled by reading Table II and the text below it). The figures gate nothing.

The inputs and CLK reach the cell through kit sg13g2_inv_1 cells, each fed by an ideal source. An ideal source would hold an input against any bridge to it, so X1 to VSS at 1 Ohm reads as fault-free with `--ideal-drivers` and is detected with the inverters (design review R14). The sites are the three terminal pairs of every role and every pair of inputs, reduced to the distinct net pairs they stand for: 22 for a checker with four inputs, plus VDD to VSS (pmm gate-source), which is left out as a supply short. Every bridge of one step runs in the same few ngspice sessions, one bridge switched in at a time with `alter`, so a sweep of one checker at one corner takes 284 to 305 transients in 13 sessions with `--jobs 2` (`make study` in .ci/run at commit c9f2bb9): one for the band and the bridge-free reads, then one per job in each of the six rounds (the grid and five rounds of bisection). More jobs make more, shorter sessions. `--pair NET,NET` sweeps one pair, and `--ohms R` with it simulates one resistance.

doc/bridging.md gives the thresholds. At typ_1p20V_25C most bridges of hr_chk1of4_x1 are detected up to 3 to 7 kOhm, below the 16 to 18 kOhm of Table II, and just above each threshold there is a range of resistances that escapes, where a read sits inside the flop's band. CLK to Q escapes from 1 Ohm to 1.33 to 1.43 kOhm at typ_1p20V_25C (2.37 to 2.55 kOhm at slow_1p08V_125C), the case of design review R15, because Q follows CLK and reads the code pair (0,1) on every word. At typ_1p20V_25C it is then detected again between 2.74 to 2.94 kOhm and 4.53 to 4.87 kOhm, the one sweep that is not monotonic. The test set of hr_chk2of4_x1 (1100 and 0011) never drives X1 against X2 or X3 against X4, so those bridges are not detected at 1 Ohm and escape on non-code words. A bridge from an input to CLK is not detected either, but the cell stays code-disjoint.

## Critical charge and spacing

`hrcells qcrit --cell CELL --corner CORNER --dir DIR` strikes every node of the extracted cell that owns a diffusion, the supplies aside, with a double-exponential current pulse. The rise and fall time constants are 20 ps and 500 ps, the defaults of ngspice's seegen code model. Each node is struck in every state the cell can hold, which is every input word of hr_maj3_x1 and, for a ratioed cell, the weights W = 0 to n with CLK low and high, since the stage is symmetric in its inputs. The polarity is the one that moves the node away from its level at the operating point. The least charge that carries the output past 50% of VDD is found by geometric bisection between 0.1 fC and 1000 fC, ten steps after a run at the ceiling (0.9% resolution), and a strike that the ceiling does not upset is reported as not upset. For a ratioed cell a second search gives the charge that carries the output past the far edge of the sg13g2_dfrbp_1 D-input band, because the flop reads the band and not 50%. The output drives four sg13g2_inv_1 inputs and, behind a ratioed cell, the D input of the flop.

One ngspice session finds the levels of every state, one more measures the flop's band, and every search of the cell and corner then runs in a single session, with the bisection written in ngspice's control language. hrcells replays each search from the rows that the session prints, each with ngspice's own verdict against the edge because the printed extreme has only six digits, and stops if a charge differs from the one it would have chosen or a row cannot be read. `--node` and `--state` limit a run to one strike, and `--charge FC` with them runs one plain transient and prints whether it upsets the output and the charge that the source delivered.

No strike runs until the levels session shows the circuit computing its function. In every state the output must lie within 10% of VDD of the rail the function gives for a static cell or a composition, and inside the cell's stated swing and past the flop's VIL or VIH for a ratioed output. A cell that fails (hr_maj3_x1 with its output pull-up held off reads 0.843 V where the function gives 1) stops qcrit with the state named. `--steps` must reach the stated resolution of 0.9%, which takes 10 steps from 0.1 fC to 1000 fC, so fewer are refused. measure holds the output of every word at its operating point to the same levels, and a delay at or below 0 of a full-swing cell or composition, or a supply energy at or below 0, stops it with the arc named. The ratioed cells may cross 50% before their input does, so their delays are held only above minus half the input ramp. The benches connect the kit's sg13g2_inv_1 and sg13g2_dfrbp_1 by position, so each run first checks their port order in the first netlist that defines them. The records of a composition carry its kit cells and the SHA-256 of its composition.json, and `hrcells report` refuses a record whose composition differs from the one it reads.

`hrcells spacing --cell CELL --out FILE` measures the least edge-to-edge distance between the diffusions of every pair of nets of the drawn cell. The recipes draw each diffusion strip as one Activ piece per region, which carries its net, and one piece without a net under each gate, so the spacing needs no read-back of the GDS. tests/readback/test_spacing_gds.py compares the distances with klayout.db on the GDS.

`make study` runs both on the four cells at both corners, into build/study/qcrit/CELL_CORNER/ and build/study/spacing/, and writes doc/qcrit.md from the records (`hrcells qcrit-doc`), which also lists for each pair of nets the states in which both are sensitive. The least charges, from `make study` in .ci/run on a fresh clone of commit 03b4178, where the rebuilt check held doc/qcrit.md equal to the committed one:

| cell | to 50%, typ_1p20V_25C | to 50%, slow_1p08V_125C | past the far band edge, typ | past the far band edge, slow |
|---|---|---|---|---|
| hr_maj3_x1 | 66.71 fC (n1, 001) | 42.94 fC (n2, 010) | none, full swing | none, full swing |
| hr_thr2of3_x1 | 68.54 fC (Y, w2_clk0) | 49.58 fC (Y, w3_clk0) | 109 fC (Y, w2_clk0) | 69.77 fC (Y, w2_clk1) |
| hr_chk1of4_x1 | 82.79 fC (Q, w1_clk0) | 53.28 fC (Q, w2_clk0) | 111.1 fC (Q, w1_clk0) | 69.77 fC (Q, w2_clk0) |
| hr_chk2of4_x1 | 69.16 fC (Q, w2_clk0) | 49.58 fC (Q, w3_clk0) | 109.2 fC (Q, w2_clk0) | 70.14 fC (Q, w2_clk1) |

The ratioed cells have a single struck node, their output, so no pair of nodes can be upset together. hr_maj3_x1 has six, and its least charge lies at the internal nodes n1 and n2, on the same order as the outputs of the ratioed cells. Behind the flop, a ratioed output needs 31% to 59% more charge than the 50% criterion gives.

## Comparison with the kit

Each cell is set beside the composition of sg13g2_stdcell cells that computes its Liberty function. `hrcells compose --cell CELL --dir DIR` writes the function as a Verilog module and maps it with Yosys and ABC onto the kit's typ_1p20V_25C Liberty, and keeps the mapping of least area from the kit's LEF. Ten ABC scripts are tried, each after Yosys's `synth -flatten` and again after `synth -flatten -noabc`, since the two hand ABC different networks:

| script | ABC commands |
|---|---|
| yosys default | Yosys's own |
| dch map | strash; dch; map -a; topo |
| resyn2 dch map | strash; resyn2; dch; map -a |
| sop fx dch map | strash; collapse; sop; fx; strash; dch -f; map -a |
| dc2 dch map | strash; dc2; dch -f; map -a |
| dch nf | strash; &get -n; &dch -f; &nf -R 1000; &put |
| dch amap | strash; dch -f; amap |
| deepsyn 1, 2 and 3 dch map | strash; &get -n; &deepsyn -I 1 -J 100 -S 1 (2, 3); &put; dch -f; map -a |

&deepsyn is bounded by counts (one iteration, stopped after 100 steps without a gain) and a fixed seed, never by seconds, so two runs give the same mapping. For a ratioed cell every script also runs on a counting description of its threshold function (the inputs at 1 are summed and compared with m), checked against the Liberty function in every word first. The scripts take about 10 s for a ratioed cell. composition.json lists the area, cells and time of every script. CLK of a ratioed cell is an ordinary input of its function. A mapping that uses any cell other than a combinational sg13g2_ cell of the kit, one of ours among them, is refused. The composition is checked against the function in every input word before it is written to DIR/composition.json, with the mapped netlist and its list of kit cells. `make study` extracts those kit cells with `signoff extract` into build/study/compose/kit/, and the benches assemble each composition from the extracted netlists under the same ports as our cell.

| cell | composition (`make study` at commit 15dfa79) | area |
|---|---|---|
| hr_maj3_x1 | 2 sg13g2_nand2_1, sg13g2_o21ai_1 | 23.59 um2 |
| hr_thr2of3_x1 | sg13g2_nor2_1, 2 sg13g2_nand2_1, 2 sg13g2_o21ai_1 | 39.92 um2 |
| hr_chk1of4_x1 | sg13g2_inv_1, sg13g2_nor3_1, sg13g2_nand2_1, sg13g2_o21ai_1, sg13g2_a21oi_1, sg13g2_a221oi_1 | 54.43 um2 |
| hr_chk2of4_x1 | sg13g2_a22oi_1, 2 sg13g2_nor2_1, sg13g2_o21ai_1, sg13g2_nor3_1, sg13g2_a21oi_1 | 52.62 um2 |

The area of each script in the same run, in um2, the least over the two synth front ends and, for a ratioed cell, both descriptions:

| script | hr_maj3_x1 | hr_thr2of3_x1 | hr_chk1of4_x1 | hr_chk2of4_x1 |
|---|---|---|---|---|
| yosys default | 23.59 | 39.92 | 54.43 | 59.88 |
| dch map | 23.59 | 43.55 | 61.69 | 56.25 |
| resyn2 dch map | 23.59 | 39.92 | 61.69 | 52.62 |
| sop fx dch map | 23.59 | 50.80 | 59.88 | 70.76 |
| dc2 dch map | 23.59 | 54.43 | 54.43 | 56.25 |
| dch nf | 23.59 | 43.55 | 54.43 | 59.88 |
| dch amap | 23.59 | 39.92 | 58.06 | 58.06 |
| deepsyn 1 dch map | 23.59 | 45.36 | 63.50 | 52.62 |
| deepsyn 2 dch map | 23.59 | 61.69 | 61.69 | 56.25 |
| deepsyn 3 dch map | 23.59 | 39.92 | 61.69 | 52.62 |

`hrcells measure --cell CELL --corner CORNER --period NS --dir DIR` runs the same bench on our extracted cell or, with `--composition DIR/composition.json`, on its composition. The inputs are ideal ramps of 0.1 ns between the kit's slew thresholds (20% and 80%), and the output drives four sg13g2_inv_1 inputs and, for a ratioed cell's function, the D input of sg13g2_dfrbp_1, all on a supply of their own. The bench gives:

| figure | how |
|---|---|
| delay | every arc (an input and a word of the others in which the output follows it), both edges, 50% to 50%; for a ratioed function also to the far edge of the flop's D-input band |
| static current | the supply current at the operating point of every input word, mean and worst; the output must read the function in each word |
| energy per transition | one transient through a cyclic Gray sequence of every input word, each held 2.5 ns: the supply energy less the static current of the held words and less the energy that charged the load on each rise of the output, over the transitions |
| energy per operation | the energy per transition with the mean static current drawn for one period of the block (1.6 ns, from block/hr_block.sdc) |
| area and transistors | our cell's LEF SIZE, or the sum of the kit LEF SIZE of the composition's cells, and the transistors of the extracted netlists |

`--transition PS` sets the input transition and `--load-ff FF` the total load on the output, which the bench makes up with a capacitor beside its own pins and refuses when below them. `make study` runs both subjects of hr_maj3_x1 once more at typ_1p20V_25C at the point of its slowest arc on the worst setup path of the example (PATH_TRANSITION_PS and PATH_LOAD_FF in the Makefile, read off build/example/worst_path.txt, which tests/cli/test_example.py holds them to), and `hrcells report --path-cell CELL --path-corner CORNER --path-pin PIN --path-edge EDGE` adds that arc's section to doc/comparison.md.

The critical charge of a composition comes from `hrcells qcrit --composition`, with the pulse, search and load of our cells. A node is struck only in the input words in which flipping the net of its kit cell changes the output, found by evaluating the mapped netlist with the kit's Liberty functions, and of those in the first word of each state of that kit cell's pins (design review R16). The composition swings rail to rail, so it is searched to 50% of VDD alone. The states of one node are taken in word order, and each state after the first is run once at the least charge found so far at that node. A state that this leaves alone is recorded as above the node's least, and one that it upsets is searched between the floor and that charge, so the least of each node and of the composition are exact to the resolution of a full search or finer (design review W14).

`hrcells report` reads these records and those of the fault, bridging and critical-charge studies and writes doc/comparison.md, which `make views` copies. In `make study` at commit 15dfa79, after the compositions were searched with the ten scripts, each ratioed cell was 3.1 to 3.7 times smaller than its composition and 2.6 to 4.1 times faster to 50%, with a 4% to 53% larger least critical charge. It drew 7e4 to 1e6 times the composition's static current, so at the block's period of 1.6 ns it spent 55 to 116 times its energy per operation. The smaller composition of hr_chk1of4_x1 (54.43 um2 against 63.50 um2 before) moved its ratios most: area 0.27 against 0.23, delay 0.28 against 0.24 at typ_1p20V_25C. hr_maj3_x1 beats its composition on every figure by smaller factors. `scripts/comparison_plot.py` draws build/doc/comparison.png (delay and static power against area) with matplotlib; the picture is not committed.

## Using the cells in an ORFS design

A design on the ihp-sg13g2 platform of OpenROAD-flow-scripts takes the cells with the lines below in its config.mk. HR_ROOT is the folder of this project. block/hr_cells.mk adds the committed LEF and Liberty of views/ at both corners and the GDS of build/gds/, which must first be drawn with `make gds` because it is not committed.

```make
export HR_ROOT ?= /path/to/hr_cells

# the ratioed cells that the design instantiates, for the flow hooks; empty when it has none
export HR_RATIOED_CELLS =
include $(HR_ROOT)/block/hr_cells.mk

# fill cells only: the kit's sg13g2_decap_4 breaks rule M1.b beside the kit's sg13g2_and2_1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
```

Synthesis maps the full-swing cells (hr_maj3_x1) like any kit cell. The ratioed cells, every cell of the ratioed Liberty, are always dont_use: a design instantiates them and lists them in HR_RATIOED_CELLS. The file stops make before synthesis, with the cause, when HR_ROOT is unset, a view is missing, a cell has no layout in build/gds/ or HR_RATIOED_CELLS names a cell that is not ratioed. It installs the hooks of the ratioed cells (PRE_FLOORPLAN_TCL, PRE_CTS_TCL and POST_CTS_TCL), which act on every instance of a master in HR_RATIOED_CELLS, whatever its name, and stop the flow at floorplan when the design holds a ratioed cell that the list leaves out. A design that has hooks of its own sets them before the include and sources ours from them, and the include stops when one does not. With ratioed cells it sets CTS_ARGS to run with -no_insertion_delay, and stops when a design's own CTS_ARGS lack it. The cells have no Liberty at the fast corner yet (signoff/pending), so a design that times fast_1p32V_m40C leaves them out of that corner.

Every ratioed output must go straight to the D input of a kit flop such as sg13g2_dfrbp_1, with nothing else on the net. A single-output checker is read by two flops, one on each clock edge, and the period must exceed 2(td + ts), as in hr_block. The cells' CLK pins must not lead the clock of those flops, because OpenSTA's hold slack is taken at 50% and is no skew budget for a ratioed output, and hr_block's falling-edge reads were seen to fail below 1.6 ns at periods that OpenSTA's setup check allows (see "Period margin and hold"). The time from a ratioed output's 50% crossing to the flop's VIH or VIL is in the record beside each ratioed Liberty (views/lib/hr_cells_ratioed_CORNER.json), and block/sta.tcl shows how we add it to the arrival.

### The example: gcd

`make example` runs gcd, the design that OpenROAD-flow-scripts installs for ihp-sg13g2, into build/example/ with the recipe above appended unchanged to a copy of its config.mk (build/example/config.mk, which the Makefile cuts from this README). HR_RATIOED_CELLS is empty, since gcd has no sampling flop that a ratioed output could drive. block/example_sta.tcl then reads the final database, SDC and SPEF with the typical Liberty of the kit and ours, and prints how many of our cells the final netlist holds, the router's violations after its last iteration and its antenna nets (from ORFS's 5_2_route.json), and the setup and hold slack at typ_1p20V_25C; it writes the worst setup path to build/example/worst_path.txt. `signoff run signoff/example.toml --only drc,lvs` runs the kit's DRC deck, density aside, and LVS on the routed GDS. tests/cli/test_example.py holds that at least one hr_maj3_x1 is mapped, that every layer of hr_maj3_x1 in the final GDS equals build/gds/hr_maj3_x1.gds, that the router and signoff's drc leave no violation and that both slacks are positive, and it tries block/hr_cells.mk on each input that must stop it.

| figure | gcd as installed | gcd with the recipe |
|---|---|---|
| hr_maj3_x1 in the final netlist | 0 | 13 |
| router violations, antenna nets | 0, 0 | 0, 0 |
| setup slack at typ_1p20V_25C | 0.4098 ns | 0.3325 ns |
| hold slack at typ_1p20V_25C | 0.2947 ns | 0.2988 ns |
| kit DRC deck, local rules (signoff's drc) | 1 M1.b | none |
| detailed route, CPU time | 53 s on 4 threads | 345 s on 8 threads |

Both columns are from runs of 2026-12-24 on an 8-core machine: gcd as installed by `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$FLOW_HOME/designs/ihp-sg13g2/gcd/config.mk NUM_CORES=4` with a WORK_HOME outside the project, read by block/example_sta.tcl and by signoff's drc with the files of signoff/example.toml pointed at its results; gcd with the recipe by `make example` on the tree of commit ec1ab8b. ORFS's own final report gives other slacks for the same files (0.541 and 0.408 ns of setup slack), which we have not explained; block/example_sta.tcl reads the SPEF in a fresh session, as block/sta.tcl does for hr_block. The router needed its stubborn-tiles iteration for one violation left after the third, which the design as installed cleared in the third.

signoff's lvs of the example compares the top level (5008 instances, 433 nets and 56 ports), opens, shorts and ports, and all pass. It also compares hr_maj3_x1 on its own, where the cell's NMOS bodies are the substrate and its PMOS bodies an n-well that only the neighbouring cells tie, and finds them different from the schematic's VSS and VDD; that item stands open in signoff/pending under a 'tool:' reason, and the test's equality of the cell's layout with build/gds/hr_maj3_x1.gds stands in.

#### The timing of hr_maj3_x1 on the mapped path

The worst setup path of the example runs from the flop dpath.b_reg.out[0] to the port resp_msg[15] and passes three hr_maj3_x1. In gcd as installed the same path arrives at 1.7961 ns and with the recipe at 1.9075 ns, 0.111 ns later (the session of block/example_sta.tcl with report_checks to resp_msg[15]). The kit cells in the middle of the path (a21o, a221oi and o21ai) take 0.7026 and 0.7051 ns. The difference lies in two places:

| stretch | gcd as installed | with the recipe |
|---|---|---|
| after the first xor2 | xnor2 B rise to Y rise 0.1487 ns, o21ai A2 rise to Y fall 0.1179 ns | hr_maj3_x1 C fall to Y fall 0.1600 ns, hr_maj3_x1 B fall to Y fall 0.1942 ns |
| after the last o21ai | a21oi 0.1210 ns, xor2 0.1312 ns | hr_maj3_x1 B fall to Y fall 0.1748 ns, xnor2 0.0919 ns |

The arc that made most of the loss is hr_maj3_x1 B fall to Y fall at an input transition of 68.8 ps and a load of 22.6 fF, 0.1942 ns in our Liberty, where the kit's mapping passed one inverting o21ai (0.1179 ns). Liberty and doc/comparison.md do not disagree: at that point our Liberty gives hr_maj3_x1 0.1954 ns on that arc and the kit's Liberty gives its composition (sg13g2_nand2_1, sg13g2_o21ai_1 and sg13g2_nand2_1) 0.2551 ns, both by OpenSTA with that input transition and load on a netlist of the two (a run outside make, not committed), and doc/comparison.md's "On a mapped path" measures both at the same transition and load in ngspice: 186.1 ps for hr_maj3_x1 (worst in A=0 C=1) and 229.8 ps for the composition (worst in A=1 C=0), a ratio of 0.81 (`make study` at commit ec1ab8b). hr_maj3_x1 is faster than the three kit cells that compute the same function, but it is two stages, the mirror and its output inverter, and ABC put it where the kit's mapping of the same adder went through single inverting gates. A design that needs the speed of such a path makes hr_maj3_x1 dont_use for it or sets a tighter clock for synthesis.

#### The decap cells

The platform's FILL_CELLS holds sg13g2_fill_1, sg13g2_fill_2, sg13g2_decap_4 and sg13g2_decap_8, and ORFS places them after detailed routing. In gcd as installed, with none of our cells, signoff's drc finds one M1.b marker (Metal1 space 0.18 um) at (102.67, 64.80) um: a sg13g2_decap_4 placed at x 100.80 to 102.72 um draws its Metal1 plate (100.80, 64.04 to 102.72, 66.065) up to the edge that it shares with a sg13g2_and2_1, where the router had put the Metal1 of a Via1 at x 102.755 um while the site beside it was still empty, 0.035 um away. So the kit's cells alone break M1.b: a decap cell placed into a gap after routing meets the wires that the router ran at the gap's edge. A fill cell has Metal1 only on its rails and does not. Our cells against the decap cells are clean: signoff's abutment check lays every edge of our four cells against every edge of ours and of sg13g2_nand2_1, sg13g2_dfrbpq_1, sg13g2_fill_1, sg13g2_decap_4 and sg13g2_decap_8 (library.abuts in signoff/hrcells.toml), 116 junctions in every flip, and finds no violation. The recipe keeps FILL_CELLS to the fill cells, which is what is legal after routing beside any cell.

#### Density

The kit's global density rules, AFil.g (Activ), GFil.g (GatPoly) and M1.j to M5.j (Metal1 to Metal5), are judged over the whole layout, and a design meets them at chip level. The example's GDS fails all seven under run_drc.py --density_only, with the metal fill that USE_FILL=1 of gcd's config.mk adds from Metal2 to TopMetal2, and hr_block's, which has no fill, fails them and TM1.c and TM2.c too (both run on 2026-12-24 at commit ec1ab8b). The kit's filler (libs.tech/klayout/tech/scripts/filler.py) fills Activ, GatPoly and every metal, but only inside the seal ring (the holes of layer EdgeSeal), so on a block it adds nothing. In a trial outside make, not committed, a 2 um ring on EdgeSeal drawn around gcd's die of 185.48 um and filler.py met GFil.g and M5.j, and AFil.g and M1.j to M4.j still failed. A design therefore adds the seal ring and the kit's fill to the chip and checks density there; neither make example nor make block does, and signoff's drc of both leaves density out.

## Changing a cell

`hrcells` runs from the project's root, and its default paths (cells/, tech/sg13g2_row.toml, build/extracted/{cell}.spice and so on) are relative to it. `hrcells --help` and `hrcells SUBCOMMAND --help` show every default. A change to a cell goes through these steps:

1. Edit the schematic (cells/NAME/NAME.cdl) or the description (cells/NAME/NAME.toml). The layout follows the schematic's widths and lengths, so a size is changed there and nowhere else. A threshold cell is resized with `hrcells size` first (doc/sizing.md).
2. `make gds lef` draws the cell again into build/gds/ and build/lef/.
3. `make extract` runs `signoff extract` on every cell into build/extracted/.
4. `make lib verilog datasheets` characterises both corners into build/lib/ and writes the Verilog models and datasheets.
5. `make views` copies the LEF, Liberty, char's records, Verilog and datasheets into views/ and doc/datasheets/, and writes tests/faults/stale_liberty.patch again against the new Liberty.
6. `make` routes the block and runs `signoff run`, and `make test` runs the tests. Commit the sources and views/ together, because the rebuilt check compares every committed view with the rebuilt one.

A new cell needs its two source files in cells/NAME/, a recipe in src/cells/ if no existing topology fits (library.cpp names the recipes), and these entries:

| file | entry |
|---|---|
| Makefile | the cell in CELLS, and in FULL_SWING or RATIOED |
| signoff/hrcells.toml | the cell in `[library] cells`; for a ratioed cell a `[[cell]]` entry with its `levels`, equal to swing_v of its description, and a window bench |
| block/hr_block.v | an instance between kit flops, so that the routed block uses every row cell |
| block/config.mk | a ratioed cell in HR_RATIOED_CELLS, since hr_block instantiates it (block/hr_cells.mk finds every cell by its LEF and Liberty) |
| signoff/pending | the rows that the cell closes come out, and any that it cannot meet yet go in with their reason |

## Sign-off

`signoff` is a tool the project needs. It is installed on the machine, and `signoff help` describes it. We configure it in signoff/hrcells.toml, which includes the locked specification signoff/hrcells.limits.toml and the input edge signoff/driver_edge.toml, and in signoff/kitref.toml for the kit's cells that `make kitref` characterises. The last line that `signoff run` prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. Each planted fault in tests/faults/ is a `[[fault]]` entry that `signoff run` applies to a copy of the project, which must then fail the named check. chk1of4_clk_x1_swap_layout exchanges the CLK and X1 labels of hr_chk1of4_x1 in the layout recipe and must fail lvs, because CLK acts as one more input of weight 1 and the swapped cell still computes the same function. stale_liberty raises one delay of the committed typical Liberty by 10% and must fail rebuilt. It is a patch against views/lib, so it must be made again whenever the committed Liberty changes.

The library is not signed off yet. The last line of `signoff run` in CI at commit 05a5529 was SIGNOFF OPEN, with 13 checks passing and spec open at 18 of 33 rows. `signoff run signoff/kitref.toml` in the same run ended SIGNOFF PASS. Its unmet rows are those of the cells not drawn yet (hr_chk2of4d_x1, hr_chk3of6_x1 and hr_tmrdff_x1) and the two block rows that signoff refuses to take from a bench (judged by scripts/block_rows.py instead), each in signoff/pending.

Each figure of a datasheet is checked by one of these:

| datasheet figure | check |
|---|---|
| function and code table | signoff's logic, which simulates the extracted cell against the Verilog model and the Liberty function, at the stated swing of a ratioed output |
| pins, area | signoff's lef (LEF true to the layout) and liberty (pins and area agree with the other views) |
| transistor count | signoff's lvs against the schematic that the count is read from |
| stated swing | the window benches of signoff's spec rows, and tests/cli/test_datasheet.py, which holds swing_v equal to the configured levels |
| delays, transitions, energies, capacitances and leakage | signoff's arcs, which runs fresh ngspice simulations and compares them with the Liberty |
| 50% to VIH and 50% to VIL | not re-simulated by signoff; tests/cli/test_datasheet.py compares them with a second simulation |

## Building and testing

On a fresh machine two commands set everything up:

| command | what it does |
|---|---|
| `make` | builds `hrcells`, draws every cell into build/gds/, writes build/lef/, extracts with `signoff extract`, makes the input edge, characterises into build/lib/ and build/verilog/, writes the datasheets into build/doc/, routes and times the block in build/block/, runs gcd with the recipe of "Using the cells in an ORFS design" in build/example/ (`make example`), characterises the kit's cells of signoff/kitref.toml and signs them off (`make kitref`), and runs `signoff run signoff/hrcells.toml`, with its output kept in build/signoff.log |
| `make test` | builds `hrcells`, draws and extracts the cells, characterises them, routes the block and the example, and runs the unit tests with ctest, then the read-back and command-line tests with pytest |

`make` fails when the verdict is SIGNOFF FAIL or SIGNOFF ERROR. Both commands start with scripts/install-deps.sh, which installs whatever is missing through apt and pip when run as root. Run as another user, it stops and names the missing packages. PDK_ROOT defaults to /opt/pdk, PYTHON_EXE to /opt/eda/bin/python3 and FLOW_HOME (OpenROAD-flow-scripts) to /opt/orfs/flow.

| source | package | used for |
|---|---|---|
| Debian | libboost-dev | Boost.Polygon booleans |
| Debian | nlohmann-json3-dev | the kit's rule table |
| Debian | libtomlplusplus-dev | cell descriptions and the row template |
| Debian | libcli11-dev | the command line |
| Debian | catch2 | unit tests |
| Debian | cmake, g++, make | build |
| Debian | rsync | copying the locked files (`signoff help project`) |
| Debian | tcl, tcllib | tests of block/sta_procs.tcl in tclsh (openroad has its own Tcl) |
| PyPI | gdstk, pytest, matplotlib | read-back and command-line tests, and matplotlib for the comparison picture (scripts/comparison_plot.py) |

klayout.db and NumPy come with $PYTHON_EXE. gdstk, klayout.db and NumPy are used in tests only.

Every generator writes under build/. `make views` is the only step that writes views/: it copies the built LEF, Liberty and Verilog files into views/lef/, views/lib/ and views/verilog/, char's records beside the Liberty into views/lib/, the datasheets into doc/datasheets/, the study documents (doc/faults.md, doc/bridging.md, doc/qcrit.md and doc/comparison.md) and doc/kitref.md into doc/, and the input edge's record into views/driver_edge.json and, when it differs, its table into signoff/driver_edge.toml, for a commit. `hrcells datasheet` runs on views/ as it does on build/, because each record lies beside its Liberty. Every subcommand writes its outputs whole or not at all: each file is written as NAME.partial and renamed only when all of the run's outputs are ready, and a failed run removes its .partial files and leaves any older output as it was. The study commands (faults, bridge, qcrit, measure and compose) build a run folder named by `--dir` whole as DIR.partial and put it in DIR's place only when the run succeeds, so a failed run leaves DIR as it was and its sessions in DIR.partial for their logs. The decks of a finished run still name DIR.partial, where they ran. Under `signoff run` the folder is signoff's $SIGNOFF_DIR, which signoff empties before each run, and the run writes in it directly. `--jobs` takes a count of 1 or more. `signoff run` compares each committed view with its rebuilt twin, so run `make views` and commit views/ after any change that moves a view. The command-line tests compare the committed Liberty with second simulations of the extracted cell.

CI runs .ci/run, which installs the packages, builds the program with `make tool`, runs `make edge lib verilog`, `make kitref`, `make block example`, `make study`, `make test` and `make`, prints signoff/pending and the time of each stage, and fails when any stage fails.

## Repository

| path | contents |
|---|---|
| src/geom/ | rectangles, layers, rule table, Boost.Polygon helpers, GDS writer |
| src/netlist/ | CDL reader, subcircuit ports of SPICE netlists |
| src/cells/ | row template, one layout recipe per topology, cell functions and their arcs |
| src/char/ | the Liberty characteriser and the input edge (`hrcells edge`) |
| src/views/ | LEF, Liberty, Verilog and datasheet writers, and the Liberty reader |
| src/spice/ | ngspice sessions: corners, decks, run folders, the worker pool |
| src/sizing/ | KP and Vt, relations (5) to (7), the flop's input band, simulated stage levels |
| src/window/ | the window bench of the ratioed cells |
| src/block/ | pathsim, the worst path of the block in ngspice |
| src/study/ | the fault study: test set, role finder, fault models, classifier, the fault harness, the bridging sweep, the strike and critical-charge search, the diffusion spacing, the kit compositions, the measure bench, the comparison report and their documents |
| src/hrcells.cpp | command line |
| cells/NAME/ | NAME.cdl (the schematic) and NAME.toml (ports and Liberty function) |
| tech/ | sg13g2_row.toml, the row template |
| block/ | hr_cells.mk (the recipe's make file for any ORFS design) and the flow hooks; hr_block.v, hr_block.sdc, config.mk and sta.tcl; example.json and example_sta.tcl of make example |
| views/ | committed LEF, Liberty and Verilog, written by `make views` |
| signoff/ | hrcells.toml, hrcells.limits.toml (locked), example.toml (the example's decks), pending |
| tests/unit/ | Catch2 unit tests |
| tests/readback/ | pytest tests that read our GDS back with klayout.db and gdstk |
| tests/cli/ | pytest tests of the `hrcells` command line |
| tests/cases/ | test inputs that we write |
| tests/fixtures/ | files taken from elsewhere |
| tests/faults/ | planted faults, each a patch that `signoff run` applies to a copy and that a check must catch |
| doc/ | design_review.rst, sizing.md, datasheets/, faults.md, bridging.md, qcrit.md and comparison.md (generated, committed by make views) |
| scripts/ | install-deps.sh, render_layout.py, stale_liberty_patch.py, block_rows.py, comparison_plot.py, kitref_deviation.py |
| .ci/run | the CI script |

## Benchmark

`make bench` times 20 whole runs each of `hrcells gds` and `hrcells lef` on hr_maj3_x1, then characterises one arc (input A of hr_maj3_x1 at typ_1p20V_25C) twice on one worker, once in batched sessions and once with one ngspice process per table point, and writes all of it to build/bench.txt. It is a benchmark, not a test.

| run | result |
|---|---|
| `hrcells gds`, commit 476512e | 16.1 ms mean, 13.5 ms least |
| `hrcells lef`, commit 476512e | 16.8 ms mean, 13.7 ms least |
| char of input A, batched, commit 34c3e47 | 4 sessions, 53 transients in 34.6 s, 1.5 transients per second |
| char of input A, one process per point, commit 34c3e47 | 54 sessions, 53 transients in 107.0 s, 0.5 transients per second |

The gds and lef figures are whole processes that load the kit's layer map and rule table, on the 8-core development machine. The two char runs share the screens of both side states, the 49 table points and the leakage session. Batching saves the start-up and model loading of each process, and also lets each point take its time step and hold time from the point before it. A lone point cannot, so it runs at a 1 ps step for a hold sized from its load alone.

## CI stage times

.ci/run on a fresh clone of commit 1a9e1ce, held to two cores with `taskset -c 6,7`, took 2552 s in all (2464 s at commit c24debd, and 1880 s at commit 1b1d3f1, before the kit inverter's edge and the kitref stage):

| stage | time | at c24debd |
|---|---|---|
| packages | 1 s | 1 s |
| build (`make tool`) | 87 s | 97 s |
| liberty (`make edge lib verilog`: the edge; hr_maj3_x1 in 13 sessions and 257 transients at each corner, and the three ratioed cells in 82 sessions and 908 transients at typ_1p20V_25C and 86 sessions and 1104 transients at slow_1p08V_125C) | 296 s | 314 s |
| kitref (`make kitref`: four kit cells at both corners with the kit inverter's edge and with a ramp, 16 sessions and 454 transients a run, and two signoff runs) | 154 s | 166 s |
| block (`make block example`: ORFS on hr_block, block/sta.tcl at both corners and scripts/block_rows.py; then ORFS on gcd with the recipe, block/example_sta.tcl and signoff's drc and lvs of the example) | 414 s | 79 s, hr_block alone |
| study (`make study`, below) | 855 s | 1008 s |
| test (unit and pytest tests) | 338 s | 367 s |
| flow (datasheets, then `signoff run` with its spec benches, the fault benches, the routed check and four planted faults) | 407 s | 432 s |

The example added 335 s to the block stage. Its detailed route took 232 s of that on two cores: one Metal2 spacing violation outlived the router's third and fourth iterations and was cleared only by its stubborn-tiles iteration, which gcd as installed never reaches. The block stage is over the plan's budget of 6 minutes on two cores, and signoff/pending holds the row ci:block-budget. The study stage took 153 s less than at commit c24debd with the two runs of the mapped path added, which is more than the 10% by which the same stages vary from run to run on this machine; its parts are timed below. The liberty stage is inside its budget of 8 minutes on two cores; at commit fcee410, with the edge and none of the stepping changes of "The input edge", it took 532 s.

The study stage runs `hrcells faults` on both checkers at both corners (29 sessions a run for hr_chk1of4_x1 and 35 for hr_chk2of4_x1) and `hrcells bridge` on both at both corners (13 sessions a run with 288 or 297 transients for hr_chk1of4_x1 and 284 or 305 for hr_chk2of4_x1). `hrcells qcrit` then runs on the four cells at both corners, two runs at a time, in 91 s for all eight. It then runs `hrcells compose` on the four cells (20 or 40 scripts, 5 s to 12 s a cell) and `signoff extract` on their kit cells. The 16 measure runs, the 2 of the mapped path and the 8 critical-charge runs of the compositions follow, two at a time, in 349 s at commit 1a9e1ce (427 s at commit c24debd, without the path's runs). The times of single runs below are from commit c24debd:

| runs | strikes, transients | time a run |
|---|---|---|
| measure, our cells | 7 to 31 arcs | 1.9 s to 14.6 s |
| measure, compositions | 7 to 31 arcs | 2.1 s to 24.7 s |
| qcrit, composition of hr_maj3_x1 | 34 strikes, 164 or 184 transients | 9 s to 10 s |
| qcrit, composition of hr_thr2of3_x1 | 62 strikes, 332 or 342 transients | 67 s to 68 s |
| qcrit, composition of hr_chk1of4_x1 | 149 strikes, 489 transients | 108 s to 111 s |
| qcrit, composition of hr_chk2of4_x1 | 137 strikes, 607 or 617 transients | 146 s |

The study stage is over its budget of 10 minutes, and signoff/pending holds the row ci:study-budget until it is back inside it. A transient of a checker's composition takes about 0.25 s, twice one of our own checkers, because the six kit cells hold 34 transistors against our 7 or 9, beside the 34 of the sampling flop. The stage took 437 s at commit 0af1641, before the compositions. The same stages vary by about 10% from run to run on this machine.

## Pending

signoff/pending holds one row for every item that is unmet or not built yet, a key followed by two or more spaces and a plain reason. Keys of the form hrcells:CHECK or hrcells:CHECK:ITEM name signoff's own checks, and the others (cell:, release:, view:, study:, fault:, corner:, review:) are our own. CI prints the file on every run. No release is made while it holds a row.

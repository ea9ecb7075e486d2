Design review
=============

The plan was reviewed before any design work, by reviewers who had no part in it and were given only the customer's brief and the plan. They worked concrete cases through it and reported only faults they could show. Each row below gives the failing case, its severity, the fix now in the plan (or the reason there is none), and the test or run that covers it. Where that test or run does not exist yet, the row says "not built yet" and names the planned one.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The generators wrote their LEF, Verilog and Liberty straight into views/, and CI's ``make`` ran before ``signoff run``. A landing that widens nm1 in the CDL but keeps an old Liberty would have its views overwritten, and ``rebuilt`` would then compare each file with itself and pass.
     - high
     - Generators write only under build/. ``make views`` is the one step that copies build/ into views/ for a commit, and ``[[rebuilt]]`` pairs views/lef, views/lib and views/verilog with their build/ twins.
     - ``make views`` and the ``[[rebuilt]]`` pairs views/lef, views/lib and views/verilog against build/. The fault stale_liberty (tests/faults/stale_liberty.patch) raises one committed delay by 10%, and ``signoff run`` at commit 34c3e47 reports it caught by ``rebuilt``.
   * - R2
     - In an m/(m+1) stage CLK acts as one more input of weight 1, so hr_chk1of4_x1 is symmetric in CLK and X1. With the two exchanged in both CDL and layout the cell still computes the same function, so ``logic`` and ``lvs`` both pass.
     - high
     - The swap is planted twice. Exchanging the labels and gate wiring of CLK and X1 in the layout recipe alone must fail ``lvs``. Exchanging them in the CDL, rebuilding the GDS and keeping the old Liberty must fail ``arcs``, because CLK's pin capacitance moves from pm1's gate to nm1's and drops by about a factor of 1.8. The symmetry is recorded in the design report, since a swapped cell still checks with other timing.
     - Both faults are built. chk1of4_clk_x1_swap_layout exchanges the CLK and X1 labels in the recipe for hr_chk1of4_x1 alone, and ``signoff run`` reports it caught by ``lvs`` (port X1 lacks an sg13_lv_nmos gate and has an sg13_lv_pmos gate). chk1of4_clk_x1_swap exchanges them in the CDL, redraws and extracts the cell again and keeps the Liberty, and ``signoff run`` at commit 1a3302d reports it caught by ``arcs``. The first item to fail there is not the pin capacitance but the leakage of the state CLK&!X1&!X2&!X3&!X4, 101.6 pW in the kept Liberty against 366 uW on the swapped cell.
   * - R3
     - The locked rows read figures such as faults_chk1of4.pmm_on_code_disjoint and tmrdff.upset_scrubbed, which no planned bench printed under those names. A correct cell would then fail its rows for want of a value.
     - medium
     - Bench names and printed figures are fixed in the plan's bench table and match the lock exactly.
     - ``signoff run`` in .ci/run judges the window rows of the three ratioed cells and the eight fault rows of hr_chk1of4_x1 and hr_chk2of4_x1 from the benches faults_chk1of4 and faults_chk2of4, at both corners (18 of 33 spec rows passing at commit 87e8dc0). The rows of hr_chk2of4d_x1, hr_chk3of6_x1 and hr_tmrdff_x1 wait for their cells, and the block rows for signoff (W9).
   * - R4
     - With CLK low an m = 2 cell must tell two conducting inputs from three, a 3:2 current ratio (4:3 for m = 3), while the early probe showed only a 2:1 case. Interpolated to ss, the m = 2 window is about 0.36 V to 0.72 V, a few tens of millivolts outside the sg13g2_dfrbp_1 D-input band near 0.5 V to 0.6 V, which device mismatch can close.
     - high
     - ``hrcells size`` sizes pmm for CLK high (m - 1 against m) and pmm with pm1 for CLK low (m against m + 1), with VOHMIN and VOLMAX taken from the flop's measured VIH and VIL at the same corner. Levels and slew thresholds are the worst over both corners. A window bench per ratioed cell holds the least distance from any read to the band at 0 or more over 30 mismatch samples, and a cell that cannot clear it stays a listed miss with its levels.
     - tests/cli/test_size.py runs ``hrcells size --m 2 --n 3`` at both corners and holds the six reads beside the flop's band. The run at commit a42cc61 confirmed the case: -2 mV at slow_1p08V_125C with CLK low and three inputs on (doc/sizing.md). For hr_thr2of3_x1 the window bench window_thr2of3 judges the locked row thr2of3_window, 46.7 mV over 30 samples at typ_1p20V_25C, and the project's row thr2of3_window_slow, 28.1 mV over 30 samples at slow_1p08V_125C (``signoff run`` at commit ebe8d8b with that row added). For the checkers, window_chk1of4 and window_chk2of4 judge the locked rows chk1of4_window (155.9 mV) and chk2of4_window (32.5 mV) at typ_1p20V_25C, the project's rows chk1of4_window_slow (113.5 mV) and chk2of4_window_slow (41.6 mV) at slow_1p08V_125C, and the locked 3sigma rows at both corners (98.2 mV and 21.3 mV at their worse corner), all over 30 samples, in ``signoff run`` at commit 3203249. The rows of hr_chk2of4d_x1 and hr_chk3of6_x1 are not built yet.
   * - R5
     - A read between VIL and VIH counted as neither 0 nor 1, so the word counted as non-code. For example, reads of 0.55 V and 0.28 V against a 0.45 V to 0.60 V band passed as non-code, while a real flop switching near 0.50 V samples the code pair (1,0).
     - high
     - A non-code word counts as read-as-code when each of its reads is either the code value or unsafe. A second fault-free figure, code_not_safe, counts code words that do not read a safe (1,0) and must be 0. The wide-pmm patch states its width, chosen by simulation at ss.
     - tests/unit/test_classify.cpp: the 0.55 V and 0.28 V case counts 1 in both orders, and each band edge is read 1 mV either side. The fault chk1of4_pmm_wide gives pmm three fingers in place of one, which reads every word of weight 2 as (1,0) at slow_1p08V_125C, and ``signoff run`` at commit 87e8dc0 reports it caught by spec:chk1of4_noncode_as_code, 6 at both corners.
   * - R6
     - The harness injected classes a to e, but Section III.1 of "TSC checkers for m-out-of-n codes under a realistic fault model" lists a to h (pmm stuck-open, Q stuck-at 0 and Q stuck-at 1 as well). Against the full fixture agreement could not pass 21 of 24 records (87.5%), under the locked 90%. In hr_chk2of4d_x1 the role finder could not tell L0 from L1, and L0's pm1 and the inverter got no role.
     - high
     - The harness injects a to h, pmm stuck-open by moving its drain and Q stuck-at through 10 Ohm to a rail. Roles are found from gate and drain net together, per module, and the inverter's devices by their gate I. Agreement is taken over every injected record.
     - The benches faults_chk1of4 and faults_chk2of4 score every record of tests/fixtures/paper_fault_classes.toml (24 for each cell). tests/unit/test_roles.cpp finds L0, L1 and the inverter in the test netlist tests/cases/roles/hr_chk2of4d_x1.spice. The double-output cell itself is not drawn yet.
   * - R7
     - Input words are launched by rising-edge sg13g2_dfrbp_1 flops on the same edge that switches the checker, but the margin used only the checker's CLK to Q arc. Leaving out the flop's CLK to Q (about 0.29 ns at ss) passes periods about 0.5 ns too short. Hold at the rising-edge sampler was not checked at all.
     - medium
     - block.margin_ns is twice the least setup slack into either sampler, from OpenSTA on the routed block with parasitics, over paths through X and through CLK. A locked row holds block.hold_slack_ns at 0 or more. The worst path is also simulated in ngspice at ss at the signed-off period.
     - block/sta.tcl on the routed block at both corners, judged by scripts/block_rows.py in ``make block`` while signoff refuses the bench's figures (W9). tests/cli/test_block_sta.py runs it at 2 x (the checker's X4 to Q arc + ts) + 0.1 ns = 0.70 ns and requires a negative margin (-0.63 ns when the test was written, on the block of commit 86cb315). ``hrcells pathsim`` simulates the worst path at slow_1p08V_125C and 1.6 ns, and the project row block_path_sampled requires every read of both samplers to be right. The same test sums the worst hold check into each sampler at both corners from the cells' Liberty arcs and the sampler's hold table, with wires and clock edges as OpenSTA times them, and holds hold_slack_ns to the least sum within 3 ps.
   * - R8
     - With a running clock the master reloads a struck slave latch at the next capture edge, so hr_tmrdff_x1 with its voter feedback cut also looks corrected within one period.
     - high
     - The tmrdff bench strikes one slave latch, holds CLK for ten periods and then reads the struck node and Q.
     - Not built yet. Planned: the tmrdff_upset_scrubbed row and the tmrdff_feedback_cut fault.
   * - R9
     - A threshold cell moves its output only when the other inputs sum to one less than the threshold, which gives 68 arcs for the first four cells. At 7 by 7 points, two edges and two corners that is 13,328 transients, about 22 minutes on 2 cores at 0.2 s per ngspice process, against a 12-minute stage. The release cells raise it to about 56,000.
     - high
     - One ngspice session per cell, arc and corner sweeps all 49 points with ``alter``. Every side state is screened at two table points and the full table is run for the slowest. Leakage keeps its ``when`` states. The stage budget is set from a timed count of decks and sessions that CI prints.
     - ``hrcells char`` runs one session per side state and corner for all 49 points, after screening each state at two points. For hr_maj3_x1 the liberty stage of .ci/run at commit 34c3e47 ran 12 sessions and 257 transients per corner, 188 s for both on two cores, and ``make bench`` at the same commit ran one arc at 1.5 transients per second batched against 0.5 with one process per point. The unit test "the 2-out-of-4 checker has 5 related pins of 6 side states each" counts the 30 screening sessions of hr_chk2of4_x1 from its function. The ratioed library, screens and tables of the three threshold cells together, ran 81 sessions and 859 transients at typ_1p20V_25C (``make lib`` at commit 1a3302d).
   * - R10
     - Critical charge over every node, state, polarity, ten bisection steps and two corners needs 5,120 runs for the first four cells and about 26,000 with the release cells. Bridging adds 2,860 and the kit compositions at least 12,000, which takes hours at one process per run. Bisection alone also hides an outcome that is not monotonic in R.
     - high
     - Each search runs in one ngspice session per cell and corner. A node is struck only in the polarity that moves it off its level, and threshold-cell states are enumerated by weight and CLK. Bridging runs one point per decade, bisects inside the bracket and flags a second change of outcome as not monotonic. Compositions are benches of their own with counted runs, and the report only reads records.
     - Bridging: tests/unit/test_sweep.cpp holds the synthetic detected, undetected, detected curve, which must be reported as not monotonic, and ``hrcells bridge`` prints its sessions and transients in the study stage of .ci/run, which times the stage. Critical charge: ``hrcells qcrit`` runs every search of a cell and corner in one ngspice session (with one session for the levels and one for the flop's band) and prints its strikes, sessions and transients in the same stage, where ``make study`` prints the time of its eight runs. tests/unit/test_qcrit.cpp holds the search on a synthetic step and on a response never upset, and tests/cli/test_qcrit.py a critical charge against plain transients at 0.9 and 1.1 times it. The compositions are not built yet (plan step 11); planned: their run counts in the same stage and a report test that fails on a missing composition record.
   * - R11
     - One Liberty pass took about 44 minutes on 2 cores before batching, the study issue held four tools, and the release issue held about five hours of flow time, none of which fits a three-hour issue.
     - high
     - The order of work is split into finer steps, each naming one capability and its flow runs.
     - .ci/run prints each stage's time at every landing. The stages of the later steps are not built yet.
   * - R12
     - pm1 of hr_chk1of4_x1 is two fingers and pmm of hr_chk2of4_x1 three. A harness that injects each finger as a fault of its own puts one pm1 finger stuck-open into a deck where pmm and the other finger face one input with CLK low. That read sits inside the flop's band (0.535 V at typ and 0.554 V at slow in doc/sizing.md), so the fault is not detected where the paper says (0,0), and per finger hr_chk1of4_x1 scores 21 of 26 (80.8%).
     - high
     - Each of the paper's transistor faults is applied to every finger of its role in one deck and counted once. Faults of one finger are injected too, as our own records, listed beside the paper's and left out of the agreement.
     - The unit test "pm1 stuck-open of hr_chk1of4_x1 moves both fingers" in tests/unit/test_roles.cpp, the fault list test in tests/unit/test_faults.cpp, and the single-finger table of doc/faults.md.
   * - R13
     - A fixture record that no deck serves drops out of a share taken over injected faults. If the role finder missed pmm because Magic lists its drain and source the other way round, the pmm stuck-open miss would vanish and hr_chk1of4_x1 would read 22 of 22.
     - high
     - Agreement is matched records over every fixture record of the cell, and a record with no deck is a miss named "not injected". The role finder accepts the output on either diffusion terminal, and stops with the cell named unless it finds every input, pmm and pm1.
     - tests/unit/test_roles.cpp on both extracted checkers, on hr_chk1of4_x1 with pmm's drain and source exchanged, and with pm1 removed, which must stop. tests/unit/test_classify.cpp on a fixture with one record that no verdict serves. Magic does list one pmm finger of hr_chk2of4_x1 and pm1 of hr_chk1of4_x1 with the rail first.
   * - R14
     - With X_i and CLK held by ideal sources, every bridge to an input (X_i to VSS, CLK to VDD and X_i to X_j) changes no node at any resistance, while the paper drove its checker from standard-cell inverters and gives thresholds for them.
     - high
     - The bridging decks drive X_i and CLK through kit sg13g2_inv_1 cells. Each distinct net pair is swept once and mapped to every Table II row it stands for, and pmm gate-to-source (VDD to VSS) is left out as a supply short.
     - tests/cli/test_bridge.py: X1 to VSS at 1 Ohm is detected with the inverter drivers and reads as fault-free with ideal sources. tests/unit/test_bridge.cpp holds the distinct net pairs of both checkers, with VDD to VSS left out. doc/bridging.md gives every threshold, from ``make study``.
   * - R15
     - Bridge pm1's gate to its drain (CLK to Q) at 1 Ohm and every word reads a safe (0,1). Compared with the code value (1,0) the test word counts as detected and every non-code word as non-code, but the sampling pair flags only (0,0) and (1,1), so the checker accepts every input.
     - high
     - In the single-output classifier a safe (0,1) is a code pair too. A non-code word counts as read-as-code unless both its reads are safe and equal, and a code word that reads (0,1) makes the fault an escape.
     - tests/unit/test_classify.cpp with 0.2 V (CLK low) and 0.9 V (CLK high), which counts 1 on a non-code word and gives escape on a code word, in and out of the test set.
   * - R16
     - Yosys and ABC map hr_chk3of6_x1's function onto 27 kit cells with 77 struck nodes and 128 input states, 98,560 transients a corner at ten bisection steps, between 54 minutes and 6 hours for that bench alone.
     - high
     - A node of a composition is struck only in words where its flip can reach the output, and of those in one word per pin state of the struck cell. Every study bench prints its run count and CI times the study as a stage.
     - Not built yet (plan step 11, the kit compositions). The study stage of .ci/run exists and times the fault harness.
   * - S1
     - Block: STA ranks paths by their 50% crossing, but a ratioed output must reach VIH or VIL. At ss, Q rises from 0.20 V toward 0.72 V with a time constant of 0.08 ns. It crosses 0.54 V after 1.06 time constants and VIH = 0.65 V after 2.0. With T/2 = 1.00 ns and ts = 0.10 ns, a path that STA puts at 0.87 ns reaches VIH at about 0.945 ns, past the 0.90 ns limit, while the STA worst path (0.89 ns, on a cell with wide levels) simulates clean.
     - medium
     - For every ratioed cell and both output edges, the simulated time from 50% to VIH or VIL is added to td before the worst path is chosen and block.margin_ns is computed.
     - ``hrcells char`` writes, beside each Liberty, the time from 50% to VIH or VIL of every arc and edge at every table point (build/lib/LIBRARY.json), and tests/cli/test_datasheet.py holds one arc of hr_chk1of4_x1 to a second simulation within 8%. block/sta.tcl adds the time at each path's input transition and load before it picks the worst path, and tests/cli/test_block_sta.py compares that addition with an independent lookup in the record.
   * - S2
     - hr_filt_x1: no pulse width to be removed is stated and no bench applies a pulse, so a delay line with almost no delay meets every row. For example, 40 ps between taps lets a 100 ps glitch through to Y.
     - high
     - The cell's description states the pulse width it must remove. A bench and a project row apply that pulse in both polarities at both corners and require Y to stay on its side of 50% of VDD.
     - Not built yet (a release cell). Listed in signoff/pending.

Cases found in the work
-----------------------

These cases were found while building the cells, by simulation or by reading our own code.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 32 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The schematic gave pmm and pm1 of hr_thr2of3_x1 as one device each, while the layout draws them as 0.84 um fingers. With 0.82/0.13 um inputs, pmm 2.52/0.13 um and pm1 1.68/0.15 um, the window bench read 88 mV least margin at slow_1p08V_125C on the schematic and 62 mV on the extracted cell. A schematic listing the same fingers read 62 mV, so the model's narrow-width behaviour alone made the difference.
     - high
     - The CDL lists every finger, the recipe draws each listed finger, and ``hrcells size`` takes ``--pmm-fingers`` and ``--pm1-fingers`` to simulate the loads as drawn.
     - The unit tests "the stage deck splits each load into its drawn fingers" and "pmm and pm1 with unequal fingers are refused"; ``lvs`` and window_thr2of3 on the extracted cell.
   * - W2
     - A window bench that reads only the first k inputs (A, then A and B, then all three) misses an unequal pair under mismatch. On the first sizes of hr_thr2of3_x1 at slow_1p08V_125C, one sample read +21.9 mV that way and -2.3 mV with A and C on and B off.
     - high
     - ``hrcells window`` reads every input word in both CLK phases, 16 reads for n = 3 and 32 for n = 4.
     - The unit tests "window reads of a 2-of-3 stage cover every word in both phases" and "window reads of the 4-input checkers cover all 16 words in both phases", and tests/cli/test_window.py on all three ratioed cells.
   * - W3
     - The locked row thr2of3_window takes its 30 mismatch samples at typ_1p20V_25C only. On the first sizes of hr_thr2of3_x1 the slow corner went to -2 mV over 30 samples while the locked row passed.
     - medium
     - The cell was resized to balance both corners (doc/sizing.md), and the project's row thr2of3_window_slow in signoff/hrcells.toml takes 30 samples at slow_1p08V_125C.
     - ``signoff run``: thr2of3_window_slow, 28.1 mV at commit ebe8d8b with the row added.
   * - W4
     - A CDL width written without a unit (w=0.60) is read as 0.60 m, as SPICE reads it, and the recipe drew a device 600,000 um wide instead of refusing it. The fault surfaced only later, as a NWell spacing error of -599998.73 um reported for such a cell.
     - medium
     - ``hrcells gds`` and ``hrcells lef`` hold every W and L to the kit's limits for its model, read from the sg13g2_tech.json of the kit's PCell library, and refuse any other size with the device's name and line.
     - The unit tests "device sizes inside the kit's range pass and just past each limit fail", "a width without a unit is refused with the device and its line" and "a missing, garbled or short device table is refused", and the case tests/cases/bad_input/hr_unitless_x1 in tests/cli/test_bad_input.py.
   * - W5
     - A table session of hr_maj3_x1 at typ_1p20V_25C stopped with "Timestep too small" at the start of the falling input edge of one point (0.0186 ns, 0.3 pF), where the edge's breakpoint fell on an odd float. Run alone, the same point passed, so the fault showed only in the sweep.
     - medium
     - Each point's hold time is rounded up to whole tens of picoseconds. A session that fails still stops char with the arc and the point at the first error named, and writes no Liberty.
     - The liberty stage of .ci/run at both corners. The unit test "point lines read strictly, naming the arc and the point" and tests/cli/test_char.py for the failure messages.
   * - W6
     - Leakage taken from the VDD source alone missed the gate current that the inputs held high supply. For hr_maj3_x1 with A, B and C high at typ_1p20V_25C it gave 63.9 pW, while the arcs check of ``signoff run`` reported 155.2 pW from all sources.
     - medium
     - char takes the static power from every source, the inputs included, in each of the 2^n input states.
     - tests/cli/test_char.py compares all eight states of hr_maj3_x1 with operating points of its own within 1%.
   * - W7
     - Trial routes of the block before commit 86cb315, not committed, showed this. The first failed hold at its rising-edge samplers by 0.13 ns at slow_1p08V_125C. CTS took the ratioed cells' CLK pins for macro sinks, counted their CLK to output delay as insertion delay and left them 0.2 ns ahead of the flops. A kit delay gate on the cells' clock did not help, because the latency balancer then added four delay buffers in front of it and put the cells 0.7 ns behind.
     - high
     - CTS runs with -no_insertion_delay, so the cells' CLK pins are balanced with the flops. The CLK to output arcs stay disabled while the tree is built, and the ratioed nets are dont_touch.
     - ``make block`` at both corners: hold_slack_ns 0.026 ns at typ_1p20V_25C and 0.067 ns at slow_1p08V_125C at commit 86cb315 and in the CI run at 0a3c9b8.
   * - W8
     - block/sta.tcl judges hold at the output's 50% crossing. A ratioed output that falls from its 1 level crosses the flop's VIH before 50%, so the rising-edge sampler can see the new value earlier than OpenSTA says. The record holds only the time after 50%, so this part of the edge is not subtracted. On transistors slow_1p08V_125C is the tighter corner. The falling-edge read of a code word races CLK's fall, and failed with the cells' CLK pins leading the samplers' clock by less than hold_slack_ns.
     - medium
     - None in this step. The record would need the time from VIH (falling) or VIL (rising) to 50% as well, and block/sta.tcl would subtract it from the hold arrival. The README forbids the CLK pins to lead the samplers' clock.
     - Only the worst setup path is simulated (``hrcells pathsim`` at slow_1p08V_125C), and its rising-edge sampler read every value right there. No check covers the hold of the other paths at the band.
   * - W9
     - signoff takes a command bench's figures only when the command reads $SIGNOFF_NETLIST. The block bench times the routed block in OpenSTA and reads no cell netlist, so signoff reports block_hold and block_period_margin as giving no value.
     - medium
     - The two rows stay in signoff/pending with a reason that starts with 'tool:'. scripts/block_rows.py stands in: ``make block`` runs it on the STA outputs of both corners against the locked limits, and it fails the build when a row is not met or an output is missing or garbled.
     - tests/cli/test_block_rows.py, with a value just below each limit at each corner, zero, a missing corner, a garbled value and a missing figure.
   * - W10
     - The first energy figure of the comparison took the operating-point current of every held word out of the supply energy of the sequence. For hr_chk2of4_x1 at slow_1p08V_125C that left -4.3 fJ per transition, because the static part was 8984 fJ of 8901 fJ: an input ramp draws less than the mean of the currents on either side, and the switching energy of a ratioed cell is smaller than that difference.
     - medium
     - None in the method. The report gives the energy per operation at the block's period, with the mean static current included, as the figure to compare, and the energy per transition beside it for what it is.
     - tests/cli/test_measure.py holds the energy per transition of hr_maj3_x1 against one transient per step of the sequence within 10%, and the energy per operation against the mean static current over one period.
   * - W11
     - The supply current of a held word rang by about 1.3 uA around its settled value in the trapezoidal transient of hr_maj3_x1's composition, so a current read at one time point said the word had not settled. At slow_1p08V_125C the composition of hr_chk1of4_x1 still drew 0.35 uA, a hundred times its static current, at the end of a 1.6 ns hold, because its output rises through the three series PMOS of sg13g2_a221oi_1 into the flop and four inverters.
     - low
     - ``hrcells measure`` holds each word and each edge for 2.5 ns. It reads the settled current as the mean over the last quarter of the hold and stops when it differs from the operating point by more than 0.5% and 0.5 fJ over the hold.
     - The measure runs of ``make study`` at both corners.
   * - W12
     - ``lef_area`` took the first line that contained "MACRO" and the name, so sg13g2_inv_1 also matched MACRO sg13g2_inv_16. The kit's LEF lists the _1 cells first, which hid it.
     - medium
     - The macro's name is matched as a whole word.
     - The unit test "the area of a LEF macro is its own SIZE, not that of a longer name".
   * - W13
     - Two char runs of the same corner (hr_cells and hr_cells_ratioed) shared build/char/CORNER/, so ``make -j lib`` stopped with "cannot rename .../header.spice.partial".
     - low
     - Each library runs in build/char/LIBRARY/.
     - ``make -j8 lib`` on the development machine. CI runs ``make lib`` one library at a time.
   * - W14
     - The critical charge of the compositions as planned in R16 still overran the study stage. The composition of hr_chk1of4_x1's function keeps 143 of its 640 strikes after the logic pass and hr_chk2of4_x1's 137 of 544. A transient of either takes about 0.25 s, because the 42 PSP transistors of the six kit cells and the 34 of the sampling flop are evaluated at every time point. The eight composition runs took 976 s of CPU at commit 0706b47, which would put the study stage near 1000 s on two cores against its 10 minutes.
     - high
     - Each state of a composition's node after the first is run once at the least charge found so far at that node, and searched below it only when that upsets. The least of each node and of the composition stay exact, while the other states of a composition are given only as above the node's least. Our own cells keep the full search of every state, because doc/qcrit.md lists every strike and the states in which two nets are both sensitive. The stage is still over its budget, so signoff/pending holds a row with its time.
     - tests/cli/test_measure.py: the bounded least of a node of the MAJ3 composition against each of its states searched alone, within the 0.9% resolution, and a node upset at the floor that is struck no more. The study stage time of .ci/run in the README.
   * - W15
     - The far edge of the flop's band is the optimistic criterion for an upset. A read inside the band is unsafe (R5) and a real flop may resolve it either way, so a high ratioed output can be corrupted once it falls past VIH, before 50% of VDD at slow_1p08V_125C, while the second search runs on to VIL.
     - medium
     - None in this step. The near edge of the band would be a third criterion of every strike, for our cells and the compositions alike. doc/qcrit.md and doc/comparison.md state that the figures are to 50% and to the far edge.
     - signoff/pending row review:W15-near-band-qcrit.
   * - W16
     - The energy per operation counts one input transition per period of the block, while the block toggles CLK twice in each period and may change the word as well, and it weights every input word alike. The composition of hr_chk1of4_x1's function is almost all switching energy, so its figure is low by a factor of two or more against the block's activity, and hr_thr2of3_x1 in a triple-redundant register mostly sees 000 and 111, where less static current flows than in the mean over every word.
     - high
     - None in this step. The report states the definition beside the figure. The block's own sequence (test-set words launched on its clock, CLK at the period) would give the energy per period directly.
     - signoff/pending row review:W16-energy-per-period.
   * - W17
     - Two comparison figures are missing. The least period of each topology, 2(td + ts) with its own delay, would show which topology misses the block's period, and the load's own supply current shows what a reduced-swing output costs its receivers, whose PMOS conduct at VOH = 0.72 V and VDD = 1.08 V.
     - low
     - None in this step. The composition of each ratioed function is timed to the flop's band like our cells, which answers the part of this case that concerns the delay.
     - signoff/pending row review:W17-period-and-load-current.

   * - K1
     - Issue 21: characterised with a straight ramp, sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_a21oi_1 were up to 18% off the kit's Liberty, low along the diagonal of the table where the output's slew is near the input's, because a ramp reaches 99% of its swing 0.83 of its 20%-to-80% time after 50%, where a kit inverter's edge takes 2.6 to 3.2.
     - high
     - char and signoff's arcs check drive every input with the kit inverter's falling output edge (signoff/driver_edge.toml, from ``hrcells edge``), stretched per edge between the library's slew thresholds. signoff/kitref.toml characterises four kit cells with it and judges them against the kit's Liberty. Medians of the size are now 1.2% to 1.8% per corner and figure; 63 of 3136 entries are beyond our aim of 8%, listed in doc/kitref.md. sg13g2_inv_1's rising output slew at the middle point is 5.7% over the kit's, a listed miss of tests/cli/test_edge.py.
     - tests/cli/test_edge.py (the edge against a second simulation, the kit inverter at the middle point, bad tables), tests/unit/test_edge.cpp, tests/cli/test_kitref_deviation.py, and the kitref stage of .ci/run.
   * - K2
     - With the kit inverter's edge and no other change, the liberty stage of .ci/run took 532 s on two cores at commit fcee410, over its budget of 8 minutes. The screen's point at the largest transition and load took its time step from the quickest output of the point before it, at the least transition and load, over a hold that the longer edge had tripled: about 39,000 time points in each screen session of the ratioed library at typ_1p20V_25C.
     - medium
     - That point takes the time step of its own input edge; the output's settling time is counted from the input's 99% point; and the step resolves the input's 20%-to-80% time, which for the ratioed library is 4.2 of its transitions. Each was compared with the tables it replaced: at most 2.9% of the arcs check's allowance for the tables, 5.1% for the screen delays of the record. One of two states of equal delay changed places at a screen, so one more table is run.
     - The unit tests of the deck in tests/unit/test_char.cpp, the arcs check of ``signoff run`` in the flow stage, and the liberty stage time of .ci/run in the README.
   * - U1
     - Issue 26: ``hrcells qcrit`` on hr_maj3_x1's netlist with the gate of its output pull-up tied to VDD gave a least charge of 5.935 fC at Y with exit 0, against 66.71 fC for the real cell, and a levels session that read 0 V in every state was accepted with every strike "upset at the floor".
     - high
     - Before any strike, the output must give the function's value in every state: within 10% of VDD of its rail for a static cell or a composition, and inside the stated swing and past the flop's VIL or VIH for a ratioed output. Otherwise qcrit stops with the state and output named and writes no record.
     - tests/cli/test_qcrit.py: a cell whose output pull-up is off, and a levels session of 0 V, both refused; the least charges of the four cells at both corners unchanged.
   * - U2
     - Issue 26: given a kit netlist of sg13g2_nand2_1 without port B, ``qcrit --composition`` wrote the instance as ``Xu0 n0 B VDD VSS`` with B dropped and gave 49.69 fC (63.78 fC with the real netlist), and ``report`` printed ours/kit 1.34 where the ratio is 1.05.
     - high
     - Every instance of a composition is checked against the ports of the kit subcircuit it calls: exactly the instance's pins and the supplies, with the missing or extra port named. The benches' own sg13g2_inv_1 and sg13g2_dfrbp_1 lines, which connect by position, are checked against the first netlist that defines each cell.
     - tests/cli/test_compose.py and tests/unit/test_compose.cpp: nand2 without B and without VSS refused, a good composition's lines kept. tests/unit/test_spice.cpp and tests/cli/test_qcrit.py: a load inverter with its ports swapped refused.
   * - U3
     - Issue 26: ``qcrit --steps 0`` reported every strike as critical at the 1000 fC ceiling, and ``bridge --steps 0 --pair X1,VSS`` reported a threshold of 1000 Ohm while an escape window near 7.5 kOhm stayed hidden.
     - high
     - A search must reach its stated resolution: qcrit needs 10 steps for 0.9% from 0.1 fC to 1000 fC, and bridge 5 steps for 10^(1/32) from a decade. Fewer are refused, and no value is given from a bracket wider than the resolution.
     - tests/cli/test_qcrit.py (9 steps refused, 10 accepted), tests/cli/test_bridge.py and tests/unit/test_sweep.cpp (4 steps refused, 5 accepted).
   * - U4
     - Issue 26: the bridging sweep bisected only where detection first stopped, so the far edge of each escape range was the last escaping point simulated. doc/bridging.md gave hr_chk1of4_x1's Q to VSS at typ_1p20V_25C an escape range of 3.65 to 4.22 kOhm, where a second simulation at review found the bridge still escaping at 5.1 kOhm and code-disjoint only from about 5.2 kOhm.
     - high
     - Every change of class between neighbouring resistances is bisected to the same resolution, and every edge is given as a bracket. The sweep of one checker at one corner grew from 240 to 284 to 305 transients.
     - tests/unit/test_sweep.cpp (a synthetic escape range, both edges within one step), tests/cli/test_bridge.py (Q to VSS within 5% of the second simulation at both edges).
   * - U5
     - Issue 26: ``hrcells compose`` kept the least of three ABC scripts, 63.50 um2 for hr_chk1of4_x1, while Yosys and ABC reach 56.21 um2 with &deepsyn. Every ratio of doc/comparison.md is taken against the composition, so a large one flatters our cells.
     - high
     - compose runs ten ABC scripts (&deepsyn by counts and seeds), after synth with and without ABC, on the Liberty function and on a counting description of a threshold function, and keeps the least area. Every script's area is in composition.json. hr_chk1of4_x1's composition is now 54.43 um2.
     - tests/cli/test_compose.py: the chk1of4 composition at most 56.21 um2, the script of least area chosen in either order.
   * - U6
     - Issue 26: measure took a session of delays and energies of 0.0 as ``delay_ps = 0.00`` and a negative energy for hr_maj3_x1; report kept the old area of a composition.json rewritten after measure and qcrit ran; the document writers wrote a run given twice; ``--jobs 0`` meant every core; and a failed run at another corner into a used ``--dir`` left the old record beside the new sessions.
     - medium
     - measure holds the output of every word to the levels qcrit requires. A delay at or below 0 of a full-swing subject, or below minus half a ramp of a ratioed one, and a supply energy at or below 0 stop measure with the arc named. measure and qcrit records carry the composition's cells and SHA-256, which report compares with the composition it reads. faults-doc, bridging-doc and qcrit-doc refuse two runs of one cell and corner. ``--jobs`` takes 1 or more. Every study command builds its ``--dir`` as DIR.partial and puts it in place only on success.
     - tests/cli/test_measure.py (zero figures, and hr_maj3_x1 with its output pull-up held off), test_report.py, test_study_docs.py, test_bridge.py and test_run_folder.py, and the unit test of the run folder in tests/unit/test_spice.cpp.
   * - E1
     - Issue 27: the README's recipe made hr_maj3_x1 dont_use, so a design written in RTL never got it, and HR_RATIOED_CELLS both listed the ratioed cells for the hooks and kept them from mapping, so a design with none of them and an empty list stopped at floorplan while its ratioed cells became mappable. A missing GDS failed the flow only at the final merge, after every step had run.
     - high
     - block/hr_cells.mk, included by the recipe and by block/config.mk, takes every cell by its LEF and the typical and slow Liberty, leaves the full-swing cells to synthesis and makes every cell of the ratioed Liberty dont_use. It stops make before synthesis when HR_ROOT is unset, a view or a layout is missing, or the list names a cell that is not ratioed, and the hooks stop the flow at floorplan when the design holds a ratioed cell that the list leaves out. ``make example`` runs ORFS's gcd with the recipe cut from the README; at the commit of issue 27 it mapped 13 hr_maj3_x1.
     - tests/cli/test_example.py (the cell mapped and its layout in the final GDS, no router or DRC violation, block/hr_cells.mk on every input that must stop it), tests/cli/test_ratioed_hooks.py, and the block stage of .ci/run.
   * - E2
     - The kit's sg13g2_decap_4, placed by ORFS after detailed routing, drew its Metal1 plate to the edge it shares with sg13g2_and2_1, 0.035 um from the Metal1 of a Via1 that the router had put beside the then empty site: M1.b in gcd as installed, with none of our cells.
     - medium
     - The recipe keeps FILL_CELLS to sg13g2_fill_1 and sg13g2_fill_2, whose Metal1 is on the rails only, and the README gives the pair and the rule. signoff's abutment check lays our cells against both decap cells (library.abuts) and finds no violation.
     - The abutment check of ``signoff run signoff/hrcells.toml`` and signoff's drc of the example in ``make example``.
   * - E3
     - Mapped into gcd, hr_maj3_x1 lengthened the worst setup path by 0.111 ns at typ_1p20V_25C. Two hr_maj3_x1 (0.1600 and 0.1942 ns) took the place of an xnor2 and an o21ai (0.1487 and 0.1179 ns) of the kit's mapping.
     - low
     - None in the cell. hr_maj3_x1 is faster than its kit composition at the path's transition and load in both Liberty and ngspice, but it is two stages where the kit's mapping carried the logic through single inverting gates. The README explains the arc, and a design that needs the speed makes the cell dont_use for that path.
     - The README's table from block/example_sta.tcl, and the section "On a mapped path" of doc/comparison.md.
   * - E4
     - signoff's block lvs compares each cell that is not the kit's on its own, where the bodies of our tapless hr_maj3_x1 are the substrate and an untied n-well, so it reports the cell as different from its schematic in gcd.
     - low
     - None in the design: the cell is tapless by plan and passes LVS in hr_block under signoff's routed check, which compares each transistor's body. The item stands open with a 'tool:' reason.
     - signoff/pending row example:lvs, and the equality of the cell's layers in gcd's final GDS with build/gds/hr_maj3_x1.gds in tests/cli/test_example.py.
   * - E5
     - The example and hr_block fail the kit's global density rules (AFil.g, GFil.g, M1.j to M5.j, and TM1.c and TM2.c in hr_block), and ORFS's own final report gives a setup slack of 0.408 ns for the example where a fresh OpenSTA session with the same SPEF gives 0.3325 ns.
     - low
     - None. The density rules are met at chip level, where the kit's filler fills inside the seal ring; the README says what a design adds. The difference in slack is not explained, and the README's figures are from the fresh session, which reads the files as block/sta.tcl does.
     - None: both are listed in the README, and neither is gated.
   * - E6
     - The example took the block stage of .ci/run from 79 s to 414 s on two cores, over the plan's 6 minutes. gcd's detailed route took 232 s, because one Metal2 spacing violation outlived the router's guides-tiles iterations and only its stubborn-tiles iteration cleared it; gcd as installed routes without that iteration.
     - low
     - None in this step. The recipe and gcd's config.mk are run unchanged, so no router setting is tuned for the example. Where the violation lies is not yet known.
     - signoff/pending row ci:block-budget, and the stage times of .ci/run in the README.

# Sizing the threshold stages

A threshold stage works because its load current lies between the currents of the input
transistors that must and must not pull it down. In the m/(m+1) stage of "TSC checkers for
m-out-of-n codes under a realistic fault model" (Kavousianos et al., Section II) the load is
pmm alone while CLK is high, when m inputs must pull the output low and m - 1 must not, and
pmm in parallel with pm1 while CLK is low, when m + 1 inputs must pull it low and m must not.
`hrcells size` gives the designer of such a stage the square-law window for each load and
the levels that the real stage reaches in ngspice, at every corner of the specification.

## What the command does

For each corner it runs three ngspice sessions in parallel, each in its own folder with
`set num_threads=1`:

| session | what it measures |
|---|---|
| sg13_lv_nmos at the input size | Id(Vgs) at Vds = 50 mV |
| sg13_lv_pmos at the same W and the load's L | Id(Vgs) at Vds = -50 mV |
| sg13g2_dfrbp_1 from the kit's netlist | V(Db) against D, with CLK low and RESET_B high |

Vt and KP come from the linear-region extrapolation at the largest transconductance:
Vt = Vgs - Id/gm - Vds/2 and KP = gm / ((W/L) Vds), both at the gm peak. The flop's VIL and
VIH are the two inputs where the gain of its first stage (a NAND with RESET_B high, loaded by
the open master transmission gate) is -1. VOLMAX is VIL less the stated margin and VOHMIN is
VIH plus the margin.

The windows are the paper's relations, which we read from its text as

    f(V) = (2 (Vdd - Vtn) V - V^2) / (Vdd + Vtp)^2          relation (1), Vtp < 0

    (m - 1) KPn/KPp f(VOHMIN) <= (W/L)pmm / (W/L)nm <= m KPn/KPp f(VOLMAX)              (6)
    m KPn/KPp f(VOHMIN) <= ((W/L)pmm + (W/L)pm1) / (W/L)nm <= (m + 1) KPn/KPp f(VOLMAX)  (7)

Relation (5) is relation (6) for the plain m-weight circuit. The paper assumes V < Vdd - Vtn.
At 1.2 V the flop's VIH lies above Vdd - Vtn, where the input transistors saturate, so we hold
f at its largest value there. A bound at such a level only asks the load to out-drive the
saturated inputs.

Unless sizes are given, pmm takes the middle of window (6) and pm1 the middle of window (7)
less pmm, over the overlap of all corners. The command then simulates the stage with
k = m - 1, m and m + 1 inputs on in both CLK phases and prints each level with its margin to
the flop's band. A window that is empty, or a read that does not clear the band, is printed
as "window empty" and the command exits with status 1. Records go to
build/sizing/LABEL_CORNER.json.

## Results

Run: `hrcells size --m M --n N` at commit a42cc61, input NMOS 0.74/0.13 um, margin 0 mV.

| corner | KPn uA/V2 | Vtn V | KPp uA/V2 | Vtp V | VIL V | VIH V |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 287 | 0.553 | 105 | -0.475 | 0.515 | 0.659 |
| slow_1p08V_125C | 217 | 0.542 | 80 | -0.466 | 0.465 | 0.595 |

Square-law windows, as (W/L)p / (W/L)nm:

| m | corner | (6) pmm | (7) pmm + pm1 |
|---|---|---|---|
| 1 | typ | 0 to 2.10 | 2.19 to 4.20 |
| 1 | slow | 0 to 2.03 | 2.07 to 4.06 |
| 2 | typ | 2.19 to 4.20 | 4.38 to 6.29 |
| 2 | slow | 2.07 to 4.06 | 4.14 to 6.10 |
| 3 | typ | 4.38 to 6.29 | 6.57 to 8.39 |
| 3 | slow | 4.14 to 6.10 | 6.21 to 8.13 |

Every square-law window is open. The simulated levels at the sizes the command chose (pm1
1.56/0.13 um in each case) tell a different story at the slow corner. The least margin is the
smallest distance from any read to the band, on the side the read must be:

| m, n | pmm um | typ least margin | slow least margin | worst read |
|---|---|---|---|---|
| 1, 4 | 0.75/0.13 | 134 mV | 86 mV | CLK low, k = 2 |
| 2, 3 | 2.315/0.13 | 49 mV | -2 mV | CLK low, k = 3 |
| 3, 6 | 3.875/0.13 | 10 mV | -38 mV | CLK low, k = 4 |

The levels of the m = 2 stage, the case of design review R4, beside the band:

| corner | CLK | k | must read | Vout V | margin mV |
|---|---|---|---|---|---|
| typ | 1 | 1 | 1 | 0.894 | 235 |
| typ | 1 | 2 | 0 | 0.373 | 142 |
| typ | 1 | 3 | 0 | 0.193 | 322 |
| typ | 0 | 1 | 1 | 1.038 | 380 |
| typ | 0 | 2 | 1 | 0.807 | 149 |
| typ | 0 | 3 | 0 | 0.466 | 49 |
| slow | 1 | 1 | 1 | 0.839 | 244 |
| slow | 1 | 2 | 0 | 0.365 | 101 |
| slow | 1 | 3 | 0 | 0.176 | 290 |
| slow | 0 | 1 | 1 | 0.953 | 358 |
| slow | 0 | 2 | 1 | 0.771 | 176 |
| slow | 0 | 3 | 0 | 0.467 | -2 |

## What it means for the cells

The CLK-high phase is a 2:1 or 3:2 decision and has 100 mV or more everywhere. The CLK-low
phase must tell m + 1 inputs from m, and there the square-law middle puts the load too strong,
because the real PMOS load is velocity-saturated and the NMOS inputs are not in the ideal linear
region. A smaller pm1 balances the two CLK-low reads. For m = 2, `hrcells size --m 2 --n 3
--wpm1 W` at commit a42cc61 gave these least margins:

| pm1 um | typ | slow |
|---|---|---|
| 1.00 | 41 mV (k = 2) | 90 mV (k = 2) |
| 1.20 | 86 mV (k = 2) | 84 mV (k = 3) |
| 1.35 | 97 mV (k = 3) | 49 mV (k = 3) |

So hr_thr2of3_x1 and hr_chk2of4_x1 can clear the band by about 80 mV at both corners with
pm1 near 1.2 um, before mismatch. Mismatch takes a good part of it, as the hr_thr2of3_x1
section below shows.
The m = 3 stage of hr_chk3of6_x1 is a 4:3 decision and has 10 mV at typ even before the
balance, which is why the plan allows it to wait for the sg13_hv move.

## hr_thr2of3_x1

The voter is the m = 2, n = 3 stage. Its final sizes are 0.82/0.13 um inputs and five alike
0.84/0.14 um PMOS fingers, three for pmm and two for pm1. They were found in two steps, first
at the nominal point with `hrcells size` and then under mismatch with the window bench.

### Fingers

The layout draws pmm and pm1 as fingers of one height, and at first the schematic gave each
load as one device of the total width. With 0.82 um inputs, pmm 2.52/0.13 um and pm1
1.68/0.15 um, the window bench read 88 mV least margin at slow_1p08V_125C on that schematic,
but 62 mV on the extracted cell. A schematic that lists the same five 0.84 um fingers read
62 mV too, to the microvolt, so the whole difference is the narrow-width behaviour of the
model and none of it is wiring. The CDL therefore lists every finger, and `hrcells size` takes
`--pmm-fingers` and `--pm1-fingers` to simulate the loads as drawn.

### Mismatch

The window bench (`hrcells window`, run by signoff as window_thr2of3) reads every input word
of each weight, 14 reads in all, so that one weak input among equals is not missed. With
mismatch the worst read is an unequal pair, such as A and C on with B off. We chose the sizes
on the schematic with its fingers, which reads the same as the extracted cell at the nominal
point. Each row below is the least margin over the same 30 samples at each corner, from
`signoff sim signoff/hrcells.toml window_thr2of3 --schematic --samples 30` with the window
bench of commit ebe8d8b and the CDL edited for each row:

| inputs um | pmm fingers um | pm1 fingers um | typ nominal | typ least of 30 | slow nominal | slow least of 30 |
|---|---|---|---|---|---|---|
| 0.82/0.13 | 3 x 0.84/0.13 | 2 x 0.84/0.15 | 103 mV | 64 mV | 62 mV | 19 mV |
| 0.82/0.13 | 3 x 0.80/0.13 | 2 x 0.80/0.14 | 89 mV | 47 mV | 80 mV | 38 mV |
| 0.82/0.13 | 3 x 0.82/0.135 | 2 x 0.82/0.14 | 85 mV | 43 mV | 84 mV | 43 mV |
| 0.82/0.13 | 3 x 0.84/0.14 | 2 x 0.84/0.13 | 110 mV | 70 mV | 53 mV | 13 mV |
| 0.82/0.13 | 3 x 0.84/0.14 | 2 x 0.84/0.14 | 83 mV | 40 mV | 85 mV | 46 mV |

The last row balances the corners with one finger for all five PMOS devices, and over 100
samples it kept 33 mV at typ and 37 mV at slow. The first sizes of the cell (0.74/0.13 um
inputs, one 2.34/0.13 um pmm and one 1.56/0.17 um pm1) went to -3 mV at slow over 100 samples,
and to -2 mV over the first 30.

### Signed-off figures

Run: `hrcells size --m 2 --n 3 --wn 0.82 --wpmm 2.52 --lpmm 0.14 --pmm-fingers 3 --wpm1 1.68
--lpm1 0.14 --pm1-fingers 2 --margin-mv 50` at commit ebe8d8b:

| corner | CLK | k | must read | Vout V | margin mV |
|---|---|---|---|---|---|
| typ | 1 | 1 | 1 | 0.855 | 196 |
| typ | 1 | 2 | 0 | 0.305 | 210 |
| typ | 1 | 3 | 0 | 0.166 | 349 |
| typ | 0 | 1 | 1 | 1.022 | 363 |
| typ | 0 | 2 | 1 | 0.741 | 83 |
| typ | 0 | 3 | 0 | 0.371 | 143 |
| slow | 1 | 1 | 1 | 0.812 | 218 |
| slow | 1 | 2 | 0 | 0.303 | 163 |
| slow | 1 | 3 | 0 | 0.154 | 312 |
| slow | 0 | 1 | 1 | 0.940 | 346 |
| slow | 0 | 2 | 1 | 0.726 | 131 |
| slow | 0 | 3 | 0 | 0.380 | 85 |

The window bench on the extracted cell, from `signoff sim signoff/hrcells.toml
window_thr2of3 --corner CORNER --samples 0` and `--samples 30` at commit ebe8d8b:

| corner | nominal margin | VOL | VOH | least margin of 30 | VOL of 30 | VOH of 30 |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 82.5 mV | 0.371 V | 0.741 V | 46.7 mV (sample 14) | 0.349 to 0.417 V | 0.701 to 0.778 V |
| slow_1p08V_125C | 85.2 mV | 0.380 V | 0.726 V | 28.1 mV (sample 8) | 0.351 to 0.443 V | 0.691 to 0.757 V |

The locked row thr2of3_window takes its 30 samples at the typical corner only, where
`signoff run` reports 46.7 mV. The cell must hold its window at the slow corner too, so the
project's own row thr2of3_window_slow in signoff/hrcells.toml takes 30 samples there, and
`signoff run` reports 28.1 mV for it. The stated swing of the cell, [0.39, 0.72] V, is the nominal
extracted VOL and VOH worst over both corners, rounded outwards.

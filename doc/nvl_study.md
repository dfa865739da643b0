# NVL design study

The speed of hevel_nvl is set by the floating-gate margin, because that margin is the only overdrive of each neuron inverter. A larger unit capacitance keeps more of the ideal VDD/14 step against the inverter's own gate and the wiring, but loads the input drivers and G3 more. A larger neuron inverter switches its output harder for the same overdrive, but takes more of the coupling and draws more crowbar current. We drew the core at three unit capacitances and four inverter sizes, extracted every variant and measured each one on the same benches, and the library cells now take the point chosen here.

## Design points

| unit | MIM rectangle | hevel_nvl width |
|---|---|---|
| 5 fF | 1.14 x 2.75 um | 55.20 um |
| 10 fF | 1.65 x 3.87 um | 61.44 um |
| 20 fF | 3.35 x 3.87 um | 83.52 um |

| size | L | Wn | Wp | trip point at tt (bare inverter, schematic) |
|---|---|---|---|---|
| l13n30 | 0.13 um | 0.30 um | 0.43 um | 0.600 V |
| l13n60 | 0.13 um | 0.60 um | 0.80 um | 0.600 V |
| l13n120 (the library) | 0.13 um | 1.20 um in two fingers | 1.60 um in two fingers | 0.600 V |
| l13n240 | 0.13 um | 2.40 um in three fingers | 3.285 um in three fingers | 0.600 V |
| l20n30 | 0.20 um | 0.30 um | 1.00 um | 0.601 V |
| l30n30 | 0.30 um | 0.30 um | 1.45 um | 0.600 V |

The generator and the variant names (hevel_nvl_u5_l13n60 and so on) are described in the note "NVL core layout", section Variants. Every variant passed DRC and LVS in `signoff run signoff/sweep.toml --only drc,lvs` at commit 4afb261, and again on the mirrored floorplan at commit 5ca5358 with the wider sizes and the drive 2 variants.

## Unit sweep bench

The unit sweep is a command bench (`python -m hevel.unitsweep`) of its own configuration, signoff/study.toml, which adds it to the library's. CI does not run it, because its variants are no library cells and the choice is made. For each variant it runs the drift bench's walk of the note "NVL core benches" with 12 ns slots in place of 6 ns, so that a variant slower than the library still settles before each sample. The walk takes all 12 changes of A B in every function and visits all 32 combinations.

| figure | meaning |
|---|---|
| margin_UNIT_mv, margin_pre_UNIT_mv | smallest FG_M and FG_P margin over the 32 combinations, just after calibration |
| delay_UNIT_ns | slowest A, B or A-and-B to Y delay just after calibration, 8 fF on Y |
| delay_margin_UNIT_ns | the same with the floating gates shifted until the worst combination keeps 30 mV, the slowest of the drift bench's four sign pairs (the results below took only the two pairs that move together) |
| static_power_UNIT_uw | supply power in operation, the mean over the 32 combinations |
| area_UNIT_um2 | width times height of the variant's LEF |

UNIT is 5ff, 10ff or 20ff at the library's inverter size, and carries the size tag for the other sizes (10ff_l30n30). The chosen study (`signoff sim signoff/study.toml unit_sweep`) runs the three units at the library's size. Until the study's choice was made it ran in CI and filled the stretch rows unit_sweep_margin_5ff, _10ff and _20ff, unit_sweep_delay_10ff and unit_sweep_static_power_10ff, which the specification no longer holds. The library's own point is simulated on the netlist of hevel_nvl that sign-off extracts, and the other two units on the variants that `make study-views` extracts. `make unit-sweep` runs the whole grid, with the retention bench on every variant too, at tt and ss, then the retention bench alone at tt, 125 C and 1.32 V, and writes doc/unit_sweep.csv.

## Results

These come from the commands of `make unit-sweep`: `signoff sim signoff/hevel.toml unit_sweep -D sweep="grid --retention --jobs 3"` with the code of commit 7c57c6c, which took margins and static power from the walk with 12 ns slots, and the hot retention run with `--retention-only --corner tt --at temp=125 --at vdd=1.32` with the code of commit ae5d4e7. The layouts are those of commit ae5d4e7, where the library was still at 10 fF and l30n30 and the floating gate still had a TopMetal1 plate over the whole array (section Antenna rule). doc/unit_sweep.csv holds every figure. Its static power was read from single samples of the supply current, on which the trapezoidal rule rings by up to 10 uW from one step to the next, so it is left out here (the bench now averages over the last ns of each sample, table below). Each pair is tt / ss, and retention is tt / ss / tt at 125 C and 1.32 V. The last column is the kit's antenna deck on the variant drawn with the TopMetal1 strip of commit d463132.

| variant | FG_M margin (mV) | FG_P margin (mV) | delay (ns) | delay with 30 mV left (ns) | area (um2) | retention (us) | Ant.b markers |
|---|---|---|---|---|---|---|---|
| u5_l13n30 | 64.1 / 57.5 | 78.3 / 71.3 | 2.56 / 4.90 | 2.88 / 5.45 | 293.1 | 247 / 39.8 / 5.09 | 8 |
| **u5_l13n60** | 60.1 / 55.7 | 73.0 / 67.6 | 1.66 / 2.97 | **1.81 / 3.20** | 293.1 | 154 / 37.5 / 4.74 | none |
| u5_l20n30 | 59.6 / 51.8 | 72.4 / 65.7 | 2.03 / 3.59 | 2.24 / 3.88 | 293.1 | 118 / 31.1 / 3.93 | none |
| u5_l30n30 | 54.9 / 47.8 | 64.0 / 60.5 | 2.12 / 3.74 | 2.31 / 4.01 | 293.1 | 63.6 / 24.8 / 2.98 | none |
| u10_l13n30 | 73.4 / 65.2 | 87.7 / 79.1 | 2.71 / 5.15 | 3.23 / 6.07 | 326.2 | 544 / 93.4 / 11.3 | 8 |
| u10_l13n60 | 71.2 / 64.9 | 84.7 / 77.3 | 1.79 / 3.19 | 2.04 / 3.60 | 326.2 | 321 / 92.4 / 10.9 | 4 |
| u10_l20n30 | 70.6 / 60.7 | 84.2 / 75.4 | 2.15 / 3.80 | 2.52 / 4.35 | 326.2 | 239 / 79.2 / 9.20 | none |
| u10_l30n30 (the former library point) | 67.7 / 58.1 | 78.5 / 72.1 | 2.22 / 3.92 | 2.59 / 4.46 | 326.2 | 131 / 69.1 / 7.46 | none |
| u20_l13n30 | 78.7 / 69.5 | 93.0 / 83.6 | 3.25 / 6.15 | 4.00 / 7.49 | 443.5 | 1108 / 199 / 23.8 | 8 |
| u20_l13n60 | 77.6 / 70.2 | 91.5 / 82.9 | 2.20 / 3.92 | 2.58 / 4.54 | 443.5 | 646 / 204 / 23.2 | 8 |
| u20_l20n30 | 77.1 / 65.9 | 91.1 / 81.1 | 2.60 / 4.59 | 3.14 / 5.39 | 443.5 | 478 / 177 / 19.9 | 4 |
| u20_l30n30 | 75.7 / 64.4 | 87.7 / 79.2 | 2.66 / 4.72 | 3.21 / 5.50 | 443.5 | 261 / 158 / 16.6 | none |

Every variant keeps all 32 combinations beyond 30 mV at both corners. In the drift bench's run of the chosen core at tt and ss (commit 6196969), Y glitched through mid-swing in two steps of the walk, A and B rising together under XOR (00 to 11) and falling together under XNOR (11 to 00). Y must hold in both, so these are glitches of a double input change, and a register that samples Y after the slowest delay does not see them. The slowest step is the same in every variant, A and B rising together under NOR (Y rises) or falling together under NAND (Y falls).

- The short, wide inverter (l13n60) is the fastest at every unit. Its 0.13 um gate takes less of the coupling than the 0.30 um one, so the margin is higher, and its drive for the same overdrive is higher too.
- The narrow short inverter (l13n30) has the highest margin of each unit, but it drives its output too weakly and is the slowest of all.
- A smaller unit is faster at every size, because the minimum-size input drivers and the G3 switch charge less. The margin falls by about 10 mV from 10 to 5 fF.
- Retention grows with the unit and is longest with the short inverters, whose gates leak less into the floating gate. At 25 C most of the drift goes into the pre-inverter's own gates (note "NVL core benches", section Retention bench), so the 0.13 um inverters hold two to four times longer than the 0.30 um ones at tt.

The three units at the chosen inverter size, drawn with the TopMetal1 strip, come from `signoff sim signoff/hevel.toml unit_sweep fpd retention drift` at commit 3b00a2c, which runs them as CI does, with the drift bench's 6 ns slots and the margins and static power from the FPD pattern. The grid's figures of the same variants lie within 0.5 mV and 0.03 ns of them.

| unit at l13n60 | FG_M margin (mV) | FG_P margin (mV) | delay (ns) | delay with 30 mV left (ns) | static power (uW) | area (um2) |
|---|---|---|---|---|---|---|
| 5 fF (the library) | 60.3 / 56.0 | 72.6 / 67.5 | 1.64 / 2.94 | 1.79 / 3.19 | 8.13 / 3.27 | 293.1 |
| 10 fF | 71.5 / 65.2 | 84.6 / 77.4 | 1.77 / 3.17 | 2.02 / 3.62 | 7.19 / 2.91 | 326.2 |
| 20 fF | 77.8 / 70.4 | 91.5 / 83.0 | 2.18 / 3.90 | 2.57 / 4.53 | 6.71 / 2.73 | 443.5 |

## Antenna rule

The floating gate may carry no diode, so the kit's antenna rule Ant.b holds all metal on it to 200 times the gate area of its neuron inverter. The unit sweep itself does not see this, because sign-off's drc leaves antennas out, and the kit's antenna deck runs only on the routed block. With a TopMetal1 plate over the whole array, the routed block of the 5 fF l13n60 core had 16 markers, four on each floating gate. The generator now keeps the floating gate's TopMetal1 to one strip across the row (note "NVL core layout", section Design points). We ran the kit's antenna deck (`run_drc.py --antenna_only`, as `python -m hevel.block check` runs it) on every variant with the strip. A larger unit needs a longer strip, so with the 0.13 um inverters only the 5 fF l13n60 core keeps the rule, and the 20 fF array breaks it even with the l20n30 inverter.

## Choice at 5 fF

The grid above chose 5 fF units and the l13n60 inverter. It was the fastest core with 30 mV left, 3.20 ns at ss against 3.60 ns for the next (10 fF, l13n60) and 4.46 ns for the former library point, and the smallest. Of the 0.13 um cores it was also the only one that kept the antenna rule. Its cost was retention, 4.74 us on a typical die at 125 C and 1.32 V against 10.9 us at 10 fF. The study that follows replaced that choice.

## Core speed

Two levers were left after that choice: the wiring on the nets that the neuron inverters drive, and inverters wider than twice the minimum. The first is the mirrored floorplan (note "NVL core layout", section Wiring on the fast nets), which changes no device. For the second we drew l13n120 and l13n240 at 5 and 10 fF on that floorplan, and at l13n120 also the drive 2 variants, whose input drivers, SW2 selectors and G3 buffer are twice their size (note "NVL core layout", section Variants). Every delay with 30 mV left is now the slowest of the drift bench's four sign pairs (note "NVL core benches", section Drift bench), and in every variant the slowest pair is FG_P up with FG_M down, on NOR with A and B falling.

The figures come from the studies speed and drive of signoff/study.toml, run with `-D sweep="speed --retention --jobs 3"` and the same with `--retention-only --corner tt --at temp=125 --at vdd=1.32`, which `make speed-sweep` now runs. The speed study ran with the code of commit bc708af and the drive study with that of commit d1e68f3, both on the floorplan of commit f1eb208 and before the library took the point chosen here. Each pair is tt / ss. The hot duty cycle is the 107.1 ns window over the hot retention. The kept fraction is the weighted-inverter testbench's pre_kept at tt (row preinv_kept_fraction, at least 0.80). For the wide cores we ran `signoff sim signoff/hevel.toml weighted_inverter` in a scratch copy of commit 73b0bf1 whose library point and two inverter schematics were edited to each point in turn, and the figure of l13n60 at 5 fF is that of the CI run of commit 9df3584. doc/unit_sweep.csv holds every figure.

| variant | FG_M margin (mV) | delay (ns) | delay with 30 mV left (ns) | static power (uW) | area (um2) | retention (us), tt / ss / hot | hot duty cycle | pre_kept | Ant.b |
|---|---|---|---|---|---|---|---|---|---|
| u5_l13n60 | 57.1 / 53.3 | 1.34 / 2.39 | 1.69 / 3.01 | 8.06 / 3.24 | 293.1 | 130 / 31.6 / 4.09 | 2.6 % | 0.823 | none |
| u5_l13n120 | 48.0 / 45.8 | 0.98 / 1.72 | 1.13 / 1.97 | 18.4 / 7.30 | 293.1 | 65.5 / 21.5 / 3.14 | 3.4 % | 0.739 | none |
| u5_l13n240 | 34.0 / 34.2 | 0.83 / 1.41 | 0.85 / 1.45 | 48.3 / 19.3 | 295.7 | 8.79 / 5.16 / 1.52 | 7.0 % | not run | none |
| u10_l13n60 | 69.6 / 63.7 | 1.42 / 2.53 | 2.01 / 3.53 | 7.15 / 2.89 | 326.2 | 316 / 86.4 / 10.2 | 1.0 % | not run | 4 |
| **u10_l13n120** | 64.0 / 59.1 | 1.08 / 1.87 | **1.38 / 2.39** | 15.5 / 6.21 | 326.2 | 191 / 74.5 / 9.04 | 1.2 % | 0.852 | none |
| u10_l13n240 | 53.6 / 51.1 | 0.92 / 1.56 | 1.07 / 1.83 | 38.2 / 15.4 | 331.3 | 91.5 / 53.6 / 6.89 | 1.6 % | 0.761 | none |
| u5_l13n120_x2 | 48.2 / 46.0 | 1.07 / 1.89 | 1.23 / 2.19 | 18.4 / 7.32 | 453.7 | 66.3 / 21.8 / 3.17 | 3.4 % | as u5_l13n120 | none |
| u10_l13n120_x2 | 64.1 / 59.3 | 1.09 / 1.93 | 1.43 / 2.52 | 15.5 / 6.23 | 453.7 | 190 / 74.8 / 9.07 | 1.2 % | as u10_l13n120 | none |

What each step bought and cost, with 30 mV left at ss:

- The mirrored floorplan alone took the 5 fF l13n60 core from 3.19 to 2.58 ns, both on the drift bench's two pairs that move together (the CI run of commit 9df3584, and `signoff sim signoff/hevel.toml drift` at commit f1eb208). Over all four pairs it is 3.01 ns. It changed no device, so static power and area stayed. The FG_M margin at ss fell from 56.0 to 53.2 mV in the same two runs, because the G3 plate next to the island couples a little more into FG_M.
- Twice the inverter width (l13n120) cut the delay by 35 % at 5 fF and 32 % at 10 fF. It more than doubled the static power, took 5 to 9 mV of margin, and cut the hot retention by a quarter at 5 fF and by a tenth at 10 fF.
- Four times the width (l13n240) cut another 26 % at 5 fF, but it left 34 mV of margin at 5 fF, a hot duty cycle of 7.0 %, and six times the static power of l13n60.
- The wider inverter's gate takes its share of the coupling. The pre-inverter keeps 0.739 of it at 5 fF with l13n120 and 0.761 at 10 fF with l13n240, under the 0.80 that the specification asks, while 10 fF with l13n120 keeps 0.852.
- Drive 2 made both l13n120 cores slower, by 11 % at 5 fF and 5 % at 10 fF, and larger by 55 % and 39 %. The doubled drivers need 26.9 um of row, and the wider G3 buffer and switch lengthen OUT_P again between the two switches. On the extracted 5 fF l13n120 netlist, a one-off edit that doubled only those devices and kept the wiring cut the drift bench's fresh delay at tt by 4 %, from 985 to 945 ps, so the devices could never buy much. The edit and its run are not kept.

## Choice

The rule takes the fastest core with 30 mV left at ss over all four sign pairs that keeps Ant.b and whose hot duty cycle meets the limit of 5 %. We add that it must meet every row of the specification that its stages are judged by, which rules out the two cores under the kept fraction of 0.80. The library therefore takes 10 fF units and the l13n120 inverter (Wn 1.20 um, Wp 1.60 um, two fingers), at 2.39 ns at ss with 30 mV left against 3.01 ns for the former library core on the same floorplan and bench. u5_l13n120 would be 18 % faster and u10_l13n240 23 % faster, but their pre-inverters keep too little of the coupling, and u5_l13n240 also breaks the duty cycle.

Its cost is static power, 15.5 uW at tt and 6.21 uW at ss against 8.06 and 3.24 uW, which the fabric pays in every slice, and 11 % more area. Its hot retention is 9.04 us, so the refresh takes 1.2 % of the time. hevel_nvl is now 61.44 um wide, hevel_preinv 20.64 um and hevel_maininv 23.52 um. The column pitch is fixed from these widths when the NVL slice is drawn.

## Refresh interval

The refresh interval is the shortest retention time of every run of the retention bench on the library's hevel_nvl. It is set on a typical die at 125 C and 1.32 V, where SW1 leaks the most (calsw bench, sw1_leakage_hot). These are the rows retention_time, retention_time_hot and refresh_duty_cycle of `signoff run signoff/hevel.toml` at commit 927f9cf, on the library core at 10 fF and l13n120. The duty cycle at 125 C is the retention bench's own figure of those runs.

| run | retention | set by | refresh duty cycle |
|---|---|---|---|
| tt | 191 us | FG_P drifting down | 0.056 % |
| ss | 74.5 us | FG_M drifting down | 0.14 % |
| tt, 125 C, 1.32 V | 9.04 us | FG_M drifting down | 1.18 % |
| ss, 125 C, 1.32 V | 94.8 us | FG_M drifting down | 0.11 % |

The refresh interval is therefore 9.04 us, and the column's clock is stopped for 107.1 ns of it, 1.2 % of the time, against 2.3 % for the former 5 fF core. On the ff process at 125 C and 1.32 V the present core loses functions within the 9.04 us interval, and that corner waits in signoff/pending.

## A switch that leaks less

SW1 sets 82 % of the hot die's worst drift (note "NVL core benches", section Retention bench). We drew SW1 as a stack of two NMOS of W 0.45 um (hevel_calsw_s2n45) and ran benches/calsw.sp on its extracted netlist with each corner's deck of a `signoff sim signoff/hevel.toml calsw` run, the cell's netlist renamed to hevel_calsw.

| SW1 | leakage, tt at 125 C and 1.32 V | leakage at ss | time constant at ss, 90 fF | injection at tt |
|---|---|---|---|---|
| one NMOS, W 0.30 um (library) | 269 pA | 23.5 pA | 11.4 ns | 2.09 mV |
| two NMOS in series, W 0.45 um | 133 pA | 13.6 pA | 14.1 ns | 3.82 mV |

A longer single device leaks more, not less, in this kit: a schematic operating point at tt, 125 C and 1.32 V gave 702 pA at L 0.18 um and 1582 pA at L 0.26 um against 269 pA at 0.13 um. The stack halves the leakage, but its time constant is 94 % of the 15 ns that the specification allows, so seven time constants take 99 ns of the 100 ns PHASE1, and its injection nearly doubles. At most it would double the hot retention, from a duty cycle of 2.3 % to about 1.3 %, so the library keeps the single SW1. The retention bench could not read hevel_nvl_u10_l30n30_s2n45 in the grid: its largest upward FG_M rate (combination 11000) changed by 7 to 15 % between the two halves of the bench's window at every corner, which the bench refuses (more than 5 %). That variant has no row in doc/unit_sweep.csv.

## Yield under mismatch

The row fpd_yield runs the FPD bench on 10 mismatch samples at tt in CI and takes the mean of `holds`, which is 1 when at least 30 of the 32 combinations keep 30 mV. Every sample must hold (at least 0.99). Ten is the fewest that the specification allows, and the note "CI time" gives their cost.

`make fpd-yield`, which is `signoff sim signoff/hevel.toml fpd --corner tt --samples 300 --seed 20261220`, ran on the former 5 fF l13n60 cell with the TopMetal1 strip at commit 943e0f4. All 300 samples held all 32 combinations, so the yield is 300 of 300 (1.000). Over the samples the smallest FG_M margin lay between 48.8 and 63.8 mV (sigma 2.5 mV), and the smallest FG_P margin between 67.0 and 74.5 mV (sigma 1.5 mV). The calibrated thresholds spread by 8 mV (sigma), which the calibration takes out. The same command on the 10 fF l13n120 core at commit 5ca5358 also held all 300 samples (1.000). Its smallest FG_M margin lay between 57.4 and 67.8 mV (sigma 2.1 mV) and its smallest FG_P margin between 73.2 and 78.6 mV (sigma 1.1 mV), read from the samples' fpd_tt.csv reports.

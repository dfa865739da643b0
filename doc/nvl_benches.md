# NVL core benches

Four benches judge hevel_nvl after one calibration: the FPD bench, the initial-charge bench, the drift bench and the retention bench. Each is a `command` bench of the sign-off configuration (`python -m hevel.nvlbench fpd`, `initial-charge` and `drift`, and `python -m hevel.retention`). The command writes its own ngspice decks around the netlist that sign-off hands it, runs them one at a time with one thread, and prints its figures as `name = number`. It exits non-zero when a run fails, a measure finds nothing, ngspice reports an error, or a vector is missing.

## Fixture

Every deck uses the same calibration fixture as the characteriser and sign-off. SW1 and SW2 are high from t = 0, so the operating point is PHASE1 and the cells force the calibration pattern themselves. SW1 falls at 100 ns and SW2 at 101 ns, each in 100 ps. The inputs hold their first combination from t = 0 and first change at 120 ns, in slots that start at 110 ns.

The benches probe only the nets that hevel_nvl labels in its top cell (FG_P, FG_M, OUT_P and G3, as `xdut.fg_m`) and its ports.

| time | reading |
|---|---|
| 99.9 ns | calibrated thresholds, V(FG_P) and V(FG_M) with SW1 closed |
| 100.9 ns | released levels, SW1 open and SW2 still high |
| 0.5 ns before each slot ends | settled V(FG_P), V(FG_M), V(OUT_P), V(G3) and V(Y) |

## Logic check

`signoff`'s logic check walks hevel_nvl's inputs in 123 steps of 110 ns, because its step must let the first vector wait for the calibration. We tried a vector list of our own (the `vectors` key), which held the calibration pattern (C1 = C2 = C3 = 1, A = B = 0) in 19 unjudged vectors until the first input slot at 110 ns, and then took every single input change from each of the 32 states and every double change of A and B under every configuration, 192 changes in one closed walk at 6 ns or more a vector. `signoff` takes such a list for a cell with a fixture, and it passed at tt and ss. We did not keep it, for the cost below.

| run | logic check | arcs check of hevel_nvl |
|---|---|---|
| `signoff`'s own walk, 110 ns a vector | 123 changes (109 distinct single changes, no double change), 64.2 / 75.2 CPU s at tt / ss | 624 transients, 1246 CPU s (two-core run of commit 9c176ca), the input edge inside the calibration |
| our list | 192 changes (all 160 single and 32 double changes), 83.5 / 88.5 CPU s | 168 transients, about 9,900 s of ngspice run time, one deck a core (eight-core CI run of commit e0ce56b), every edge after the calibration |

The logic decks were run again with `/usr/bin/time ngspice -b`, four side by side on an otherwise idle eight-core machine. The quiet part of a 110 ns vector is cheap, so a change cost 0.43 CPU s at tt in our list against 0.52 s in the tool's walk, and the list cost 24 % more for 56 % more changes.

With a vector list the arcs check reaches each side state by replaying the list from the start up to the state's first visit, and so it times every edge after the calibration. In the CI run of commit e0ce56b every delay, slew and energy item of hevel_nvl passed at tt and ss, and only the leakage items failed, as before. But every arcs transient then simulates the calibration and the replayed vectors (28 on average over the 32 states, 57 at most), at about 60 CPU s a transient. By our count, a list that visits all 32 states in a Gray path first would cut the replays to about half, which would still leave the check near four times its CPU time without a list. That list was not run to the end. The step of 110 ns stays, and the `tool:` rows for the arcs of hevel_nvl in signoff/pending record what the list showed.

## FPD bench

The 32 combinations of C1 C2 C3 A B follow in binary order, 10 ns each, with 100 ps input edges. Each V(FG_M) and V(FG_P) is taken against its own calibrated threshold, on the side that the function table asks for, and is compared with two predictions.

- The ideal offset of hevel.fpd at V_INV = VDD/2, which is a multiple of VDD/14 at FG_M.
- The FPD recomputed from the netlist. Every element of hevel_nvl that touches FG_P or FG_M is read from the netlist, and its capacitance to each of its nets is measured in a small-signal run at 1 MHz with the corner's models, biased at the calibrated thresholds. Charge sharing then moves each gate from its released level by the swing of every coupled net. Plates, ports, G5, G3, OUT_P, OUT_M and SW2 move with the combination, and every other net is taken as static.

The recomputed FPD uses small-signal device capacitances at the trip point, so its error grows with the distance from threshold.

Each element is placed once in the small-signal deck, with every one of its nets on a source of its own, and one AC run a net position excites one net of every element. The current of the gate's own source must then equal the sum of the parts within 2 %. A deck with one copy of the element for each excited net failed that check in 7 of 10 mismatch samples at tt (seed 20261220), because every copy of a kit device draws its own mismatch. With one copy, `signoff sim signoff/hevel.toml fpd --corner tt --samples 10 --seed 20261220` gave 32 of 32 in every sample, with the least margin from 63.8 to 68.3 mV. Note that the capacitance run is still a separate ngspice run, so under mismatch its devices draw apart from those of the transient run it recomputes, and the recomputed figures carry that spread (about 0.12 fF sigma on the 70 to 80 fF of a gate).

| figure | meaning |
|---|---|
| pass_count | combinations with V(FG_M) on the right side by at least 30 mV |
| holds | 1 when pass_count is at least 30, else 0; its mean over mismatch samples is the yield of row fpd_yield |
| static_power_uw, static_power_max_uw | supply power in operation at the end of each slot, the mean and the largest over the 32 combinations |
| miss_count | the others, each also printed as a `miss` line with its value |
| min_margin_mv | smallest FG_M margin of the 32 |
| margin_below5_mv to margin_above5_mv | smallest FG_M margin at each ideal level, in steps of VDD/14 |
| min_margin_pre_mv | smallest FG_P margin |
| ideal_error_mv, recomputed_error_mv | largest signed difference of V(FG_M) less threshold from each prediction (pre_ for FG_P) |
| kept_main, kept_pre | coupling capacitance over all capacitance on the gate |
| cap_main_ff, cap_main_static_ff | all capacitance on FG_M, and the part on nets taken as static (same for pre) |
| release_main_mv | V(FG_M) at 100.9 ns less its threshold |
| injection_main_mv | the same, less the share of G3's move while SW2 still ties G3 to OUT_P, so the charge that the release of SW1 leaves on FG_M |
| threshold_main_v, threshold_pre_v | calibrated thresholds |

The bench also writes fpd_CORNER.csv in its run folder. `make fpd-plot` copies the reports of a sign-off run to doc/fpd_tt.csv and doc/fpd_ss.csv and draws doc/fpd.svg from them with hevel.fpdplot.

## Initial-charge bench

The FPD pattern is run twice, with `.ic` V(FG_P) = V(FG_M) = 0 and then = VDD on the top-cell names. A function counts when Y is within 10% of the right rail at all four input pairs. The run fails when ngspice reports an initial condition on a node that does not exist (`IC on non-existent node`), and when either gate does not start within 5 mV of its `.ic` value.

| figure | meaning |
|---|---|
| functions_from_zero, functions_from_vdd | functions right at all four input pairs, of 8 |
| y_correct_from_zero, y_correct_from_vdd | combinations with Y right, of 32 |
| min_margin_from_zero_mv, min_margin_from_vdd_mv | smallest FG_M margin after each start |

## Drift bench

Each function is set in turn, and A and B walk 00, 01, 00, 10, 00, 11, 01, 10, 01, 11, 10, 11, 00, which takes each of the 12 changes of A B once, the four in which both inputs move among them. Slots are 6 ns, edges have a 0.1 ns 20-80 % transition and Y drives 8 fF. A delay runs from the input's mid-swing to Y's last mid-swing crossing in the slot. The slowest of the 40 steps that move Y is the fresh delay, and the same walk visits all 32 combinations, which gives the fresh smallest FG_M and FG_P margins and the static power (the supply current of each combination at the end of its slots, averaged over the 32).

The allowed drift is that margin less 30 mV. Leakage pulls each floating gate towards its threshold from the side it sits on, so the two gates of one slow change can drift in opposite directions. Each gate is therefore shifted by the allowed drift in all four sign pairs below, with a 0.3 ns current pulse into FG_P and FG_M at 100.3 ns, after SW1 has opened, and the whole walk is run with each pair. The FG_M shift is read against the fresh run on the combinations one VDD/14 from threshold on the side that FG_M's shift approaches, and the FG_P shift over every combination. They must lie within 0.5 mV at FG_M and 1 mV at FG_P.

| pair | FG_P | FG_M |
|---|---|---|
| up | up | up |
| down | down | down |
| up_down | up | down |
| down_up | down | up |

The two pairs that move together run first. For each, a short run over the first two slots scales the charges to the shift before the whole walk is run. Charge sharing is linear and each gate's charge is scaled on its own, so the charge that a gate needed for a direction in these runs seeds the two mixed pairs, which need no short run. Every pair is allowed a second whole run, with its charges rescaled to the first run's shift, and the bench fails when the shift still misses after that. ngspice runs these decks with `trtol=1` and a 50 ps largest step, which kept the slowest delay within 1 ps of a 5 ps step.

| figure | meaning |
|---|---|
| delay_fresh_ps | slowest A-to-Y or B-to-Y delay just after calibration (delay_fresh_a_ps, _b_ps and _ab_ps by the inputs that move) |
| static_power_uw, static_power_max_uw | supply power in operation, the mean over the 32 combinations and the largest |
| delay_up_ps, delay_down_ps, delay_up_down_ps, delay_down_up_ps | the same with the gates shifted in each pair |
| delay_drifted_ps | the slowest of the four, whose pair the bench prints on a line `slowest pair:` |
| derate | delay_drifted_ps over the fresh delay |
| margin_fresh_mv, margin_fresh_pre_mv, shift_target_mv | fresh smallest FG_M and FG_P margins, and the shift that the FG_M margin allows |
| shift_up_mv to shift_down_up_mv | shift obtained at FG_M in each pair (shift_pre_up_mv and so on at FG_P) |
| margin_up_mv to margin_down_up_mv | smallest FG_M margin while shifted, 30 mV on the side that the pair's FG_M shift approaches |
| hazards_fresh, hazards_up to hazards_down_up | steps in which Y crossed mid-swing more often than its function asks |

Liberty of hevel_nvl holds fresh-charge delays, because sign-off's arcs check re-simulates it just after calibration. The derate is the stated factor for the slowdown late in a refresh interval.

The library's hevel_nvl was run with `signoff sim signoff/hevel.toml drift -j 2 --out build/runs/drift_pairs` at commit cfa6b63, on the netlist that the command extracts. The CPU time is that of the bench command alone on the header and netlist of each corner of that run, with `/usr/bin/time -v`, beside the same command with the bench code of commit 9df3584, which took only the pairs up and down.

| figure | tt | ss |
|---|---|---|
| delay_fresh_ps | 1640 | 2938 |
| shift_target_mv | 30.3 | 26.0 |
| delay_up_ps, delay_down_ps | 1747, 1787 | 3142, 3191 |
| delay_up_down_ps, delay_down_up_ps | 2176, 2090 | 3864, 3740 |
| slowest pair | up_down | up_down |
| derate | 1.327 | 1.315 |
| derate of the pairs up and down alone | 1.090 | 1.086 |
| transients, four pairs | 9 | 9 |
| CPU time, four pairs | 228 s | 224 s |
| transients and CPU time, two pairs (commit 9df3584) | 7, 193 s | 7, 200 s |

FG_P up with FG_M down is the slowest pair at both corners, and its slowest step is A and B falling together under NOR (Y rises), the change of design review item L3. It is 22 % slower than the slower pair that moves together at tt and 21 % at ss. The pairs up and down each needed their second whole run at both corners, and both mixed pairs met their shift in the first run from the seeded charges, within 0.1 mV at FG_M. The four pairs therefore cost two whole walks more than the two pairs at each corner. The machine was shared while these ran, and the same fresh deck took 21 s in one run and 33 to 44 s in another, so the two totals differ by less than those two walks. By the times of their decks and logs the mixed pairs took 64 s at tt and 58 s at ss, about 2.5 % of the 4899 CPU s of the CI run of commit a28d708 (note "CI time"). The derate of flow/nvl_derate.tcl (1.0896 at tt) is that of the pairs up and down alone. It is written again when the core is re-sized, and until then the derate comparison of `make signoff` fails.

## Retention bench

One deck holds 32 instances of hevel_nvl, one for each combination of C1 C2 C3 A B and named after it (x01011, whose Y drives the net y01011). Each instance holds its combination from t = 0 under the fixture, and after calibration the gates are left alone until 20 us. The bench probes FG_P, FG_M, OUT_P and G3 of every instance (`x01011.fg_m`) and its Y.

ngspice integrates this deck with Gear's method and a largest step of 1 us. The same deck at tt with the trapezoidal rule and a 100 ns step limit made 53 of the 64 gates fall, by up to 2.5 mV/us, for the first few hundred nanoseconds, and left settled levels up to 0.5 mV from a run with Gear's method and a 50 ps limit. With Gear's method and the 1 us limit the settled levels agreed with the 50 ps run within 6 uV, and the rates with a 100 ns run within 0.15 uV/us.

| reading | time |
|---|---|
| calibrated threshold of each gate, SW1 still closed | 99.9 ns |
| level after settling, and its margin on the side the function table asks for, as in the FPD bench | 107.1 ns |
| drift rate, and the rates over the two halves of the window | 1 to 3 us |
| Y right | 107.1 ns and 20 us |

The window is early and short. Some gates still settle for about 200 ns after SW2 falls, and a gate's leakage falls as it drifts, so a late or long window would read a smaller rate. At 125 C and 1.32 V the fastest gate moves 12.7 mV in the window, 2.7 % of its distance from threshold, and the slowest gate of all four runs (8.7 uV/us at ss) still moves 17 uV. The bench fails when the two halves of a worst rate differ by more than 5 % of it, and when any reading is not a number.

The charge that a gate loses does not depend on the combination it is read at, and the inputs may change at any time between refreshes. The worst case of a gate and direction is therefore the largest rate in that direction over the 32 combinations, held while the combination with the least margin on the side that this direction approaches is read. A gate that must stay below its threshold is approached by an upward drift. Its time is the margin less 30 mV over the rate. A direction in which no combination drifts gives no time, and a margin already under 30 mV gives 0 and a `miss` line. The refresh window runs from SW1 rising until the outputs have settled after SW2 falls (101 ns, 0.1 ns and 6 ns of the fixture), 107.1 ns in all.

| figure | meaning |
|---|---|
| rate_main_up_mv_per_us, rate_main_down_mv_per_us | largest drift rate of FG_M up and down, as a size (rate_pre_ for FG_P) |
| rate_main_up_first_half_mv_per_us, _second_half_ | the rate of the same combination over 1 to 2 us and 2 to 3 us |
| margin_main_up_mv, margin_main_down_mv | least FG_M margin among the combinations that the direction approaches |
| time_main_up_us, time_main_down_us | that margin less 30 mV over that rate |
| time_us | least of the four times |
| duty_cycle_pct | refresh window over time_us, left out when time_us is 0 |
| threshold_main_v, threshold_main_spread_uv | mean calibrated threshold of the 32 instances, and its spread |
| window_drift_mv | drift of the fastest gate over the window |
| y_correct, y_correct_held | combinations with Y right after settling and at 20 us |

The bench prints every combination's offsets, margins and rates, and the combinations that set each rate and margin. It also writes retention_CORNER.csv in its run folder.

These results come from `signoff sim signoff/hevel.toml retention --corner tt` and `--corner ss`, each of which also runs the row at 125 C and 1.32 V, on the extracted hevel_nvl, with the bench code of commit a6310be and the layout of commit 0de1825, where the core still had 10 fF units and the l30n30 inverter. The present core's retention is in the note "NVL design study". The CPU time is that of the command alone on the header of each run, with `/usr/bin/time -v`.

| figure | tt | ss | tt, 125 C, 1.32 V | ss, 125 C, 1.32 V |
|---|---|---|---|---|
| time_us | 131.0 | 69.1 | 7.46 | 66.1 |
| set by | FG_P down | FG_M down | FG_M down | FG_M down |
| duty_cycle_pct | 0.082 | 0.155 | 1.44 | 0.162 |
| rate FG_M up, down (mV/us) | 0.213, 0.252 | 0.060, 0.408 | 0.443, 4.99 | 0.126, 0.561 |
| rate FG_P up, down (mV/us) | 0.300, 0.377 | 0.089, 0.510 | 0.639, 6.34 | 0.179, 0.750 |
| margin FG_M up, down (mV) | 68.5, 67.7 | 67.9, 58.2 | 83.5, 67.2 | 86.6, 67.1 |
| margin FG_P up, down (mV) | 79.4, 79.4 | 75.4, 71.6 | 91.2, 84.4 | 93.5, 85.7 |
| threshold_main_v | 0.5999 | 0.5516 | 0.6801 | 0.6842 |
| window_drift_mv | 0.75 | 1.02 | 12.7 | 1.50 |
| y_correct_held | 32 | 32 | 32 | 32 |
| CPU time | 33 s | 38 s | 35 s | 36 s |

In every run each gate drifts towards its own threshold, which is towards the level of its inverter's output. The fastest rates come from the combinations farthest from threshold (00111 under ALL-1 for FG_M down, 11000 under ALL-0 for FG_M up, 11011 and 11111 for FG_P down), and the least margins from those nearest to it (01000 under NOR for FG_M down). The near combinations drift far more slowly themselves (FG_M of 01000 at 0.12 mV/us at tt, 125 C, 1.32 V), so the time is reached only when the inputs sit at the fastest combination for most of an interval and then move to the nearest one. The halves of the four worst rates agree within 0.9 % at every point.

The worst rate was compared with SW1's leakage at its own bias. At tt it is FG_P of 11111 (AND), and at 125 C and 1.32 V FG_P of 11011 (ALL-0), both about 440 to 480 mV above threshold with OUT_P at VSS. Operating points of the extracted hevel_calsw and hevel_preinv (`signoff extract signoff/hevel.toml hevel_calsw hevel_preinv`) on the header of each run held FG at the gate's level at 2 us (1.0388 V and 1.1459 V) and OUT at OUT_P's level (5 uV and 0.25 mV), with SW1 and SW2 at VSS and the pre-inverter's inputs and G5 at VDD, and gave the current drawn from FG. The capacitance is fpd.cap_pre_ff from `signoff sim signoff/hevel.toml fpd --corner tt`, and with `--at temp=125 --at vdd=1.32`, at commit 0de1825.

| point | worst rate | cap_pre_ff | SW1 | SW1 over C | pre-inverter | both over C |
|---|---|---|---|---|---|---|
| tt | 0.377 mV/us | 69.87 fF | 4.52 pA | 0.065 mV/us | 21.2 pA | 0.368 mV/us |
| tt, 125 C, 1.32 V | 6.34 mV/us | 69.94 fF | 365 pA | 5.22 mV/us | 68.6 pA | 6.20 mV/us |

SW1 alone gives 17 % of the worst rate at tt and 82 % hot. The rest flows into the gates of the pre-inverter's own transistors, as the kit's MIM model has no DC path, and the two together give 98 % at both points. Note that the calsw bench takes SW1's leakage at FG = VDD/2 with OUT at VSS, where SW1 leaks less than at these levels (`signoff sim signoff/hevel.toml calsw --corner tt` gave 3.18 pA at tt and 269 pA at 125 C and 1.32 V).

## Results

These come from `signoff sim signoff/hevel.toml BENCH --corner CORNER` on the extracted netlist of hevel_nvl from `signoff extract`, with `taskset -c 0,1`, one bench and corner at a time, with the bench code of commit 3b0f8cb and the layout of commit 20dc41b. That core had 10 fF units and the l30n30 inverter, and the drift walk then took only the eight single-input steps and the two sign pairs that move together. The present core's figures are in the note "NVL design study". doc/fpd_tt.csv, doc/fpd_ss.csv and doc/fpd.svg come from the FPD runs of `signoff run signoff/hevel.toml` at commit 927f9cf, on the present core at 10 fF and l13n120, through `make fpd-plot`.

| figure | tt | ss |
|---|---|---|
| fpd.pass_count | 32 | 32 |
| fpd.min_margin_mv | 67.8 | 58.2 |
| margin at -5, -3, -1 VDD/14 (mV) | 376.4, 219.1, 68.3 | 348.8, 205.8, 67.7 |
| margin at +1, +3, +5 VDD/14 (mV) | 67.8, 221.9, 383.7 | 58.2, 198.7, 345.2 |
| fpd.min_margin_pre_mv | 78.6 | 72.2 |
| fpd.recomputed_error_mv | -3.6 | 3.7 |
| fpd.kept_main | 0.904 | 0.915 |
| fpd.injection_main_mv, injection_pre_mv | 1.2, -6.1 | -0.9, -6.7 |
| initial_charge.functions_from_zero, _from_vdd | 8, 8 | 8, 8 |
| drift.delay_fresh_ps | 2172 | 3831 |
| drift.delay_up_ps, delay_down_ps | 2483, 2534 | 4158, 4354 |
| drift.derate | 1.166 | 1.136 |

The slowest fresh step at both corners is A or B falling with NOR selected and the other input low (Y rises). A separate deck that measured the A step alone with `meas` and a 5 ps largest step gave 2167 ps at tt, against 2172 ps from the bench. The same benches on the schematic gave a smallest margin of 70.0 mV at tt and 60.1 mV at ss, and a fresh delay of 1250 ps and 2178 ps, so the extracted wiring costs little margin but adds 74 % to the delay at tt. A drift run at ss with 8 ns slots in place of 6 ns moved every delay by less than 2 ps.

| bench | tt | ss |
|---|---|---|
| fpd | 21 s | 22 s |
| initial_charge | 38 s | 38 s |
| drift | 89 s | 98 s |

## Faults

Two deliberate faults show that the benches see a broken core. Each is a patch under tests/faults/ that edits the layout generator and the schematic alike, so DRC and LVS of the faulty hevel_nvl still pass and only a bench can catch it. Sign-off's faults check plants each patch in a copy, runs `make build-views` there and simulates the named row alone on the extracted netlist.

| patch | change | entry | row | clean | faulty |
|---|---|---|---|---|---|
| sw1_removed | SW1 (XS1) left out of the pre-inverter's switch XPSW, the main inverter's switch unchanged | sw1_removed_zero | initial_charge_zero | 8 | 0 |
| | | sw1_removed_vdd | initial_charge_vdd | 8 | 0 |
| c1_c2_swapped | C1 couples into FG_P with two MIM units and C2 with one | c1_c2_swapped_fpd | fpd_combinations | 32 | 24 |
| | | c1_c2_swapped_logic | hevel_nvl's logic, Y at tt and ss | 123 of 123 steps agree | 30 of 123 steps differ |

The figures are the same at tt and ss. Without SW1, FG_P keeps the charge that `.ic` gives it, so OUT_P stays high after a start from 0 and low after a start from VDD. Y is then right in 12 of the 32 combinations and no function is right at all four input pairs. With C1 and C2 swapped, the pre-inverter gives the wrong output in the two mixed combinations of A and B under NOR, XNOR, XOR and NAND, and G3, three of the main inverter's seven units, then moves V(FG_M) by six steps of VDD/14 to the wrong side.

Before the entries were written, each patch was applied to a copy and checked with `signoff run signoff/hevel.toml --only drc,lvs`. Both passed, with 88 devices matched in the faulty hevel_nvl against 89 in the clean one for sw1_removed. With only the generator of c1_c2_swapped applied, LVS fails on the areas of XKC1 and XKC2A, so the swap is real in the layout.

The swapped capacitors also fail hevel_nvl's logic check. With the patch applied to a copy, `signoff run signoff/hevel.toml --only logic` found 30 of the 123 steps wrong for Y at tt and at ss, against the Liberty function and the Verilog model alike, where the clean cell agrees in every step. On the vector list that we tried (section Logic check), the faults check of the CI run of commit e0ce56b found 48 of 193 steps wrong at tt.

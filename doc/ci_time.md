# CI time

CI must end within 60 minutes, and a later machine may have only two cores, so we time CI on two cores. Each timed run is a fresh clone of one commit with a copy of shared/ beside it, an empty HOME and `CI=true taskset -c 0,1 bash .ci/run`, on an eight-core machine with nothing else running. To make sure of that, process accounting (Debian's acct) was on for the whole run and a sampler logged every process on the other six cores every 30 s. In the run of commit 9c176ca the processes outside CI's own process tree used 0.9 CPU seconds in all, the sampler's `ps` and a few reads of the log.

Wall times come from a time stamp on every line of the CI log and from the sign-off report. CPU times come from the accounting records, summed over each stage's process tree. Each ngspice, KLayout, Magic and Netgen process was matched to its deck or log by the time it ended, which gives the CPU time of each check, cell and bench.

The profile below is of commit 9c176ca on 2026-12-20, which holds the cuts. The run of commit 5be786f on the same day, just before them, is the "before" of each cut. A second run of the same code, the merge commit dc662cb, is the last section.

## Stages

| stage | budget | wall | CPU | command |
|---|---|---|---|---|
| Debian packages and the Python environment | | 50 s | 46 s | first lines of .ci/run and `make test` |
| layout and LEF of every cell | 5 min | 9 s | 5 s | `make build-views` |
| characterisation, tt and ss | 15 min | 11 min 36 s | 1179 s | `make lib` (extraction 5 s, hevel.characterise 1174 s) |
| unit tests | | 3 min 6 s | 102 s | `make unit` |
| routed block | 5 min | 3 min 14 s | 85 s | `make block` (the flow 73 s, its preparation and checks 12 s) |
| datasheets | | 8 s | 4 s | `make datasheets` |
| `signoff run`, whole | 35 min | 23 min 43 s | 2781 s | `signoff run signoff/hevel.toml -j 2` |
| whole CI | 60 min | 36 min 22 s | 4214 s | `bash .ci/run` |

The characterisation, the unit tests, the routed block and the datasheets run side by side once the views are built, and took 11 min 45 s together. Every stage is within its budget. Over the whole run the two cores were busy 1.93 of 2 on average, so the CI time now follows the CPU time.

## Checks of the sign-off run

| check | wall | CPU | ngspice transients |
|---|---|---|---|
| arcs | 1182 s | 1512 s | 833 |
| spec | 633 s | 327 s | 26 and 2 small-signal (AC) runs |
| logic | 409 s | 306 s | 6 |
| faults | 239 s | 388 s | 14 and 2 small-signal runs |
| abutment | 294 s | 123 s | |
| routed | 343 s | 27 s | |
| drc | 118 s | 28 s | |
| lvs, pex, lef, liberty, rebuilt, original, lock | 10 s or less each | 7 s | |

The checks overlap, so their walls add up to more than the run. ngspice took 2529 of the run's 2781 CPU seconds. The faults start only when every other check has ended, and arcs ends last.

## ngspice by cell and check

| cell or bench | check | transients | CPU | mean a transient |
|---|---|---|---|---|
| hevel_nvl | characterisation: surveys, sweeps, leakage | 4, 8, 2 | 243, 524, 7 s | 61, 66, 3 s |
| hevel_nvl | arcs | 624 | 1246 s | 2.0 s |
| hevel_nvl | logic | 2 | 130 s | 65 s |
| hevel_cfg3 | characterisation: table, setup, hold, pulse, leakage | 32, 64, 64, 32, 2 | 71, 104, 132, 42, 5 s | 1.8 s |
| hevel_cfg3 | arcs | 191 | 265 s | 1.4 s |
| hevel_cfg3 | logic | 2 | 153 s | 77 s |
| hevel_rbuf_1 | characterisation | 34 | 2 s | 0.06 s |
| hevel_rbuf_1 | arcs | 18 | 2 s | 0.10 s |
| hevel_rbuf_1 | logic | 2 | 24 s | 12 s |
| drift | spec | 10 | 164 s | 16 s |
| initial_charge | spec | 4 | 59 s | 15 s |
| fpd | spec | 2 and 2 small-signal | 26 s | 13 s |
| calsw | spec (tt, ss and two hot points) | 4 | 33 s | 8 s |
| overdrive | spec | 4 | 24 s | 6 s |
| weighted_inverter | spec | 2 | 22 s | 11 s |
| c1_c2_swapped_logic | faults: hevel_nvl's logic | 2 | 108 s | 54 s |
| cfg3_clock_cut | faults: hevel_cfg3's logic | 2 | 116 s | 58 s |
| sw1_removed_zero, sw1_removed_vdd | faults: initial_charge | 4 each | 66 s, 63 s | 16 s |
| c1_c2_swapped_fpd | faults: fpd | 2 and 2 small-signal | 34 s | 17 s |

hevel_nvl's 624 arcs transients are the largest item of the whole run. `signoff` gives each side state of each arc a transient of its own, most of whose 330 ns is the fixture's calibration, and that check is not ours to change. The logic check simulates each cell and corner in one long transient (123 steps of 110 ns for hevel_nvl, 347 steps for hevel_cfg3).

## Cuts

Each cut was measured before and after. The whole-run figures are the two timed runs.

| cut | before (5be786f) | after (9c176ca) |
|---|---|---|
| Each logic fault names the cell whose items it must fail (`fails = "logic:hevel_cfg3/*"`), so its copy simulates that cell alone, and the longest fault is listed first | faults 450 s wall, 707 CPU s; cfg3_clock_cut 295 CPU s and c1_c2_swapped_logic 268 CPU s, each with the logic of every cell and both stated benches | faults 239 s wall, 388 CPU s; 116 and 108 CPU s |
| `make test` runs the characterisation, the unit tests, the routed block and the datasheets side by side | 14 min 19 s from the start to the sign-off run, one core idle through the unit tests and most of the block | 12 min 35 s |
| The stand-in's whole characterisation in the unit tests settles 1 ns an edge in place of the real cell's 6 ns | unit tests 106.5 CPU s, that test 27.3 s | 84.9 CPU s, 13.1 s (each run alone on one core) |
| `signoff run -j` and `LIB_JOBS` come from `nproc` | `signoff` already ran two processes at once under `taskset -c 0,1` | the same, now set by `SIGNOFF_JOBS` |
| whole CI | 40 min 42 s, 4422 CPU s | 36 min 22 s, 4214 CPU s |

Both faults are still caught, by the same items as before (hevel_cfg3's and hevel_nvl's logic at tt). The whole-run difference is within the spread between two runs of the same code (see the last section), so each cut is judged by its own before and after.

We looked at these and left them:

- The characteriser's hevel_nvl work (774 of its 1174 CPU s) already walks every side state of every input in one transient after one calibration, at each of the two survey points, and then the slowest states at every grid point in one transient a load. No transient answers a question that another one answers. The surveyed points walked again in the sweeps are the check that the floating-gate charge holds over a whole sweep, and by their share of the sweeps' simulated time they cost about 68 CPU s, 9 % of the hevel_nvl work.
- A shorter calibration window (design review item K1).
- The benches' own step limits. weighted_inverter.sp, for example, takes a 20 ps step limit from its print step over 300 ns. A coarser limit would lower the accuracy of every figure it prints, which is no cut that weakens nothing, so it was not tried.

## Budget for what is still to come

Each estimate comes from a measured run of something of its kind, in CPU minutes at tt and ss. The kit cells sg13g2_mux4_1 and sg13g2_dfrbp_1 were extracted with `signoff extract`. Our characteriser was run on the mux with every side state at all 16 grid points (267 CPU s at tt, 269 CPU s at ss), and a `signoff run --only arcs` and `--only logic` of a scratch configuration on the kit's own Liberty of both cells, on two cores, gave the cost of those two checks for a cell of each kind. None of these scratch runs is part of the project.

| to come | CPU min | basis |
|---|---|---|
| hevel_dffr_1 | 10.9 | hevel_cfg3's characterisation, plus recovery and removal searches at the cost of its setup job; `signoff`'s arcs and logic of sg13g2_dfrbp_1 |
| hevel_cfg4 | 19.7 | hevel_cfg3's characterisation, arcs, logic and clock-cut fault, times 4/3 |
| hevel_clkbuf_2 | 0.5 | hevel_rbuf_1 |
| hevel_mux4_1 | 10.7 | our characteriser and `signoff`'s arcs and logic on sg13g2_mux4_1 |
| hevel_fsel_1 | 7.4 | the mux's characterisation cost an output edge, with 72 edges a grid point against the mux's 128; hevel_nvl's 624 arcs transients at the mux's 0.2 CPU s each |
| three slices | 5.8 | the abutment check with 18 row cells in place of 10, growing with the square of the count; DRC, LVS and extraction at 3.5 CPU s a cell's area |
| three arrays | 2.8 | DRC, LVS and extraction of four slices each |
| unit sweep | 9.6 | three extracted units, each with the fpd and drift benches at tt and ss (in CI since commit 3ae17ef, measured 16.6) |
| retention | 5.1 | three runs (tt, ss, hot) of 32 combinations held 20 us each at a 10 ns step, at the fpd bench's 1.6 ms a time point (in CI since commit 3ae17ef, measured 1.9 for four runs) |
| mismatch | 2.2 | ten samples of the fpd bench at tt (6.5 for thirty) (in CI since commit 3ae17ef, measured 3.4 with the two nominal runs) |
| fmax | 62 | 36 runs of the NVL slice (six periods, two corners, fresh and both drifts) of about 20,000 time points at twice the drift bench's 2 ms a point, and 36 runs of the two CMOS slices and the kit reference of about 12,000 points at 2 ms |
| kit comparison | 8.8 | constraint searches of both flip-flops at hevel_cfg3's setup and hold cost, and the delays of the mux and the clock energy of the configuration cells |
| all to come | 146 | |

The run of commit 9c176ca took 70 CPU minutes. With everything above it would take about 216, which at the 1.93 cores that CI keeps busy is about 112 minutes on two cores, 52 minutes over the 60. Most of it lands in the sign-off run, whose benches grow by 88 CPU minutes (fmax 62 of them) and whose arcs, logic, faults and layout checks of the new cells and blocks add 27, so it would take about 83 minutes against its 35. The characterisation would grow to 51 CPU minutes, about 26 minutes on two cores against its 15, as hevel_mux4_1 and hevel_fsel_1 walk every side state at every grid point. Without fmax the total is about 80 minutes.

The budget is held in signoff/pending as ci_time:budget_to_come until a measured run shows it fits.

## Later runs

| commit | change | whole CI | side by side | `signoff run` | verdict |
|---|---|---|---|---|---|
| 4665a38 | one cell table, one ngspice runner, the FPD capacitance read under mismatch, 423 unit tests in place of 370 | 40 min 19 s, 4704 CPU s | 12 min 48 s, 1503 CPU s (characterisation 1297, unit tests 103) | 26 min 43 s, 3141 CPU s (faults 230 s) | OPEN, 12 passed, same items open |

The run of 4665a38 was made as the others were, with processes outside CI's tree at 1.6 CPU s in all. It lies within the spread of the two runs below. The unit tests took 103 CPU s against 102 and 100 there, although 53 were added, because most of the new ones read the cell table or run small decks.

The run of 3ae17ef adds the NVL design study: the unit sweep on three extracted units at tt and ss, the retention bench at tt, ss and 125 C with 1.32 V, the FPD bench on ten mismatch samples (row fpd_yield), and a drift walk that takes all 12 changes of A B in place of 8. It was made as the others were, with processes outside CI's tree at under 1 CPU s (the sampler's `ps`). It took 60 min 7 s, 7 s over the 60 minutes, and the row ci_time:two_core in signoff/pending holds that.

| commit | change | whole CI | side by side | `signoff run` | verdict |
|---|---|---|---|---|---|
| 3ae17ef | NVL design study: unit sweep, retention, ten mismatch samples, the 12-change walk; library core at 5 fF and l13n60 | 60 min 7 s, 7005 CPU s | 15 min 45 s, 1827 CPU s (characterisation 1189 of ngspice) | 43 min 32 s, 5130 CPU s | OPEN, 12 passed, same items open |

| bench of the sign-off run | ngspice transients | CPU |
|---|---|---|
| unit_sweep (3 units, tt and ss) | 40 | 997 s |
| drift | 14 | 415 s |
| fpd (2 nominal and 10 mismatch samples, each with its small-signal run) | 24 | 230 s |
| retention (4 runs) | 4 | 114 s |

The mismatch row's ten samples cost 197 CPU s. Thirty would add about 400 CPU s, which CI cannot hold, so the row keeps ten, the fewest that the specification allows.

The drift walk of 13 steps a function costs about 1.4 times the former walk of 9, and two of the four drifted directions needed the second scaled run that the bench allows (drift_up_2 and drift_down_2, about 40 CPU s each). The unit sweep simulates the library's own point again beside the fpd and drift benches, about a third of its 997 CPU s. Both are the first places to cut.

## Spread between runs

The merge commit dc662cb holds the same code as 9c176ca, and its run under the same conditions took 40 min 28 s and 4714 CPU s, 12 % more. Processes outside CI's own tree used 2.3 CPU s in all during it. The ngspice work grew the most (arcs 1820 against 1512 CPU s, the characterisation 1336 against 1129), while the unit tests, which are mostly Python, took 100 against 102 CPU s. The machine is a virtual one, so we take about 12 % as the spread of a whole run here and compare cuts on the same work.

| figure | 9c176ca | dc662cb |
|---|---|---|
| whole CI | 36 min 22 s, 4214 CPU s | 40 min 28 s, 4714 CPU s |
| side by side: characterisation, unit tests, block, datasheets | 11 min 45 s | 13 min 27 s |
| `signoff run` | 23 min 43 s, 2781 CPU s | 26 min 6 s, 3065 CPU s |
| faults | 239 s, 388 CPU s | 252 s, 416 CPU s |

A few processes ended within a second of one another, and those can be matched to the wrong log, so the smaller figures of the tables above (under about 30 CPU s) may have traded places between benches. The totals of a stage come from the process trees and are not affected.


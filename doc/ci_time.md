# CI time

CI must end within 60 minutes, and a later machine may have only two cores, so we time CI on two cores. Each timed run is a fresh clone of one commit with a copy of shared/ beside it, an empty HOME and `CI=true taskset -c 0,1 bash .ci/run`, on an eight-core machine with nothing else running. To make sure of that, process accounting (Debian's acct) was on for the whole run and a sampler logged every process on the other six cores every 30 s. In the run of commit 9c176ca the processes outside CI's own process tree used 0.9 CPU seconds in all, the sampler's `ps` and a few reads of the log.

Wall times come from a time stamp on every line of the CI log and from the sign-off report. CPU times come from the accounting records, summed over each stage's process tree. Each ngspice, KLayout, Magic and Netgen process was matched to its deck or log by the time it ended, which gives the CPU time of each check, cell and bench.

The latest two-core runs, of commits a999e1b and edd943a, come first, then those of commits 98f7291 and 285f4b4 with hevel_cfg3's pulse widths searched for both data values, then that of commit 56ca548 with the 10 fF l13n120 core, then that of commit a28d708, with the cuts made before the library doubles and the budget of the parts still to come. The profile of commit 9c176ca on 2026-12-20 follows it. The run of commit 5be786f on the same day, just before that profile's cuts, is the "before" of each of them. A second run of the same code, the merge commit dc662cb, is the last section.

## Runs of commits a999e1b and edd943a

Against 98f7291 commit edd943a changes documents, the datasheets' leakage row and the unit tests of the datasheet generator, and it makes the pulse bench's two equal transition constants one, which left its deck at tt the same when the two were compared. Commit a999e1b adds only the datasheet generator's check of the Liberty's units and seven unit tests of it. Both were run as the others were, with process accounting on, and both ended green with SIGNOFF OPEN, 12 checks passed and liberty and arcs open under their pending rows. The run of a999e1b started 55 minutes after that of edd943a ended, with an eight-core run between them.

| stage | edd943a wall | CPU | a999e1b wall | CPU | command |
|---|---|---|---|---|---|
| Debian packages, the Python environment, views, characterisation, unit tests, routed block and datasheets | 16 min 41 s | 1920 s (ngspice 1683 s) | 17 min 17 s | 1959 s (ngspice 1702 s) | the first lines of .ci/run and `make lib datasheets unit block` |
| `signoff run`, whole | 31 min 36 s | 3681 s (ngspice 3431 s) | 33 min 53 s | 3963 s (ngspice 3695 s) | `signoff run signoff/hevel.toml -j 2` |
| whole CI | 48 min 23 s | 5601 s | 51 min 13 s | 5921 s | `bash .ci/run` |

The run of edd943a is within 1 % of the CPU time of the run of 98f7291. That of a999e1b took 6 % more, nearly all of it in ngspice, whose decks the commit does not touch, so it is the machine's spread between runs. The eight-core runs of the same commits from fresh clones took 22 min 12 s and 5830 CPU s (edd943a) and 22 min 39 s and 6232 CPU s (a999e1b).

## Runs of commits 98f7291 and 285f4b4

These runs have the pulse search that tries both data values at each clock level and the bench cfg3_pulse. Commit 98f7291 differs from 285f4b4 only in unit tests: the pulse search's fast stand-in is searched once in place of four times (about 9 CPU s less), and two tests of the Liberty's time unit are added. Both runs were made as the others were, with process accounting on, and both ended green with SIGNOFF OPEN, 12 checks passed and liberty and arcs open under their pending rows. The run of 98f7291 started 9 minutes after that of 285f4b4 ended.

| stage | 285f4b4 wall | CPU | 98f7291 wall | CPU | command |
|---|---|---|---|---|---|
| Debian packages, the Python environment, views, characterisation, unit tests, routed block and datasheets | 11 min 35 s | 1326 s (ngspice 1164 s) | 17 min 11 s | 1977 s (ngspice 1728 s) | the first lines of .ci/run and `make lib datasheets unit block` |
| `signoff run`, whole | 27 min 28 s | 3192 s (ngspice 2981 s) | 30 min 20 s | 3589 s (ngspice 3345 s) | `signoff run signoff/hevel.toml -j 2` |
| whole CI | 39 min 7 s | 4519 s | 47 min 31 s | 5567 s | `bash .ci/run` |

The same work took 23 % more CPU time in the second run, and 32 % less in the first than the run of commit 56ca548, whose code both keep except for the change below. The machine's speed therefore moved more between these runs than the change weighs, so the change was measured on its own, one job a core with nothing else running:

| part | before (c11e781) | after (285f4b4) |
|---|---|---|
| hevel_cfg3's pulse job, tt and ss, 16 transients each | 30.4 + 24.9 CPU s | 55.6 + 55.1 CPU s |
| the bench cfg3_pulse, tt and ss, one transient each | none | 3.1 + 4.4 CPU s |
| the new unit tests of the pulse search and the bench | none | about 12 s |

The change adds about 75 CPU s, 1.7 % of the run of 285f4b4. The run count of the pulse job is unchanged, and each of its transients now holds four pulses in place of two. The eight-core run of commit 0274392, which differs from 285f4b4 only in where one helper function lives, took 16 min 51 s and 4473 CPU s from a fresh clone.

## Run of commit 56ca548

This run has the mirrored floorplan, the drift bench over four sign pairs and the library's core at 10 fF with the l13n120 inverter. It was made as the others were, and it ended green with SIGNOFF OPEN, 12 checks passed and liberty and arcs open under their pending rows. The eight-core run of the same commit from a fresh clone took 20 min 59 s and 4644 CPU s.

| stage | wall | CPU | command |
|---|---|---|---|
| Debian packages, the Python environment, views, characterisation, unit tests, routed block and datasheets | 17 min 51 s | 2032 s (ngspice 1756 s) | the first lines of .ci/run and `make lib datasheets unit block` |
| `signoff run`, whole | 38 min 59 s | 4564 s (ngspice 4248 s) | `signoff run signoff/hevel.toml -j 2` |
| whole CI | 56 min 54 s | 6616 s | `bash .ci/run` |

That is 35 % more CPU time than the run of commit a28d708 and 5 % more than the run of the same code as a28d708 at be2af33, so the spread between runs hides the change of the core. We therefore ran the parts that the core touches for the commit before the work (9df3584) and for 56ca548 side by side on the same machine at the same time, three cores each, from fresh clones.

| part | 9df3584 | 56ca548 | change |
|---|---|---|---|
| `signoff run signoff/hevel.toml --only spec -j 3` | 957 CPU s | 973 CPU s | +16 s |
| `signoff run signoff/hevel.toml --only arcs,logic -j 3` | 2028 CPU s | 2598 CPU s | +570 s |
| `python -m hevel.characterise --jobs 3 hevel_nvl` | 1088 CPU s | 1116 CPU s | +28 s |

The drift bench's two mixed pairs cost about what the fewer second runs of the same-sign pairs save, so the benches grew by 1.6 %. The growth sits in `signoff`'s arcs check of hevel_nvl, which now runs 20 decks a corner against 18. The delay and slew items that failed on the 5 fF core now pass, and the check simulates more of them. The 614 CPU s more are 12.5 % of the 4899 CPU s of the run of a28d708, and about 10 % of the slower run of be2af33, past the 10 % that the core's re-size may add. signoff/pending holds this as ci_time:nvl_resize.

## Run of commit a28d708

The run was made as the others were: a fresh clone with shared/ beside it, an empty HOME, `CI=true taskset -c 0,1 bash .ci/run`, nothing else running and process accounting on. It ended green with SIGNOFF OPEN, 12 checks passed and liberty and arcs open under their pending rows, as before.

| stage | wall | CPU | command |
|---|---|---|---|
| Debian packages and the Python environment | 46 s | 45 s | first lines of .ci/run and `make test` |
| views, characterisation, unit tests, routed block and datasheets, side by side | 11 min 58 s | 1409 s (ngspice 1247 s) | `make lib datasheets unit block` (the characterisation alone 701 s wall) |
| `signoff run`, whole | 29 min 8 s | 3430 s (ngspice 3171 s) | `signoff run signoff/hevel.toml -j 2` |
| whole CI | 41 min 56 s | 4899 s | `bash .ci/run` |

A second run of the same code, the final commit be2af33 (documents only since a28d708), was made in the same way on the same machine an hour later. It took 54 min 28 s and 6325 CPU s, 29 % more, and every stage grew alike (side by side 18 min 1 s and 2173 CPU s, the sign-off run 35 min 23 s and 4132 CPU s). Nothing else ran, so the virtual machine itself was slower. The run of commit 3ae17ef took 60 min 7 s and 7005 CPU s, of which the unit sweep took 997, so the work that it shares with these two runs took about 6,000 CPU s there, between the two runs here. Runs of one commit on this machine therefore spread by up to 29 %, not the 12 % of the last section, and the two-core margin to 60 minutes is thin. The budget below counts in CPU minutes of the faster run, and the slower one would need about 29 % more.

## Cuts before the library doubles

The two-core run of commit 3ae17ef took 60 min 7 s and 7005 CPU s. Three cuts were tried that weaken no check. Only the first was kept.

| cut | before | after | kept |
|---|---|---|---|
| The unit sweep's variants leave CI. Its bench moves to signoff/study.toml, `make test` no longer builds the two study variants, and the specification drops the unit_sweep_* rows | unit_sweep bench 997 CPU s and 40 transients, and the study variants' build and extraction, in the run of 3ae17ef | none | yes |
| Every bit of a register tries its own offset in each run of a constraint search, and a last run puts every bit at the result | hevel_cfg3's setup and hold at tt and ss, 128 transients | 136 transients | no |
| hevel_nvl's logic check walks a vector list of our own that waits for the calibration once | logic 64.2 + 75.2 CPU s; arcs 1246 CPU s | logic 83.5 + 88.5 CPU s; arcs about 9,900 s of ngspice run time | no |

The constraint searches were run with the extracted hevel_cfg3 at tt and ss, `python -m hevel.characterise hevel_cfg3 --jobs 8`, in a scratch copy of the characteriser. The three bits push each other's clock-to-output delay out when they switch in the same cycle. At tt with both transitions at 18.6 ps, all three bits at the search's result gave 320.5 ps against 312.6 ps at the passing end, which is over the 2 % push-out bound, while the probes an offset apart had passed at 306.4 to 314.7 ps. The probes therefore land lower than a search in which all bits share each offset. The last run caught this at 5 of the 16 grid points (four for each of setup and hold at each corner), each of which then searched every bit on its own, so the count rose from 128 to 136 transients. Three entries of the tables moved up one step of 12.5 ps, one at tt and two at ss, alike for every bit. The characteriser keeps one offset for all bits in each run. Its unit tests now cover a slow bit among fast ones, first at D0 and then at D2.

The vector list and both of its costs are described in the note "NVL core benches", section Logic check. It walked 69 changes more than the tool's own walk for 24 % more logic time. On a cell with Liberty the same list also drives `signoff`'s arcs check, which then times every edge after the calibration, and every delay, slew and energy item of hevel_nvl passed. But the check replays the list up to each side state, and its decks ran for about 9,900 s, one deck a core, in the eight-core CI run of commit e0ce56b. The step of 110 ns stays.

## Stages of commit 9c176ca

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

## Cuts of commit 9c176ca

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

Each line is a part still to come, in CPU minutes at tt and ss, from a measured run of its kind. The architecture's estimate stands beside it. The kit cells sg13g2_mux4_1 and sg13g2_dfrbp_1 were extracted with `signoff extract` and run through our characteriser and through `signoff run --only arcs` and `--only logic` of a scratch configuration, as the budget of commit 9c176ca records. The cost of a change of hevel_nvl comes from the logic decks of the vector list above, 0.90 CPU s at tt and ss together, and that of a step of a CMOS cell from hevel_cfg3's logic check. Transistor counts are those of the extracted hevel_nvl (76) and hevel_cfg3 (64) and of the kit's netlists of sg13g2_dfrbp_1 (34) and sg13g2_mux4_1 (26).

| part | architecture's estimate | measured line | basis |
|---|---|---|---|
| NVL core re-size | in the library's 100 | 10.2, landed | measured side by side against the commit before it (section Run of commit 56ca548): 614 CPU s more, nearly all in `signoff`'s arcs check of hevel_nvl; the budget line of 4.0 counted only the drift bench |
| hevel_dffr_1, hevel_clkbuf_2 and the kit comparison | 20 | 20.2 | 10.9 for the flip-flop (hevel_cfg3's characterisation with recovery and removal searches at its setup job's cost, `signoff`'s arcs and logic of sg13g2_dfrbp_1), 0.5 for the buffer (hevel_rbuf_1), 8.8 for the comparison (constraint searches of both flip-flops at hevel_cfg3's cost, the delays of the mux and the clock energy of the configuration cells) |
| hevel_cfg4 | 15 | 19.7 | hevel_cfg3's characterisation, arcs, logic and clock-cut fault (888 CPU s in the run of 9c176ca) times 4/3; the searches stay one a bit (section Cuts) |
| hevel_mux4_1 and hevel_fsel_1 | 15 | 18.1 | 10.7 for the mux from our characteriser and `signoff`'s arcs and logic on the extracted sg13g2_mux4_1, 7.4 for the selector from the mux's cost an output edge |
| NVL slice | 6 | 5.7 | 1.9 of DRC, LVS, extraction and abutment, a third of the 5.8 measured for three slices of row cells; 3.8 for its logic on a vector list that waits for the calibration once: 108 changes (8 loads, 96 captures, the calibration) at 0.90 CPU s a change of hevel_nvl at tt and ss (section Cuts), times 180/76 transistors |
| rival slices | 6 | 7.6 | 3.9 of layout checks; 1.9 each for the logic of 108 steps at hevel_cfg3's 0.44 CPU s a step at tt and ss (153 CPU s for 347 steps in the run of 9c176ca), times 151/64 transistors |
| arrays | 12 | 33.1 | 2.8 of layout checks; 15.3 for the NVL array's 108 steps (8 rotations of one load and 12 changes) at four NVL slices' cost a step; 7.5 for each rival array at four rival slices' cost |
| fmax bench | 15 | 56.5 | three runs (relaxed, candidate, one step below) at each corner for the NVL slice fresh and drifted, the two rival slices and the kit reference; a run is 96 captures, 8 loads and a refresh, at the slice's cost a step with two launching flip-flops and their buffer: 162 CPU s for the NVL slice, 81 s for the others |
| all to come, the landed re-size left out | 89 | 160.9 | |
| ff corner | about a fifth of the total | 104 | the NVL core's logic deck took 92.5 CPU s at ff, 1.32 V and -40 C, and 92.5 s at tt, run side by side; tt takes 46 to 49 % of the two corners' ngspice time in the logic decks, so a third corner adds about 0.47 of the ngspice time of every check and bench |

The run of commit a28d708 took 81.7 CPU minutes, and the re-sized core adds 10.2 to it, about 91.9 in that state. With every part still to come it would take about 253, which at the 1.93 cores that CI keeps busy is about 131 minutes on two cores of this machine, and about 169 in the slower state of the run of be2af33. That is past the bar of 100 minutes and past the 120 minutes after which nothing lands, so at least 60 CPU minutes must come out of the parts before they land, as the plan asks of a part that takes the total past the bar. The ff corner would add about 54 minutes more.

Five lines moved by more than a quarter from the architecture's estimates:

- The fmax bench, 56.5 against 15. The estimate counted a parallel set of fixed periods, but the bench as planned runs three full patterns a slice and corner, five slices and two corners, and each NVL pattern costs 96 changes of the core with its registers.
- The arrays, 33.1 against 12. The NVL array alone needs 15.3 for a walk that rotates eight functions over four slices, because every step simulates four slices. Design review item L4 put the three arrays at about 43 with 110 ns vectors, and the vector list brings that to 33, not to 12.
- The rival slices, 7.6 against 6, from their logic at hevel_cfg3's cost a step scaled by their size.
- hevel_cfg4, 19.7 against 15, because the constraint cut above did not hold.
- The ff corner, about 104 against a fifth of the total (about 49). A third corner costs about as much as tt in every ngspice run, and ngspice takes 90 % of the CPU time (4417 of 4899 CPU s in the run of a28d708).

The fmax bench and the arrays carry most of the excess. The budget is held in signoff/pending as ci_time:budget_to_come until a measured run shows it fits.

## Later runs

| commit | change | whole CI | side by side | `signoff run` | verdict |
|---|---|---|---|---|---|
| 4665a38 | one cell table, one ngspice runner, the FPD capacitance read under mismatch, 423 unit tests in place of 370 | 40 min 19 s, 4704 CPU s | 12 min 48 s, 1503 CPU s (characterisation 1297, unit tests 103) | 26 min 43 s, 3141 CPU s (faults 230 s) | OPEN, 12 passed, same items open |

The run of 4665a38 was made as the others were, with processes outside CI's tree at 1.6 CPU s in all. It lies within the spread of the two runs below. The unit tests took 103 CPU s against 102 and 100 there, although 53 were added, because most of the new ones read the cell table or run small decks.

The run of 3ae17ef adds the NVL design study: the unit sweep on three extracted units at tt and ss, the retention bench at tt, ss and 125 C with 1.32 V, the FPD bench on ten mismatch samples (row fpd_yield), and a drift walk that takes all 12 changes of A B in place of 8. It was made as the others were, with processes outside CI's tree at under 1 CPU s (the sampler's `ps`). It took 60 min 7 s, 7 s over the 60 minutes, and the row ci_time:two_core in signoff/pending holds that.

| commit | change | whole CI | side by side | `signoff run` | verdict |
|---|---|---|---|---|---|
| 3ae17ef | NVL design study: unit sweep, retention, ten mismatch samples, the 12-change walk; library core at 5 fF and l13n60 | 60 min 7 s, 7005 CPU s | 15 min 45 s, 1827 CPU s (characterisation 1189 of ngspice) | 43 min 32 s, 5130 CPU s | OPEN, 12 passed, same items open |
| a28d708 | the unit sweep's variants out of CI, refresh_duty_cycle_hot in the specification | 41 min 56 s, 4899 CPU s | 11 min 58 s, 1409 CPU s (characterisation 701 s wall) | 29 min 8 s, 3430 CPU s | OPEN, 12 passed, same items open |
| be2af33 | documents only since a28d708 | 54 min 28 s, 6325 CPU s | 18 min 1 s, 2173 CPU s (characterisation 1057 s wall) | 35 min 23 s, 4132 CPU s | OPEN, 12 passed, same items open |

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


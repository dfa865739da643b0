# CI time

CI must end within 60 minutes, and a later machine may have only two cores, so every stage is timed with two cores (`taskset -c 0,1`). The figures below come from one run on 2026-12-19: a fresh clone of commit 80dcde0, an empty HOME, `taskset -c 0,1 bash .ci/run` for the whole, then each stage again on its own with `taskset -c 0,1` in the same clone (`LIB_JOBS=2`, `BLOCK_CORES=2`).

| stage | budget | measured | command |
|---|---|---|---|
| layout and LEF of every cell | 5 min | 3 s | `make build-views` |
| extraction of every cell | (in the layout budget) | 5 s | the pex check of `signoff run` |
| characterisation, tt and ss | 15 min | 2 min 49 s | `make lib` (hevel_cfg3 and hevel_rbuf_1, extracted, 228 transient runs) |
| unit tests | | 25 s | `make unit` |
| routed block | 5 min | 59 s | `make block` (OpenROAD-flow-scripts, the instance check and the kit's antenna deck) |
| routed check alone | (in the sign-off budget) | 18 s | `signoff run signoff/hevel.toml --only routed` |
| `signoff run`, whole | 35 min | 5 min 54 s | `signoff run signoff/hevel.toml` |
| whole CI | 60 min | 9 min 28 s | `bash .ci/run` |

Inside the sign-off run the checks overlap. The longest were arcs (277 s, hevel_cfg3 and hevel_rbuf_1 at two corners), the benches of the spec check (239 s), logic (204 s), DRC (187 s for nine cells between taps), routed (156 s, most of it waiting for a core) and abutment (146 s). The clock-cut fault, planted in a copy and rebuilt, took 75 s. The stages that are not built yet stand in signoff/pending.

The flow itself spends most of its time starting OpenROAD once per step. Global and detailed routing take about 6 s of it, and merging the GDS with KLayout about 3 s.

The NVL core's benches were timed on the extracted netlist of hevel_nvl with `taskset -c 0,1 signoff sim signoff/hevel.toml BENCH --corner CORNER`, one at a time. Each runs one ngspice process at a time.

| bench | tt | ss | ngspice runs |
|---|---|---|---|
| fpd | 21 s | 22 s | one 430 ns transient and one small-signal run |
| initial_charge | 38 s | 38 s | two 430 ns transients |
| drift | 89 s | 98 s | three 542 ns transients and two 122 ns ones, more if a shift misses |

A `signoff run signoff/hevel.toml --only spec` that held them took 457 s for the spec check, against 239 s in the CI run above, on a machine that other runs shared.

The faults of hevel_nvl were timed on 2026-12-20 in a clone with no routed block and no built Liberty, so the routed and rebuilt checks stopped at once. `taskset -c 0,1 signoff run signoff/hevel.toml` took 14 min 10 s, and its faults check 288 s. Sign-off ran the clock-cut fault beside the three NVL faults, which ran one after another.

| fault | patch, `make build-views` and the run |
|---|---|
| cfg3_clock_cut | 280 s |
| sw1_removed_zero | 86 s |
| sw1_removed_vdd | 107 s |
| c1_c2_swapped_fpd | 72 s |

With `--only faults` the check also runs the clean spec and logic checks for its reference, and took 17 min 19 s with two cores.

## With hevel_nvl's models

A fresh clone of commit a65960d ran `taskset -c 0,1 bash .ci/run` on 2026-12-20 (empty HOME, `LIB_JOBS=2`, `BLOCK_CORES=2`) while other runs kept the machine's load average near 6 of its 8 cores. It ended with SIGNOFF OPEN, every failure on the pending list. The stage times come from the file times of the clone.

| stage | budget | measured | command |
|---|---|---|---|
| characterisation, tt and ss | 15 min | 17 min 29 s | `make lib` (hevel_cfg3, hevel_rbuf_1 and hevel_nvl, extracted, 242 transient runs) |
| unit tests and routed block | | 3 min 32 s | `make unit`, `make block` |
| `signoff run`, whole | 35 min | 31 min 47 s | `signoff run signoff/hevel.toml` |
| whole CI | 60 min | 53 min 51 s | `bash .ci/run` |

Earlier the same day, in the working clone and with less load, `taskset -c 0,1 make lib LIB_JOBS=2` took 8 min 5 s, of which the characteriser took 478 s. About two thirds of its CPU time went to hevel_nvl's 14 transients (two surveys, four sweeps and one leakage run at each corner).

Inside the sign-off run the longest checks were arcs (1548 s), spec (878 s), logic (681 s), abutment (356 s), faults (348 s) and routed (347 s). The arcs check ran 624 ngspice transients for hevel_nvl (316 at tt, 308 at ss), and 410 of them last 330 ns because each delay run takes three steps of `step_ns` (110 ns), the first of them calibration. In the working clone, `taskset -c 0,1 signoff run signoff/hevel.toml --only logic,liberty,arcs` took 12 min 32 s, with 751 s for arcs and 343 s for logic, and `--only faults` took 11 min 12 s for its five entries.

## A second two-core run

The two-core CI run of commit 1050229 on 2026-12-20 (a fresh clone, an empty HOME, `taskset -c 0,1 bash .ci/run`) took 1927 s for `make lib` and 200 s for the unit tests. Those figures are not clean. A CI run of the commit before it, which had been stopped at its first step only in part, went on through characterisation on the same two cores for the whole of that time, so both figures overstate a two-core run, by up to about two. A CI run of commit 75b1015 without `taskset`, on all eight cores, took 202 s for `make lib` with eight jobs at once.

A clean two-core time of `make lib` with hevel_nvl has not been measured yet, so the row ci_time:characterisation stands in signoff/pending.

# CI time

CI must end within 60 minutes, and a later machine may have only two cores, so every stage is timed with two cores (`taskset -c 0,1`). The figures below come from one run on 2026-12-19: a fresh clone of commit a0e8964, an empty HOME, `taskset -c 0,1 bash .ci/run` for the whole, then the layout stage and the sign-off run again on their own with `taskset -c 0,1` in the same clone.

| stage | budget | measured | command |
|---|---|---|---|
| layout and LEF of every cell | 5 min | 4 s | `make build-views` |
| extraction of every cell | (in the layout budget) | 5 s | the pex check of `signoff run` |
| characterisation, tt and ss | 15 min | 3 min 4 s | `make lib` (hevel_cfg3, extracted, 194 transient runs) |
| unit tests | | 23 s | `make unit` |
| routed block | 5 min | not built yet | |
| `signoff run`, whole | 35 min | 5 min 18 s | `signoff run signoff/hevel.toml` |
| whole CI | 60 min | 9 min 27 s | `bash .ci/run` |

Inside the sign-off run the checks overlap. The longest were arcs (243 s, hevel_cfg3 at two corners), the benches of the spec check (210 s), abutment (186 s), logic (174 s) and DRC (167 s for eight cells between taps). The clock-cut fault, planted in a copy and rebuilt, took 74 s. The stages that are not built yet stand in signoff/pending.

The characteriser ran ten ngspice processes for hevel_cfg3 at two corners, two at a time.

# CI time

CI must end within 60 minutes, and a later machine may have only two cores, so every stage is timed with two cores (`taskset -c 0,1`). The figures below come from one run on 2026-12-19: a fresh clone of commit 26d1f56, an empty HOME, `taskset -c 0,1 bash .ci/run` for the whole, then each stage again on its own with `taskset -c 0,1`.

| stage | budget | measured | command |
|---|---|---|---|
| Python environment | | 36 s | `make .venv/installed` |
| layout and LEF of every cell | 5 min | 3 s | `make build-views` |
| extraction of every cell | (in the layout budget) | 2 s | the pex check of `signoff run` |
| unit tests | | 15 s | `make unit` |
| characterisation, tt and ss | 15 min | 3 min 12 s for hevel_cfg3 (schematic) | `taskset -c 0,1 .venv/bin/python -m hevel.characterise hevel_cfg3 --netlist cells/{cell}.spice --lef none --jobs 2` |
| routed block | 5 min | not built yet | |
| `signoff run`, whole | 35 min | 63 s | `signoff run signoff/hevel.toml` |
| whole CI | 60 min | 1 min 45 s | `bash .ci/run` |

Inside the sign-off run the checks overlap. The longest were the benches (spec and logic, 54 s for three benches at two corners), DRC (37 s for three cells) and abutment (28 s). The stages that are not built yet stand in signoff/pending.

The characterisation row was measured later, on the schematic of hevel_cfg3 because its layout was not drawn yet. The characteriser planned 97 transient runs per corner (its budget is 120) in 10 ngspice processes, two at a time. The searches for setup and hold took most of it (about 50 s and 70 s a corner), the 4 x 4 tables about 45 s a corner.

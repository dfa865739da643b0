# HEVEL

HEVEL is a cell library and a study for IHP SG13G2. The study asks which two-input configurable logic slice with its registers runs fastest: one built on the neuron CMOS variable logic circuit (NVL) with floating-gate calibration, a 2-LUT slice, or a static CMOS function selector slice. We draw every cell ourselves, extract it, and take every verdict from ngspice on the extracted netlists.

The NVL core is two capacitive-input inverters. The pre-inverter's floating gate FG_P sums C1, C2, A, B and the feedback gate G5 with weights 1:2:1:1:1, and the main inverter's FG_M sums C2, C3, G3, A and B with weights 1:1:3:1:1. The configuration bits C1 to C3 select one of eight symmetric functions of A and B. Each floating gate is calibrated by shorting it to its own inverter's output (SW1), while SW2 forces the input drivers to the calibration pattern.

## Cells drawn so far

Every library cell is one entry of the cell table in hevel/library.py, with its family, generator, ports and whether Liberty or a stated bench judges it. The Makefile's cell lists, the build, the characteriser, the datasheets and the routed block's fill and analog cell lists are read from it, and a unit test holds the schematics, the LEF views and signoff/hevel.toml to it.

| cell | content | width (um) |
|---|---|---|
| hevel_preinv | four input drivers gated by SW2, MIM array 1:2:1:1:1 of 10 fF units, neuron inverter of two fingers | 20.64 |
| hevel_maininv | four input drivers gated by SW2, MIM array 1:1:3:1:1 with G3 next to the island, neuron inverter of two fingers, output inverter | 23.52 |
| hevel_calsw | SW1 NMOS switch from FG to OUT, SW2 selector onto the feedback gate, local SW2 complement | 5.76 |
| hevel_cfg3 | three rising-edge configuration flip-flops (CCLK, D0 to D2, Q0 to Q2) on one local clock driver | 40.32 |
| hevel_rbuf_1 | restoring buffer X1 (A to X): a minimum inverter, then an X1 output inverter | 2.88 |
| hevel_nvl | NVL core: hevel_preinv, hevel_calsw, hevel_rbuf_1, then hevel_calsw and hevel_maininv mirrored, and hevel_rbuf_1, abutted and wired on Metal2 to Metal4 over the rails, FG_P, FG_M, OUT_P and G3 labelled on Metal2 | 61.44 |
| hevel_tap | slice-end tap: substrate and NWell ties under the rails, NWell, pSD and active closed at both sides, nothing above Metal1 | 4.32 |
| hevel_fill_1, _2, _4 | fill: rails and ties | 0.48, 0.96, 1.92 |

Every cell is one row of 5.31 um on a 0.48 um grid, with 1.12 um Metal1 rails. FG, OUT and the feedback gate leave a weighted inverter only as Metal2 abutment pins on its right edge, where hevel_calsw is placed against it (in hevel_nvl the main inverter and its switch are mirrored together). The coupling capacitors are cap_cmim between Metal5 and the MIM top plate, and all top plates join on one TopMetal1 strip, the floating gate, kept narrow for the kit's antenna rule.

hevel_cfg3 buffers CCLK once, through two inverters, into the clock pair CK and CKN that every bit shares. Each bit is a master and a slave latch of clocked inverters with clocked keepers, so it loads the clock pair with eight minimum gates and has no clock inverter of its own. The two clock phases run on Metal2 tracks kept apart, and the clock pins of each clocked inverter overlap as little as c4m-flexcell allows, because the coupling between phases that swing against each other costs twice its share of clock energy.

hevel_rbuf_1 restores the pre-inverter's output, which can sit well away from the rails. Its first stage is a minimum inverter, which loads that output lightly (3.5 fF at tt) and limits the current that flows while an input near mid-rail turns on both of its transistors. It is also the only buffer that OpenROAD's resizer and clock tree synthesis will use in the routed block, so its Liberty describes a plain buffer (function A).

hevel_nvl wires its abutted stages on Metal2 to Metal4, as the note "NVL core layout" describes. The same generator draws the core at other unit capacitances, neuron inverter sizes and SW1 stacks for the unit and sizing study. These variants are no library cells, and sign-off checks them through their own configuration, signoff/sweep.toml (note "NVL core layout", section Variants).

hevel_nvl's Verilog model and its Liberty function for Y are written from hevel.fpd's function table, so Y depends on A, B and C1 to C3 only. SW1 and SW2 are bias pins in sign-off, left open and driven by a fixture that holds both high from t = 0, drops SW1 at 100 ns and SW2 at 101 ns. In use, SW1 and SW2 are held high together for at least 100 ns, and SW1 falls no later than SW2, because the functions fail when SW2 falls first or the time that both are high (PHASE1) is much shorter. The characteriser uses the same fixture, so every run starts calibrated, and the Liberty holds delays with fresh charge. The model gives X while SW1 or SW2 is exactly 1 and the function while they are 0 or open.

hevel_tap is closed at both sides, so it can stand at either end of a row in any flip, as OpenROAD's endcap placement needs (MY or R180 at the right end). It draws nothing above Metal1, so the column's Metal2 tracks (centres 0.72 to 4.08 um) run over a slice's left end tap, and its least width of 4.32 um follows from them. Sign-off places every row cell between two taps for DRC. A one-step fill has no room for a contacted tie of its own, so hevel_fill_1 runs its ties 0.24 um past both sides, where they merge with the ties of its neighbours.

## Routed block

A library cell counts only once it routes in a real block, so `make block` places and routes flow/hevel_block.v with OpenROAD-flow-scripts, and sign-off's routed check runs the kit's DRC and LVS on its GDS. The block holds the NVL core twice, once built from its stages and once as hevel_nvl, and their configuration bits are shifted in through two hevel_cfg3.

| instance | cell | connection |
|---|---|---|
| u_cfg_next | hevel_cfg3 | CCLK, D0 to D2 from ports; holds the next configuration |
| u_cfg | hevel_cfg3 | takes u_cfg_next's bits; Q0 to Q2 are C1 to C3 |
| u_pre, u_pre_sw | hevel_preinv, hevel_calsw | abutted; the switch selects G5 from OUT_P or the port `high` |
| u_pre_buf | hevel_rbuf_1 | restores OUT_P |
| u_main, u_main_sw | hevel_maininv, hevel_calsw | abutted; the switch selects G3 from OUT_P or its restored copy |
| u_main_buf | hevel_rbuf_1 | drives the port `y` |
| u_nvl | hevel_nvl | the same core as one cell, from the same ports and bits, drives the port `y_nvl` |

The library has no tie cell, so `high` must be held at VDD for the block to compute the NVL functions. hevel_nvl's Liberty holds its delays just after calibration, so the block's SDC derates its cell delays by the drift bench's factor at tt, which flow/nvl_derate.tcl holds. `make derate` writes that file from the last sign-off run, and `make signoff` fails when it differs from the run's drift bench by more than 1%. The flow adds a hevel_rbuf_1 at every port and builds the clock tree from it.

The flow runs on a copy of the kit's platform that `python -m hevel.block prepare` makes in build/block at run time. The copy's technology LEF gains hevel_site, and flow/platform replaces its configuration, power grid and tap scripts:

- Only our cells are listed. hevel_rbuf_1 is the buffer for the resizer and the clock tree, and hevel_fill_1, _2 and _4 fill the rows.
- hevel_tap closes both ends of every row. The cells tie their own wells, so no tap is placed inside a row.
- The power grid is the Metal1 followpins and a ring on TopMetal1 and TopMetal2, with no strap over the core, so no strap crosses a MIM array. The kit's ring needs a core of at least 100 um, and the core is 100.8 x 53.1 um (ten rows).
- Signals are routed on Metal2 to Metal4.
- Cells without Liberty of their own (the weighted inverters and the switch) get an abstract Liberty with pin directions only, build/block/hevel_abstract.lib.

Each weighted inverter is placed with its switch against its right edge before global placement (flow/pairs.tcl). A net whose pins are an inverter's right-edge pin and the switch pin it meets is marked special, so the routers leave FG, OUT and the feedback gate to the abutment and no floating gate becomes a routed net. Edge pins that do not meet stop the flow. The weighted inverters and switches have no timing arcs, so they are kept from dead-logic removal, and their floating-gate nets are never buffered.

After the flow, `python -m hevel.block check` fails the block unless every instance of flow/hevel_block.v reached the final netlist with its cell, and unless the kit's antenna deck finds no marker in the GDS. Sign-off's routed check does not look at antennas, and our LEF views carry no antenna areas, so the flow cannot see them either.

## Commands

Two commands do all the set-up on a fresh machine. Both create the Python environment in `.venv` the first time.

| command | what it does |
|---|---|
| `make` | rebuilds every view (GDS in build/gds; LEF, Liberty, Verilog models and datasheets into build/ and their committed folders), then runs `signoff run signoff/hevel.toml` |
| `make test` | rebuilds the views into build/ only and characterises them while the unit tests and the routed block run beside it, then the same sign-off run, whose rebuilt check compares the committed views with build/ |
| `make lib` | extracts the cells that have Liberty and characterises them into build/lib (one ngspice process a core, `LIB_JOBS`) |
| `make verilog` | writes the Verilog models of those cells from the committed Liberty in lib/ |
| `make fpd-plot` | copies the FPD bench reports of the last sign-off run to doc/ and draws doc/fpd.svg (`FPD_RUNS` names another run folder) |
| `make block` | places and routes the block of flow/ with OpenROAD-flow-scripts into build/block (`BLOCK_CORES`) |
| `make sweep-views` | builds the hevel_nvl and hevel_calsw variants of signoff/sweep.toml (or those in `SWEEP_CELLS`) into build/sweep and extracts them into build/sweep/extracted |
| `make study-views` | builds and extracts the two variants of hevel_nvl that the unit sweep's chosen study simulates beside the library's own (its units at the library's inverter size), for `signoff sim signoff/study.toml unit_sweep` |
| `make unit-sweep` | the whole grid of the unit sweep (the bench of signoff/study.toml, which CI does not run) with retention at tt and ss, and retention alone on a typical die at 125 C and 1.32 V, `GRID_JOBS` variants at once, into doc/unit_sweep.csv (note "NVL design study") |
| `make speed-sweep` | the core speed study and its drive 2 variants on the mirrored floorplan, the same way, with their rows replacing those of the same variants in doc/unit_sweep.csv (note "NVL design study", section Core speed) |
| `make stage-delays` | the slowest fresh arc of hevel_nvl split into its stages, extracted and on the schematic, at tt and ss (note "NVL core layout", section Stage delays) |
| `make fpd-yield` | the FPD bench over 300 mismatch samples at tt, seed `YIELD_SEED`, into build/signoff/fpd_yield |

`make` and `make test` both rebuild the routed block before the sign-off run. `.ci/run` installs the Debian packages it needs, calls `make test` and prints signoff/pending. The core counts `LIB_JOBS`, `BLOCK_CORES` and `SIGNOFF_JOBS` (the sign-off run's `-j`) default to what `nproc` gives, so a run under `taskset` uses only the cores it is given.

## Tools

The project needs these tools on the machine: `signoff` (the project's sign-off), ngspice, Magic, Netgen, KLayout, OpenROAD, Yosys, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. The Python packages are pinned in pyproject.toml.

`signoff run` ends with one line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which lists every figure not yet met and every cell, slice, study and fault not yet built. No release is cut while it holds a row.

## Layout

| path | content |
|---|---|
| hevel/ | the cell table (hevel/library.py), layout generators by family in hevel/cells (klayout.db on the kit's layer numbers and rule values, c4m-flexcell gates on our canvas), LEF writer, FPD equations, the NVL calibration fixture (hevel/calibration.py), the ngspice runner (hevel/ngspice.py), the NVL core's benches (hevel.nvlbench, hevel.retention and the unit sweep hevel.unitsweep), the registers' pulse-width bench (hevel.pulsewidth) and the FPD plot |
| cells/ | SPICE schematics, written apart from the layouts |
| lef/ | LEF views, generated by `make` |
| lib/ | Liberty at tt and ss, generated by `make` from the extracted netlists with hevel.characterise |
| doc/datasheets/ | one datasheet a cell, generated by `make` from lef/ and lib/ with hevel.datasheet |
| benches/ | ngspice benches run by sign-off on the extracted netlists |
| flow/ | the routed block: netlist, SDC, flow configuration and our files of the copied platform |
| signoff/ | sign-off configuration, specification rows and the pending list |
| tests/ | unit tests, with their own inputs in tests/cases |
| doc/ | design review table, CI time, the characterisation notes, the NVL core layout, the NVL bench notes and the floating-gate potential diagram |

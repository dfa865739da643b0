# Characterisation

hevel.characterise writes the Liberty at tt and ss from the extracted netlist of each cell. Its numbers (index grids, thresholds, units, brackets, step counts, corners and the run budget) are all in hevel/characterise/conditions.py, and each cell is one entry of the cell table in hevel/characterise/cells.py. The decks load the kit's corner sections the way signoff's own decks do.

A clocked cell is described by its clock and registers. A combinational cell is described by a Liberty function for each output, the side states of each input (the levels of the other inputs while it switches) and its leakage states, which give the inputs only. The timing sense of each arc follows from the function, and the Verilog model's continuous assignment is the function read back from the Liberty, which must agree with the cell table.

## Runs

Each job is one ngspice process in pipe mode, in its own folder, with one thread. A job covers one kind of arc for one cell at one corner, and all its grid points and search steps run in that process:

| job | transient runs per corner | what it gives |
|---|---|---|
| table | 16 | clock-to-output delay, slew and energy (4 x 4), clock and data energy, pin capacitance |
| setup | 32 | setup, rising and falling data, 2 x 2 |
| hold | 32 | hold, rising and falling data, 2 x 2 |
| pulse | 16 | least high and low width of the clock, each the wider of its two data values |
| leakage | 1 and one DC solve | three leakage states |

A combinational cell has only the table and leakage jobs. Its table run gives the delay, slew and energy of every arc and the capacitance of every input. A cell with a calibration fixture (hevel_nvl) has survey, sweep and leakage jobs instead, described below.

The run count is planned before anything is simulated and must stay within the budget of 120 a cell and corner. A unit test holds it there.

## Definitions

- Inputs are straight ramps over the full swing. A 20-80 % transition T lasts T / 0.6 of ramp, as in the kit's Liberty.
- All registers of a bank load on the same edge in the table runs. On the hevel_cfg3 schematic at tt, at the first and the last grid point, this moved the clock-to-output delay by at most 1.2 % against one bit switching with the other two steady.
- A constraint test passes when the output moves once the right way, settles within 10 % of the rail without coming back, and its delay is at most 2 % over the delay at the bracket's passing end. Each search runs the passing end, then the failing end, and stops with an error unless one passes and the other fails. Six bisection steps follow, and the passing end is written. Every bit of a register takes the same offset in each run, so each bit is judged with its neighbours switching in the same cycle. A slower bit still gets its own figure, which a unit test shows on a stand-in with one slow bit, first at D0 and then at D2.
- A pulse width is measured at mid-swing. A pulse narrower than its ramp is a runt that does not reach the far rail.
- Each pulse level loads a 1 and a 0 in the same run, every bit first set to the other value by full clock edges. A high pulse loads on its leading edge and a low pulse on its returning edge, and the pass rule is that of a constraint test. The two data values need different widths, so both are searched and the wider is written. A unit test on a stand-in with one slow latch path shows it for each path in turn.
- Clock energy is taken with every data pin steady. The output's energy is the rest of the clock edge that moves it, less the load's CV2 on a rise, shared among the registers that switch. Data energy is given with the clock high and with it low.
- Leakage is the power of every source at DC. Each state is reached in a transient and then solved at DC from that transient's node voltages, because internal nodes of off stacks take far longer than any transient to settle.
- Pin capacitance is the charge that the pin's own source delivers over the edge and its settling, divided by the swing, the largest over all transitions and clock levels.
- In a combinational cell each input rises and falls under each of its side states, one input at a time. The cell table must list every state of the other inputs under which the input moves an output, and no other, so the slowest of them is among those walked. The delay runs from the input's mid-swing to the output's, and the slowest side state is written. An output that the function holds must not cross mid-swing. The energy of an edge is the supplies' energy less the leakage before the input's mid-swing and the leakage at the end of the window after it, less the load's CV2 for each output that rises, shared among the outputs that switch. Taking the leakage on each side of the edge matters for hevel_nvl, whose static power changes with its input state by several microwatts.
- Leakage states of a combinational cell are the three given, or all input states where there are fewer (two for a buffer).

## Calibrated cells

hevel_nvl's floating gates hold the charge of the last calibration, so every run starts with one. SW1 and SW2 are bias pins that the cell table's fixture drives, with the same SPICE lines as the [[cell]] entry of the sign-off configuration (a unit test compares them). Both are high from t = 0, so ngspice's operating point is PHASE1. SW1 falls at 100 ns, SW2 at 101 ns, and the first input event comes at 110 ns. A run is therefore at least 110 ns long, and most of a short run would be calibration, so the side states are walked in one transient after one calibration:

| job | transient runs per corner | what it gives |
|---|---|---|
| survey | 2 | every side state of every input (36 in all, 72 output edges) at the first grid point (18.6 ps, 1 fF) and at the last (0.8 ns, 60 fF) |
| sweep | 4, one a load | at one load, the four transitions one after another, each with only the side states that were slowest in either survey |
| leakage | 1 | the three leakage states held in turn |

A sweep starts only when both surveys of its corner are in. The surveyed grid points are walked again in their sweeps, and the characteriser stops unless every delay there agrees with the survey within 1 % or 1 ps. The last grid point comes at the end of the longest sweep, so the check also covers the floating-gate charge over a whole sweep.

The inputs hold the calibration pattern (C1 = C2 = C3 = 1, A = B = 0) until the first event in every run. The forced drives make the pin levels irrelevant to the ideal circuit, but the extracted cell has wiring capacitance from the pin nets to the floating gates. On the extracted cell at ss, a survey and a sweep that were calibrated with different input levels differed by 0.6 mV in V(FG_P) and by up to 1.02 % in delay. With the same levels the two floating gates agreed within 0.02 mV.

Y settles for 6 ns after an edge, plus 25 ns a pF of load, because each neuron inverter switches with only the floating-gate margin as overdrive and Y followed an input by up to 4.3 ns at ss on the extracted cell with 10 fF units (2.4 ns with the present 10 fF l13n120 core and 30 mV left over all four sign pairs, note "NVL design study"). With 4 ns the output of one edge was still moving when the next edge came. With 6 ns, all 40 arcs of both surveyed points agreed with their sweeps within 0.07 % at ss, extracted.

The arcs are one per input, none with a `when`: non-unate from A, B and C2, negative-unate from C1 and positive-unate from C3, each with the slowest side state at every grid point. The configuration bits are registers in a slice, not constants, so an STA run of a block would take the worst over every `when` anyway, and `signoff`'s liberty check wants an arc from every input that the function depends on. One arc per pin keeps the tables at 20 and the Verilog model at five paths, and the arcs check holds each of them to the slowest side state of all.

Only the first and the last grid point are surveyed, so a side state that is slowest only in between would be missed. On the extracted hevel_nvl, a walk of all 36 side states at six other grid points ((1, 0) and (0, 2) at tt, (0, 3), (2, 0), (0, 1) and (2, 3) at ss) gave the slowest delay of every arc within 0.071 % of the table.

Further definitions for hevel_nvl:

- Leakage is the supply power averaged over the last 1 ns of a 6 ns hold in each state, after the calibration, because a DC solve cannot place a floating gate. It is the crowbar current of the neuron inverters in operation, whose inputs sit tens of millivolts from their trip points.
- SW1 and SW2 are written as inputs with a capacitance and no arc. Their capacitance is the charge that the fixture's source delivers while the pin falls, over the swing. The fixture never raises them, so no rise capacitance is written.
- The Verilog model and the Liberty function are written from hevel.fpd's function table. In the model Y is X while SW1 or SW2 is exactly 1, and a pin that is open (z) or 0 operates the cell.

## hevel_nvl in sign-off

`signoff`'s logic and liberty checks pass for hevel_nvl at tt and ss. Its arcs check passes the capacitances, the mean leakage and most delays and slews, and fails the items below, which stand in signoff/pending as faults of `signoff` itself:

- Delays and slews of some arcs. `signoff` picks the slowest side state from runs whose input edge comes at 2 to 4 ns, while the fixture still holds SW2 high, and then holds the table to that state. The walks of all 36 side states above, at the grid points of the failing items, gave `signoff`'s delay for the state it picked within 0.4 %, and a slower state that the table holds within 0.05 %.
- Leakage. `signoff` solves the states at DC, where the fixture holds SW1 and SW2 high, so it finds the calibrating cell (87.9 uW at tt, 35.8 uW at ss for the 10 fF l13n120 core in `signoff run signoff/hevel.toml` at commit 927f9cf) in every state.
- Energy. `signoff` finds 10.2 to 11.9 pJ at tt for one rise and fall, which is about the calibrating crowbar current over PHASE1 of two runs. The characteriser's windows begin after the calibration and give 0.19 pJ.

The delays, the leakage and the energy are held instead by the surveys and sweeps above and by the second simulation below.

## Pulse widths in sign-off

The bench cfg3_pulse (hevel.pulsewidth) tries every entry of the committed Liberty's min_pulse_width tables of hevel_cfg3 on the extracted cell at tt and ss. Each pulse, exactly as wide as the table gives, must load a 1 and a 0 into every bit, which must move once the right way and settle within 10 % of the rail within 2 ns. The row cfg3_pulse_loads allows no missed bit. Its pass rule has no push-out limit, so it is looser than the characteriser's and passes at the written widths with the margin of that limit.

The tables end at a clock transition of 0.3 ns, while CCLK allows 0.8 ns. With the widths carried on in a straight line to 0.8 ns, the bench loads every bit through the high pulse but none through the low pulse (489 ps at tt, 562.5 ps at ss, `python -m hevel.pulsewidth` with such a copy of the Liberty at commit 98f7291), so a CCLK slower than 0.3 ns is not covered, which signoff/pending holds. Inside the table, at 0.1 ns, the widths read on straight lines between its points load every bit at both corners.

## Second simulation

A separate ngspice deck (a pulse source on A and .meas from mid-swing to mid-swing) was run on the extracted hevel_rbuf_1 at tt at five grid points. Its A-to-X delays lay within 0.7 % of the Liberty tables, rise and fall each. A unit test makes the same comparison on the schematic at a transition of 0.8 ns and 1 fF, where rise and fall differ by about 20 %.

hevel_nvl has a deck of its own in a unit test, on the schematic at tt. It calibrates with its own sources, holds the inputs as NOR (C2 = 1), moves A up and down at a transition of 0.3 ns and 1 fF, then lowers C2 and averages the supply power with every input low. At that point, on the schematic of the core with 10 fF units and the l13n120 inverter (`pytest -s tests/test_characterise_nvl.py -k second_simulation` at commit 5ca5358), the characteriser gave A-to-Y delays of 0.829 ns (Y rising) and 0.642 ns (Y falling), 13.50 uW of static power and 164.9 fJ for one rise and fall of A, and the deck gave 0.830 ns, 0.644 ns, 13.50 uW and 164.6 fJ. The test allows 2 % for each, and rise and fall differ by 29 %.

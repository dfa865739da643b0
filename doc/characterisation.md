# Characterisation

hevel.characterise writes the Liberty at tt and ss from the extracted netlist of each cell. Its numbers (index grids, thresholds, units, brackets, step counts, corners and the run budget) are all in hevel/characterise/template.py, and each cell is one entry of the cell table in hevel/characterise/cells.py. The decks load the kit's corner sections the way signoff's own decks do.

A clocked cell is described by its clock and registers. A combinational cell is described by a Liberty function for each output, the side states of each input (the levels of the other inputs while it switches) and its leakage states, which give the inputs only. The timing sense of each arc follows from the function, and the Verilog model's continuous assignment is the function read back from the Liberty, which must agree with the cell table.

## Runs

Each job is one ngspice process in pipe mode, in its own folder, with one thread. A job covers one kind of arc for one cell at one corner, and all its grid points and search steps run in that process:

| job | transient runs per corner | what it gives |
|---|---|---|
| table | 16 | clock-to-output delay, slew and energy (4 x 4), clock and data energy, pin capacitance |
| setup | 32 | setup, rising and falling data, 2 x 2 |
| hold | 32 | hold, rising and falling data, 2 x 2 |
| pulse | 16 | least high and low width of the clock |
| leakage | 1 and one DC solve | three leakage states |

A combinational cell has only the table and leakage jobs. Its table run gives the delay, slew and energy of every arc and the capacitance of every input.

The run count is planned before anything is simulated and must stay within the budget of 120 a cell and corner. A unit test holds it there.

## Definitions

- Inputs are straight ramps over the full swing. A 20-80 % transition T lasts T / 0.6 of ramp, as in the kit's Liberty.
- All registers of a bank load on the same edge in the table runs. On the hevel_cfg3 schematic at tt, at the first and the last grid point, this moved the clock-to-output delay by at most 1.2 % against one bit switching with the other two steady.
- A constraint test passes when the output moves once the right way, settles within 10 % of the rail without coming back, and its delay is at most 2 % over the delay at the bracket's passing end. Each search runs the passing end, then the failing end, and stops with an error unless one passes and the other fails. Six bisection steps follow, and the passing end is written.
- A pulse width is measured at mid-swing. A pulse narrower than its ramp is a runt that does not reach the far rail.
- Clock energy is taken with every data pin steady. The output's energy is the rest of the clock edge that moves it, less the load's CV2 on a rise, shared among the registers that switch. Data energy is given with the clock high and with it low.
- Leakage is the power of every source at DC. Each state is reached in a transient and then solved at DC from that transient's node voltages, because internal nodes of off stacks take far longer than any transient to settle.
- Pin capacitance is the charge that the pin's own source delivers over the edge and its settling, divided by the swing, the largest over all transitions and clock levels.
- In a combinational cell each input rises and falls under each of its side states, one input at a time. The delay runs from the input's mid-swing to the output's, and the slowest side state is written. An output that the function holds must not cross mid-swing. The energy of an edge is the supplies' energy beyond leakage, less the load's CV2 for each output that rises, shared among the outputs that switch.
- Leakage states of a combinational cell are the three given, or all input states where there are fewer (two for a buffer).

## Second simulation

A separate ngspice deck (a pulse source on A and .meas from mid-swing to mid-swing) was run on the extracted hevel_rbuf_1 at tt at five grid points. Its A-to-X delays lay within 0.7 % of the Liberty tables, rise and fall each. A unit test makes the same comparison on the schematic at a transition of 0.8 ns and 1 fF, where rise and fall differ by about 20 %.

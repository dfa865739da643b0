# Characterisation

hevel.characterise writes the Liberty at tt and ss from the extracted netlist of each cell. Its numbers (index grids, thresholds, units, brackets, step counts, corners and the run budget) are all in hevel/characterise/template.py, and each cell is one entry of the cell table in hevel/characterise/cells.py. The decks load the kit's corner sections the way signoff's own decks do.

## Runs

Each job is one ngspice process in pipe mode, in its own folder, with one thread. A job covers one kind of arc for one cell at one corner, and all its grid points and search steps run in that process:

| job | transient runs per corner | what it gives |
|---|---|---|
| table | 16 | clock-to-output delay, slew and energy (4 x 4), clock and data energy, pin capacitance |
| setup | 32 | setup, rising and falling data, 2 x 2 |
| hold | 32 | hold, rising and falling data, 2 x 2 |
| pulse | 16 | least high and low width of the clock |
| leakage | 1 and one DC solve | three leakage states |

The run count is planned before anything is simulated and must stay within the budget of 120 a cell and corner. A unit test holds it there.

## Definitions

- Inputs are straight ramps over the full swing. A 20-80 % transition T lasts T / 0.6 of ramp, as in the kit's Liberty.
- All registers of a bank load on the same edge in the table runs. On the hevel_cfg3 schematic at tt, at the first and the last grid point, this moved the clock-to-output delay by at most 1.2 % against one bit switching with the other two steady.
- A constraint test passes when the output moves once the right way, settles within 10 % of the rail without coming back, and its delay is at most 2 % over the delay at the bracket's passing end. Each search runs the passing end, then the failing end, and stops with an error unless one passes and the other fails. Six bisection steps follow, and the passing end is written.
- A pulse width is measured at mid-swing. A pulse narrower than its ramp is a runt that does not reach the far rail.
- Clock energy is taken with every data pin steady. The output's energy is the rest of the clock edge that moves it, less the load's CV2 on a rise, shared among the registers that switch. Data energy is given with the clock high and with it low.
- Leakage is the power of every source at DC. Each state is reached in a transient and then solved at DC from that transient's node voltages, because internal nodes of off stacks take far longer than any transient to settle.
- Pin capacitance is the charge that the pin's own source delivers over the edge and its settling, divided by the swing, the largest over all transitions and clock levels.

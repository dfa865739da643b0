# NVL core layout

hevel_nvl places its six stages side by side in this order: hevel_preinv, hevel_calsw, hevel_rbuf_1, hevel_maininv, hevel_calsw and hevel_rbuf_1. FG, OUT and the feedback gate of each weighted inverter meet its switch by abutment. We wire the rest on Metal2 to Metal4, because Metal5 and TopMetal1 hold only the MIM arrays. The long nets run on Metal2 and Metal4 rows over the rails.

The nets between the stages are:

- OUT_P, the pre-inverter's output, to D1 of both switches and to the pre-inverter's rbuf.
- OUT_R, from the pre-inverter's rbuf to D0 of the main inverter's switch.
- Y_M, from the main inverter's output inverter to the output rbuf.
- SW1 and SW2, from one pin each to both switches, and SW2 also to both inverters' drivers.

D0 of the pre-inverter's switch is tied to VDD.

## Rows

In the extracted netlist a wire couples into a floating gate where it passes the gate's island, Metal2 and switch. Under the plates the coupling is small.

| wire past the island, Metal2 and switch | coupling into the floating gate |
|---|---|
| Metal2 on the row next to it | 0.19 fF |
| Metal2 on the outermost row | 0.12 fF |
| Metal2 on the outermost row, VSS strip on the row between | 0.01 fF |

A, B, C2, OUT_P, OUT_R and Y_M therefore take the outermost rows. SW1 and SW2 do not switch in operation, so they take inner rows. At each island a VSS strip on Metal2 shields the bottom row, which brings A's coupling into FG_P down to 0.008 fF.

| row | nets |
|---|---|
| 0.26 um | A and OUT_R on Metal2, B on Metal4 |
| next row up | C2 on Metal2 between the plates, and the VSS shield at each island |
| upper inner rows | SW2 and SW1 on Metal2 |
| 5.03 um | OUT_P on Metal2, C2, OUT_R and Y_M on Metal4, Y_M on Metal3 |

## Ports

| port | layer | shape |
|---|---|---|
| A, B, C2 | Metal2 | over the input strip of a pre-inverter driver |
| C3 | Metal2 | over the input strip of a main inverter driver |
| C1 | Metal1 | the input strip of its pre-inverter driver |
| SW2 | Metal2 | the pre-inverter's SW2 wire |
| SW1 | Metal2 | a tab below the SW1 row, inside the main inverter |
| Y | Metal2 | over the output rbuf's X strip |
| VDD, VSS | Metal1 | the rails |

Every Metal2 pin has room beside it and free Metal3 above for the router's Via2. SW1's pin is a tab below its row, because the router found no Via2 onto a track with a neighbour at the least space on each side. C1 stays the Metal1 strip of its driver, because a Metal2 pin there would crowd a neighbour's abutment stubs.

## Net labels

The labels FG_P, FG_M, OUT_P and G3 are texts on Metal2 drawing (10/0), which Magic reads as net names and not as ports. Texts on Metal2 text (10/25) or label (10/1) are lost in sign-off's extraction, and on Metal2 pin (10/2) they make the net a port.

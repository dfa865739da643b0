# NVL core layout

hevel_nvl places its six stages side by side in this order: hevel_preinv, hevel_calsw, hevel_rbuf_1, hevel_calsw mirrored, hevel_maininv mirrored and hevel_rbuf_1. FG, OUT and the feedback gate of each weighted inverter meet its switch by abutment, so the main inverter and its switch are flipped together and its abutment edge faces the pre-inverter. Both switches then sit either side of the pre-inverter's rbuf, and the nets that a neuron inverter drives stay within the 16.1 um from the pre-inverter's switch to the main inverter's island. We wire the rest on Metal2 to Metal4, because Metal5 and TopMetal1 hold only the MIM arrays.

The nets between the stages are:

- OUT_P, the pre-inverter's output, to D1 of both switches and to the pre-inverter's rbuf.
- OUT_R, from the pre-inverter's rbuf to D0 of the main inverter's switch.
- Y_M, from the main inverter's output inverter to the output rbuf.
- SW1 and SW2, from one pin each to both switches, and SW2 also to both inverters' drivers.
- A, B and C2, from the pre-inverter's drivers to the main inverter's.

D0 of the pre-inverter's switch is tied to VDD. In hevel_maininv the three G3 units sit next to the island, as G5 does in hevel_preinv, so the feedback gate's Metal2 to the switch is short and no longer runs beside OUT over the array.

## Wiring on the fast nets

The main inverter and its switch used to sit at the far end of the core, with OUT_P on Metal2 across the whole main inverter to its switch, beside SW1 on the next row. The table gives each net's wiring capacitance, the sum of the capacitors on it in the extracted netlist (`python -m hevel.netcap`), which leaves out the devices' own capacitance. The netlists are those that `signoff extract signoff/hevel.toml hevel_nvl` wrote at commit 9df3584 and at commit f1eb208, both at the 5 fF and l13n60 design point, and at commit c379470 for the library's present core at 10 fF and l13n120.

| net | before (fF) | largest coupling before | after (fF) | largest coupling after | library core (fF) |
|---|---|---|---|---|---|
| OUT_P | 13.05 | SW1 6.93 | 6.22 | VDD 1.30 | 6.33 |
| OUT_M, the main inverter's OUT | 3.48 | G3 1.03 | 3.19 | G3 0.59 | 3.69 |
| G3 | 9.86 | SW2 2.77 | 7.03 | SW2 1.50 | 7.06 |
| OUT_R | 6.44 | VSS 2.91 | 3.13 | SW1 0.83 | 3.13 |
| Y_M | 3.42 | VSS 0.95 | 4.74 | VDD 1.17 | 4.78 |

Y_M grows, because the output inverter is now at the far end of the flipped main inverter from its switch. A restoring stage drives it, so it costs far less than the neuron inverters' nets.

## Extracted against schematic

The drift bench's slowest delay is the slowest of its four sign pairs with 30 mV left (note "NVL core benches", section Drift bench). Before, the bench took only the two pairs that move together. The extracted runs are sign-off's drift bench in the CI run of commit 9df3584 and in `signoff run signoff/hevel.toml` at commit 927f9cf, and the schematic runs are `signoff sim signoff/hevel.toml drift --schematic` at commits 9df3584 and 927f9cf. Delays are in ps.

| core | corner | extracted, fresh | extracted, slowest | schematic, fresh | schematic, slowest | ratio of the slowest |
|---|---|---|---|---|---|---|
| 5 fF, l13n60, former floorplan, two pairs | tt | 1640 | 1787 | 929 | 1109 | 1.61 |
| | ss | 2938 | 3191 | 1630 | 1904 | 1.68 |
| 10 fF, l13n120, mirrored floorplan, four pairs | tt | 1076 | 1384 | 805 | 1056 | 1.31 |
| | ss | 1872 | 2395 | 1397 | 1787 | 1.34 |

The library core stays above 1.3 at both corners, and signoff/pending holds it. OUT_P still carries the largest share. With the capacitors on OUT_P taken out of the extracted netlist, the fresh delay at tt falls from 1076 to 945 ps, 131 of the 271 ps that extraction adds, and with those on OUT_M out it falls by 108 ps (one-off edits of the netlist run through the drift bench's fresh walk, not kept). OUT_P's 6.33 fF couple mostly to VDD (1.37 fF), SW2 (1.11 fF) and VSS (1.00 fF). The net runs 11 um on Metal2 over the VDD rail between the two switches, and the rest of it is the switches' D1 strips and the rbuf's input.

## Rows

A wire couples into a floating gate where it passes the gate's island, Metal2 and switch. At each island a VSS strip on Metal2 shields the bottom row, so A on Metal2 there couples 0.002 fF into each floating gate. B on Metal4 passes above the shield and couples 0.029 fF into FG_P and 0.026 fF into FG_M, and C2 on Metal4 0.026 and 0.023 fF, against 10 fF a unit (the library core's netlist of commit c379470).

| row | Metal2 | Metal4 |
|---|---|---|
| 0.26 um | A | B |
| 0.67 um | VSS shield at each island | |
| 4.21 um | SW2 | SW1 |
| 4.62 um | | OUT_R |
| 5.03 um | OUT_P, then Y_M | C2 |

The rows between hold the stages' own wiring and the abutment stubs. Metal3 carries only the risers between a landing and its row.

## Ports

| port | layer | shape |
|---|---|---|
| A, B, C2 | Metal2 | over the input strip of a pre-inverter driver |
| C3 | Metal2 | over the input strip of a main inverter driver |
| C1 | Metal1 | the input strip of its pre-inverter driver |
| SW2 | Metal2 | the pre-inverter's SW2 wire |
| SW1 | Metal2 | a tab between the strips of the pre-inverter's rbuf |
| Y | Metal2 | over the output rbuf's X strip |
| VDD, VSS | Metal1 | the rails |

Every Metal2 pin has room beside it and free Metal3 above for the router's Via2. SW1 runs on Metal4, so its pin is a Metal2 tab with a riser up to its row. C1 stays the Metal1 strip of its driver, because a Metal2 pin there would crowd a neighbour's abutment stubs.

## Net labels

The labels FG_P, FG_M, OUT_P and G3 are texts on Metal2 drawing (10/0), which Magic reads as net names and not as ports. Texts on Metal2 text (10/25) or label (10/1) are lost in sign-off's extraction, and on Metal2 pin (10/2) they make the net a port.

## Design points

The generator draws the core at a design point: the MIM unit capacitance, the neuron inverter's length and widths, and SW1 as a stack of NMOS in series with their width. The library's cells are drawn at the point that the NVL design study chose: 10 fF, L = 0.13 um, Wn = 1.20 um and Wp = 1.60 um in two fingers, with one SW1 of 0.30 by 0.13 um.

We take the unit from the kit's cap_cmim model at tt, which is an area term of 1.5 fF/um2 and an edge term of 0.04 fF/um of perimeter. A unit keeps the longest MIM that the row allows, 3.87 um, and takes the width that gives its capacitance. Where that width would be under MIM.a, the width is MIM.a and the length is solved instead. Both are rounded up to 0.01 um.

| unit | MIM (um) | capacitance by the model |
|---|---|---|
| 5 fF | 1.14 x 2.75 | 5.01 fF |
| 10 fF | 1.65 x 3.87 | 10.02 fF |
| 20 fF | 3.35 x 3.87 | 20.02 fF |

The Metal5 plates keep their full height and their 0.24 um space whatever the unit, so a shorter MIM is centred on its plate.

The MIM top plates join on one TopMetal1 strip of 1.64 um (TM1.a) across the middle of the row, with one TopVia1 over the middle of each MIM. The floating gate has no diffusion in a weighted inverter, and only SW1's small drain in hevel_nvl, so the kit's antenna rule Ant.b holds the gate's metal to 200 times the neuron inverter's gate area. A TopMetal1 plate over the whole array broke that rule with the 0.13 um inverter (four markers on hevel_preinv at 5 fF and l13n60), and the strip keeps hevel_preinv, hevel_maininv and hevel_nvl free of markers in the kit's antenna deck. The input drivers stay where they are, so the plates move against their stacks. A driver's stack leaves the stack row (3.60 um) for 2.25 um where another plate's Metal4 on that row, or the feedback gate's Metal2 to the right edge, would pass over it. With the l13n120 inverter this moves the A driver's stack of hevel_maininv at 5 fF and the B driver's stack of hevel_preinv at 20 fF, and no stack at 10 fF.

A neuron inverter wider than one finger allows is drawn in fingers of equal width, side by side to the right of its gate pad, with a contact column in every diffusion. An NMOS finger can be at most 1.155 um wide, because its active must keep Gat.d below the poly of the gate pad, and a PMOS finger at most 1.45 um, the band that c4m-flexcell's gates use. The generator takes the fewest fingers that hold both widths, and each finger must lie on the kit's 5 nm grid. The gates join on a poly bar at the pad's height between the NMOS and the PMOS, so the floating gate still reaches the inverter only through poly and the island's via stack. The drains join on the OUT wire on Metal2. A weighted inverter widens by whole placement steps where its last finger would come closer than half of Act.b to the right edge.

## Variants

The variants of the unit and sizing study are named hevel_nvl_u{unit}_{size}, for units of 5, 10 and 20 fF. A stacked SW1 adds a suffix, and hevel_calsw_s2n45 is the switch alone with that stack.

| tag | neuron inverter L | Wn | Wp |
|---|---|---|---|
| l13n30 | 0.13 um | 0.30 um | 0.43 um |
| l13n60 | 0.13 um | 0.60 um | 0.80 um |
| l13n120 | 0.13 um | 1.20 um | 1.60 um |
| l13n240 | 0.13 um | 2.40 um | 3.285 um |
| l20n30 | 0.20 um | 0.30 um | 1.00 um |
| l30n30 | 0.30 um | 0.30 um | 1.45 um |
| s2n45 (SW1) | two NMOS in series | 0.45 um | |

Each PMOS width is chosen for a trip point at VDD/2 at tt. The trip point is read from a DC scan of the bare inverter on the schematic's device lines, with the kit's mos_tt models at 25 C and 1.2 V. The input steps from 0.5 to 0.7 V by 0.1 mV, and the trip point is where V(OUT) equals the input. A fingered inverter's lines give the total width and the finger count (ng), because the model takes the narrow-width effect per finger. Scanned as one 2.40 um device, l13n240 with Wp = 3.20 um trips at 0.589 V, and in three fingers at 0.599 V.

| tag | fingers | trip point at tt |
|---|---|---|
| l13n30 | 1 | 0.6007 V |
| l13n60 | 1 | 0.6000 V |
| l13n120 | 2 of 0.60 / 0.80 um | 0.6000 V |
| l13n240 | 3 of 0.80 / 1.095 um | 0.6000 V |
| l20n30 | 1 | 0.6008 V |
| l30n30 | 1 | 0.5999 V |

The scans are a stand-alone ngspice deck of the two device lines, run on the sizes of commit 75d4a95, and the deck is not kept in the project. l13n120 is the l13n60 finger twice, so it trips where l13n60 does. l13n240 needs three fingers of 0.80 um, and 3.285 um is the PMOS width on the three-finger grid (15 nm steps) that comes nearest to 0.600 V (0.60002 V). A stage that differs from the library's is drawn under the variant's suffix (hevel_preinv_u5_l13n30), so hevel_nvl_u10_l30n30 has the library's stages and the library core's shapes. The schematic of a variant is rewritten from the library's schematics, with every subcircuit in one file.

`make sweep-views` writes GDS, LEF and schematic into build/sweep and extracts the variants into build/sweep/extracted through signoff/sweep.toml. In the run of commit 4afb261 (`signoff run signoff/sweep.toml --only drc,lvs -j 3`), every variant passed DRC and LVS. Drawn again on the mirrored floorplan, all 24 cells of the present configuration passed DRC and LVS in the run of commit 5ca5358 (the same command), hevel_nvl_u20_l13n120 of the chosen study among them. On those drawings the kit's antenna deck, through the antenna function of `hevel.block`, found no marker on hevel_nvl and on the l13n60, l13n120 and l13n240 cores at 5 and 10 fF and hevel_nvl_u20_l13n120, except the 4 markers of hevel_nvl_u10_l13n60 that it found before.

| variant | width | hevel_preinv stage | hevel_maininv stage |
|---|---|---|---|
| hevel_nvl_u5_* | 55.20 um | 17.76 um | 20.16 um |
| hevel_nvl_u10_* | 61.44 um | 20.64 um | 23.52 um |
| hevel_nvl_u20_* | 83.52 um | 30.72 um | 35.52 um |

Every hevel_calsw, stacked or not, is 5.76 um wide.

The wider inverters extend the grid at 5 and 10 fF. A stage whose fingers reach past its array is wider than the table above, and the core grows with it.

| variant | width | hevel_preinv stage | hevel_maininv stage | Ant.b markers |
|---|---|---|---|---|
| hevel_nvl_u5_l13n120 | 55.20 um | 17.76 um | 20.16 um | none |
| hevel_nvl_u5_l13n240 | 55.68 um | 17.76 um | 20.64 um | none |
| hevel_nvl_u10_l13n120 | 61.44 um | 20.64 um | 23.52 um | none |
| hevel_nvl_u10_l13n240 | 62.40 um | 21.12 um | 24.00 um | none |

In the run of commit 75d4a95 (`signoff run signoff/sweep.toml --only drc,lvs -j 2`), all 18 variants of the configuration, these four among them, passed DRC and LVS. The Ant.b column is the kit's antenna deck (`run_drc.py --antenna_only`, as `python -m hevel.block check` runs it) on each variant's GDS at the same commit. The deck gives 4 markers on hevel_nvl_u10_l13n60 and 8 on hevel_nvl_u5_l13n30, as the note "NVL design study" reports, so the larger gate area of the wide inverters is what keeps them clear. The unit sweep has not yet been run on the new variants.

### Drive 2

A final tag `_x2` (hevel_nvl_u5_l13n120_x2, hevel_nvl_u10_l30n30_s2n45_x2) draws the core at drive 2. It doubles three things, and nothing else changes:

- the input drivers of both weighted inverters,
- the two SW2 selectors of the switch, to TG_WN = 0.80 um and TG_WP = 1.60 um,
- the output stage of the pre-inverter's restoring buffer, which drives G3 through the main inverter's selector.

The first stage of that buffer stays as it is, so OUT_P is not loaded more, and the output buffer on Y stays hevel_rbuf_1. The stages take the tag too (hevel_preinv_u5_l13n120_x2, hevel_maininv_u5_l13n120_x2), the switch is hevel_calsw_x2 (hevel_calsw_s2n45_x2 with a stacked SW1), and the pre-inverter's buffer is hevel_rbuf_2. At the library's unit and size the stages are hevel_preinv_x2 and hevel_maininv_x2, and the library's own cells do not change.

c4m-flexcell offers no NOR2 above X1, so each gate of a driver is placed twice side by side as X1 gates in parallel. The two first gates have their inputs tied on Metal2 at 2.25 um, all four share the Metal2 link at 1.60 um, and the two outputs are tied on Metal2 at the height of the plate stack. Each NOR2 keeps its own series node between its PMOS. The drivers then take 26.88 um of the row, more than any array, so the array moves right by whole placement steps until its island is at least 1.00 um past the last gate. The stacks no longer sit under their plates. A plate wire that would pass another stack on the stack row goes up to the high Metal4 track (4.61 um), or to the low one (0.70 um) where the high one is taken, with its Via4 on the wire and no pad, because a pad there would come within Mn.b of the core's C2 on Metal4.

A selector PMOS of 1.60 um does not fit the 1.45 um band in one finger, so hevel_calsw_x2 draws the two transmission gates twice, mirrored about D0, on the columns D1, T1, G, T0, D0, T0, G, T1 and D1. Every finger has the library's widths and pad heights, and the contact-to-gate space grows from 0.35 to 0.45 um so that the pads of neighbouring gates keep Mn.b. SW2 runs on Metal2 and SW2_N on Metal3 between the pads, as in hevel_calsw. The two D1 columns join on Metal4 at 1.50 um on flat pads, and the two G columns on Metal4 along the G row at 3.80 um, on bars no taller than a wire. The core runs SW2 on Metal2 and SW1 on Metal4 across the switch just above that row, and the G wire keeps exactly Mn.b to SW1.

hevel_rbuf_2 places a second inv_x1 right of the first, with the inputs tied on Metal2 at 2.95 um and the outputs at 3.60 um, where the core lands on X. X stays the first inverter's strip, so the SW1 tab and OUT_R land where they do on hevel_rbuf_1.

The schematic is rewritten from the library's schematics as for the other variants. Every device line of a driver gets a twin named with B, whose series node in a NOR2 is its own (C1_S2), the selector lines of hevel_calsw take twice their width, and hevel_rbuf_2 is hevel_rbuf_1 with XN1B and XP1B beside its output stage.

| variant | width | hevel_preinv stage | hevel_maininv stage | Ant.b markers |
|---|---|---|---|---|
| hevel_nvl_u5_l13n120_x2 | 85.44 um | 29.76 um | 31.20 um | none |
| hevel_nvl_u5_l13n240_x2 | 85.92 um | 29.76 um | 31.68 um | none |
| hevel_nvl_u10_l13n120_x2 | 85.44 um | 29.76 um | 31.20 um | none |
| hevel_nvl_u10_l13n240_x2 | 86.40 um | 30.24 um | 31.68 um | none |

hevel_calsw_x2 is 8.64 um wide and hevel_rbuf_2 4.32 um. The stage widths are set by the drivers, so 5 and 10 fF give nearly the same core, because the wider 10 fF array is moved right by less. In the run of commit cf35314 (`signoff run signoff/sweep.toml --only drc,lvs -j 2`), all 23 cells of the configuration passed DRC and LVS, the four x2 variants and hevel_calsw_x2 among them. The Ant.b column is the kit's antenna deck (`run_drc.py --antenna_only`, through the antenna function of `hevel.block`) on each variant's GDS at the same commit. The x2 variants were extracted into build/sweep/extracted with `signoff extract`. The unit sweep and the stage delays have not been run on them.

The library's cells were built before and after the change (`python -m hevel.build`), and hevel_nvl, hevel_preinv, hevel_maininv, hevel_calsw and hevel_rbuf_1 gave no difference in a KLayout XOR of the GDS and the same LEF text. A unit test held a digest of their shapes and LEF until the library took the 10 fF l13n120 point.

## Stage delays

To see where the core's time goes, we split its slowest change of A and B into the stages along the path. The bench (`python -m hevel.stages`, row stages of signoff/study.toml) runs the drift bench's fresh walk once, with the plates, OUT_M and Y_M written beside the nets that the walk already keeps. It takes the slowest arc as the drift bench does, and each stage runs from the previous node's crossing to its own node's crossing.

| stage | from | to |
|---|---|---|
| input | A or B at VDD/2 | its pre-inverter plate at VDD/2 |
| FG_P | the plate | FG_P at its calibrated threshold |
| OUT_P | FG_P | OUT_P at VDD/2 |
| G3 | OUT_P | G3 at VDD/2, through the restoring buffer and the main inverter's selector |
| FG_M | G3 | FG_M at its calibrated threshold |
| OUT | FG_M | OUT_M at VDD/2 |
| Y | OUT_M | Y at VDD/2, through the output inverter (Y_M) and the output rbuf |

Where A and B move together, the later plate counts. A node's last crossing in the step is taken, and it must go the way the node settles, so the bench fails on an arc that leaves a node of the path on its side of the threshold. FG_M also takes the plates' own step and may cross before G3 does, which gives a negative FG_M stage. The stages must add up to the drift bench's delay of the arc, from the input's mid-ramp to Y's crossing, within 0.5 ps. In these runs they differ by 0.017 ps, because the PWL source rounds the end of each input ramp to 0.1 ps.

The figures below come from `signoff sim signoff/study.toml stages --corner tt,ss -j 2` and the same with `--schematic`, the two commands of `make stage-delays`, at commit 617b0c8 on the library's layout of that tree. Sign-off extracts hevel_nvl itself for the first. The drift bench's fresh walk, run on the header and netlist of each tt run, gave the same arc and delay. Delays are in ps.

| stage | extracted, tt | extracted, ss | schematic, tt | schematic, ss |
|---|---|---|---|---|
| slowest arc | NOR, A and B fall from 11, Y rises | the same | NAND, A and B rise to 11, Y falls | the same |
| input | 83.9 | 114.7 | 102.8 | 150.7 |
| FG_P | 1.2 | 1.9 | 15.9 | 28.4 |
| OUT_P | 513.4 | 968.8 | 176.1 | 320.0 |
| G3 | 335.5 | 603.0 | 218.2 | 387.5 |
| FG_M | 114.5 | 181.6 | 40.6 | 71.6 |
| OUT | 335.6 | 606.0 | 201.4 | 368.3 |
| Y | 255.7 | 462.0 | 174.4 | 303.4 |
| OUT_M to Y_M, part of Y | 143.0 | 263.2 | 70.6 | 122.2 |
| arc delay | 1639.8 | 2938.1 | 929.4 | 1629.8 |

Note that the schematic's slowest arc is another step, so the difference between the columns mixes the layout with the arc. We read the extracted run at tt as follows:

- OUT_P is the largest stage, 31 % of the arc and 2.9 times its schematic figure. It holds about half of the 710 ps that extraction adds.
- The four stages after it (G3, FG_M, OUT and Y) take another 64 %, each 1.5 to 2.8 times its schematic figure.
- The input drivers take 5 %. FG_P crosses within 2 ps of the later plate, as it moves with the plates through the MIM capacitors.
- FG_M crosses after G3 in every run. On both arcs the plates first move FG_M away from its threshold, and G3 brings it across.

Only the fresh walk was run, at tt and ss, without mismatch samples or the hot corner. Each configuration took under a minute on two cores.

The same two commands on the library's present core, 10 fF with the l13n120 inverter on the mirrored floorplan, at commit c379470 give the table below. Its extracted slowest arc is B falling under NOR to 01000 (Y rises) at tt and ss, one input of the change that was slowest before, and the schematic's is still A and B rising together under NAND.

| stage | before, extracted, tt | after, extracted, tt | after, extracted, ss | after, schematic, tt | after, schematic, ss |
|---|---|---|---|---|---|
| input | 83.9 | 91.4 | 127.5 | 117.8 | 176.7 |
| FG_P | 1.2 | -11.0 | -17.8 | 18.6 | 34.0 |
| OUT_P | 513.4 | 157.7 | 301.3 | 111.2 | 197.0 |
| G3 | 335.5 | 278.5 | 488.5 | 208.7 | 368.4 |
| FG_M | 114.5 | 143.6 | 234.5 | 70.3 | 127.8 |
| OUT | 335.6 | 207.4 | 367.6 | 140.4 | 245.2 |
| Y | 255.7 | 208.6 | 370.3 | 138.0 | 247.8 |
| OUT_M to Y_M, part of Y | 143.0 | 111.1 | 203.5 | 50.2 | 97.0 |
| arc delay | 1639.8 | 1076.3 | 1871.8 | 805.0 | 1396.9 |

- OUT_P fell from 513 to 158 ps at tt, from 31 % of the arc to 15 %, and is now 1.4 times its schematic figure against 2.9 times.
- The G3 stage, the restoring buffer and the main inverter's selector driving the three G3 units, is now the largest, 26 % of the arc.
- The main inverter's OUT took 207 ps against 336 ps, and FG_M 144 ps against 115 ps.
- FG_P now crosses its threshold 11 ps before the plate reaches VDD/2, so that stage is negative, and the stages still add up to the arc.
- The extracted arc is still 1.34 times the schematic's at tt (on another arc), and the G3 stage, the main inverter's OUT and Y_M hold most of the difference.


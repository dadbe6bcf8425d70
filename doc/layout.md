# Layout

The drawn core is bagel_gm, bagel_switch, bagel_load and bagel_trimdac, each placed from the kit's PCells and wired by coordinates in one short KLayout script (layout/bagel_NAME.py, with the shared drawing steps in layout/draw.py). bagel_core places the four blocks and draws the wires between them in a script of its own. bagel_locm and bagel_comp are not drawn; the benches simulate their schematics.

`make layout` writes build/gds/CELL.gds for the five cells, and `make extracted` writes the extraction that the benches simulate. The GDS files are not committed. The PNGs here come from `klayout -zz -r layout/render.py -rd gds=build/gds/CELL.gds -rd png=doc/layout_CELL.png`.

## Blocks

| cell | area (um2) | floor plan |
|---|---|---|
| bagel_switch | 98 | M1 (A) and M2 (B) as two-finger units in A B B A order, neighbours sharing their source strips, a shorted dummy and a substrate tie at each end |
| bagel_gm | 6066 | M3 (60 fingers) with the cascode XMC (16 fingers) right above it, XMB as M3's first finger and XMBC beside XMC; the PMOS mirror interleaved in one NWell, XMREF, the copy pair and XMV below it; XCC (51 um) and XCV (20 um) under the transistors |
| bagel_load | 12822 | the two rppd loads as 4 um segments in D A B B A D order, the two 66 um cmim halves on either side |
| bagel_trimdac | 5897 | 8 rows of unit slots in a pattern that maps onto itself under a half turn, so bits 1 to 5 share the array's centre; bit 0 and the search-shift unit sit half a slot either side of it; dummy units round the edge; switches and inverters in rows above |
| bagel_core | 34460 | the four blocks and the wires between them |

Areas are the report figures (CELL.area_um2) of `signoff run signoff/bagel_CELL.toml` on the layouts as committed.

### bagel_switch

![bagel_switch](layout_bagel_switch.png)

Each unit is a 10 um, two-finger device with its drain in the middle and its sources outside, and neighbouring units share a source strip, so the tail has five strips and no drain touches another unit. The gates are contacted on a poly bar under the fingers; g_p runs on Metal2 and g_n on Metal3 in one channel below the devices, and the tail bar lies under them. The drains leave from the top end of their strips to the IF lines above the devices; a drain strap along the whole finger added about 1.3 fF from each IF net to the tail.

### bagel_gm

![bagel_gm](layout_bagel_gm.png)

M3's drains run straight up into a Metal1 bar, into which the cascode's source strips come down, so the node between them is one short bar. The cascode's eight drain strips rise 0.4 um into the tail bar on the cell's top edge, and nothing else touches the tail. The PMOS mirror's two rows share drain columns, which forces the order of the second row (a comment in the script says why).

### bagel_load

![bagel_load](layout_bagel_load.png)

Each load is two 4 um segments in parallel; the dummies have both heads and their bodies on the vss rail. Each bottom head drops on its own strap to the IF buses along the bottom edge, and each strap crosses the other net's bus once, so the crossings match. XCD1 has its top plate on if_p and XCD2 on if_n.

### bagel_trimdac

![bagel_trimdac](layout_bagel_trimdac.png)

A slot is one four-finger PCell holding two units of one bit (vss, mid, source, mid, vss). Every bit's midpoints and sources are joined on Metal2 tracks under each row and Metal3 trunks on the right, as in the netlist; LVS merges parallel fingers but not series transistors, so each midpoint must be one net.

## The core as one cell

![bagel_core](layout_bagel_core.png)

Drawing the blocks alone would leave the wires that join them outside every DRC, LVS and extraction: the tail from M3 to the switches, which carries M3's current through each OFF crossing and so matters most, the IF wires between the switches, the loads and the DAC, and their coupling to the LO gate wires. DRC, LVS and capacitance extraction therefore run on bagel_core, and the benches simulate its extraction.

- The pair stands on the cascode, and the two blocks' tail bars lie one on the other, so no wire joins them.
- The load lies above the pair. Its first if_p and if_n straps drop straight onto the pair's IF lines; if_p lands on its line's left end, beyond the end of the if_n line above it. Its second straps drop to two Metal3 lines, if_n under if_p, that run to the DAC.
- The DAC stands mirrored to the right of the transconductor, so its nbias pin faces the transconductor and its code inputs face the core's right edge. The mirroring puts its if_n pin left of its if_p pin, which is the order in which the two Metal3 lines reach them, so if_p and if_n run side by side and never cross.
- g_p and g_n leave the pair on their own channel under the devices and run to the core's left edge over the transconductor's top edge, away from the IF wires.
- nbias runs from the DAC's pin under both blocks and up the core's left side to the transconductor's pin, and leaves the core there.
- vdd is a Metal4 ring from the transconductor's rail over the load to the DAC's rail. The DAC's vss rail joins the transconductor's; the load and the pair reach vss through the substrate, as neither carries current on it.

core_wiring reads the extraction's capacitors (signoff/bagel_core.toml, row tail_wire; extracted, final whole run):

| figure | extracted | budget |
|---|---|---|
| tail wiring | 15.47 fF | 15 fF, the estimate that the schematic carried |
| if_p wiring, if_n wiring | 106.5 fF, 104.8 fF | 60 fF each in the schematic |
| C(g_p, if_p), C(g_n, if_n) | 0.252 fF, 0.255 fF | equal |
| C(g_p, if_n), C(g_n, if_p) | 0.021 fF, 0.082 fF | equal |

The tail figure is almost all the devices' own strips: 6.0 fF between the cascode's drain and source strips, and 2.2 fF from each IF net inside the pair. It stands 0.47 fF over the budget and is on the pending list. The IF wiring is mostly inside the DAC (its eight rows of source tracks) and the load.

## The extraction that the benches simulate

Magic writes one device a finger, so M3 alone comes out as 60 instances and the core as 495 against the schematic's 63. The kit's PSP model describes a multi-finger device by its finger count, and it gives a finger drawn as an instance of its own more capacitance: one 300 um, 60-finger M3 reads 258 fF from gate to ground and 60 instances of 5 um read 375 fF (scratch AC run at tt, 0.6 V on the gate, 0.3 V on the drain). On Magic's netlist the gain bench read 10.50 dB at tt against 11.38 dB with the fingers merged (`signoff sim signoff/bagel.toml gain --corner tt`, extracted, once on each netlist), and it took 24.5 CPU-minutes against 5.3. layout/merge_fingers.py therefore merges the fingers that share their model, length, finger width and nets into one device of ng fingers with their junction areas and perimeters added, merges parallel resistor segments, and leaves out the shorted dummies; every wiring capacitor stays as Magic wrote it. The kit's threshold and mobility mismatch scale with an instance's whole area, so a merged device has the spread of its fingers together. The result (63 devices, as in the schematic) is bagel_core's `extracted` netlist in signoff/bagel.toml, which signoff checks against the schematic before any bench runs. signoff/bagel_core.toml keeps Magic's own netlist for its DRC, LVS and wiring row.

## Rules that the project checks itself

layout/check_rules.py measures on every drawn cell (`make layout_rules`) the kit's LU.b rule and its wide-line spacing rules, which the kit's DRC run does not cover in full:

- LU.b: every part of an N+ area outside a well lies within 20 um of a substrate tie. The kit's deck flags only an N+ area with no part in reach; the script flags any part outside it, which is what the rule's text says.
- Metal1 wider than 0.3 um: 0.22 um beside it over a parallel run above 1 um.
- Metal2 to Metal5 wider than 0.39 um: 0.24 um; 0.6 um where both the width and the run pass 10 um.
- TopMetal2 wider than 5 um with a run above 50 um: 5 um.

All five cells read zero on every rule.

## Estimated wire loads

The core's own wires come from its extraction. The nets between the core and the undrawn blocks keep estimates in bagel: 20 fF on each LO gate net, 20 fF on each IF net to the comparator and the baseband pins, and 20 fF on nbias to the LO CM network's feed.

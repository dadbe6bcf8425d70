# Layout

No block is drawn yet. This page holds the rules that the layout must keep; each drawn part is on the pending list until it exists.

## Blocks

The drawn core is bagel_gm, bagel_switch, bagel_load and bagel_trimdac, each placed from the kit's PCells and wired by coordinates in one short KLayout script per block. M1 and M2 are common-centroid (ABBA) with dummies, the two rppd loads are interdigitated with dummies, and the DAC bits are ratioed fingers of one unit device in a common-centroid array, the search-shift unit among them. Every N+ area outside a well lies within 20 um of a substrate tie. Each drawn block gets a configuration of kind analog with one row on that block alone, and its layout key in signoff/bagel.toml, so that every bench simulates its capacitance extraction.

## The core as one cell

The four blocks are also placed and wired as one cell, bagel_core, by a script of its own. Drawing the blocks alone would leave the wires that join them outside every DRC, LVS and extraction: the tail from M3 to the switches, which carries M3's current through each OFF crossing and so matters most, the IF wires between the switches, the loads and the DAC, and their coupling to the LO gate wires. A long tail, unequal LO-to-IF coupling or if_p and if_n crossed at the DAC would then pass every block's LVS and every row, because the benches would join the blocks by ideal netlist connections. So:

- DRC, LVS and capacitance extraction run on the bagel_core cell, and the core benches simulate its extracted netlist, not the four blocks joined by a netlist.
- LVS of bagel_core compares against the core's netlist without the estimated wire loads.
- The tail wire is kept short and symmetric to both switches; if_p and if_n run side by side and never cross; the LO gate wires see equal coupling to both IF wires.

## Estimated wire loads

Until the core is drawn, bagel_core carries 40 fF on the tail and 60 fF on each IF net, and bagel carries 20 fF on each LO gate net. When the core's extraction replaces the core's estimates, the estimates on nets outside the core (the LO gate nets, the IF nets to the comparator, nbias to the LO CM network) stay, since no drawn cell holds those wires.

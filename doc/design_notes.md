# Design notes

Each design failure met on the way, with its cause and fix. Every figure comes from the schematic, in the run named; `signoff sim BENCH --corner CORNER` is one bench at one corner, and "the first whole run" is the first `make check` on a clean clone.

## Conversion gain 2 dB short of the budget

The first cut, with R_L of 600 ohm and M3 at 200 um / 0.13 um, gave 10 dB of conversion gain at tt (`signoff sim gain --corner tt`), against the 13 dB that the budget expects, which would have left about 1 dB of margin at ff_hot before extraction. The gain is (2/pi) gm3 R_L eta, and the headroom at ss_cold left room for a larger R_L. We raised R_L to about 750 ohm (rppd 8u/23u) and M3 to 300 um in 50 fingers (gm/Id near 18 at 1 mA), and scaled the IF cmim down to hold the pole: 12.1 dB and 9.8 MHz at tt, 13.9 dB and 8.3 MHz at ss_cold, 10.9 dB and 12 MHz at ff_hot (gain bench, schematic, with an earlier stub DAC). The IF common mode is 0.76 V at ss_cold, above the 0.70 V that the comparator must handle.

## Icarus shim errors at rejected time steps

With the SAR's timescale at 1 ns / 1 ps, every ngspice time step rejected near a logic edge printed "time reversal ... in Icarus Shim VPI", which our runners rightly treat as a failed run. The shim compares ngspice's step-back with one Verilog tick; Icarus cannot go back, so a step-back longer than a tick is reported. We set the precision to 1 ns in rtl/bagel_sar.sv and rtl/bagel_sar_cosim.sv. Logic events then land on a 1 ns grid, which is far inside the 100 ns clock period, and the SAR co-simulation test reaches codes 39 and 23 for stand-in offsets of +10 and -10 mV with no error.

## Search shift as a whole unit

The plan's fixed half-unit sink on if_n would be the one device in the DAC not made of the unit, so its mismatch would not track the array, and it would stay in the IF after calibration as a standing offset of half an LSB that the search has to cancel. We use one whole unit, equal to bit 0's, sunk from if_n only while the search runs (a half-LSB shift of the differential levels) and steered to vdd once done is high, so that it never turns off and its drain never collapses. The trim bench measures the offset at codes 31 and 32 with done high, whose mean is the receive-state centre.

## Replica too small for the drain voltage of the switches

The first LO CM replica was a quarter of a switch (10 um / 0.13 um at 5 uA), sized so that a switch at vcm with the tail at ground would carry four times 5 uA, 2% of M3's current. The noise bench (`signoff sim noise` at each corner), with both gates held at vcm and the tail at ground, read 6.9% at tt, 4.2% at ss_cold and 9.8% at ff_hot, over the 5% limit of the review's R5. The ratio assumed equal drain voltages: the switch drains sit at the IF common mode (0.9 to 1.0 V) against the replica's 0.38 V, and the 0.13 um devices carry about 2.5 times more at the higher drain voltage; M3 also averages 0.75 mA rather than 1 mA. The replica is now equal to a switch (40 um / 0.13 um, 8 fingers), which leaves the drain-voltage factor alone, about 1.6% at tt. The first whole run reads 2.1% at tt, 1.2% at ss_cold and 3.2% at ff_hot. The larger replica lowers vcm, which cost 0.6 dB of conversion gain at tt (system bench 12.20 dB before, 11.57 dB after, worst seed 4).

## M3 averages 0.75 mA, not 1 mA

With the LO running, M3 averages 0.746 mA at tt, 0.705 mA at ss_cold and 0.829 mA at ff_hot (transients of `signoff sim noise` at each corner, quarter-size replica). In OFF overlap the tail swings between about 0.14 and 0.32 V, and the short-channel M3 loses current at that drain voltage; its gate also relaxes with a time constant of about 50 ns after the LO starts, from 0.88 mA at 10 ns to 0.75 mA at 300 ns. The noise benches therefore settle for 976 LO periods and average the last 100.

## Frozen-phase benches could not reach inner nets

ngspice cannot join a bench element to a net inside a subcircuit, and the noise method holds the tail, the gates, vcm and M3's gate. The noise benches therefore flatten the top cell, the balun and the baseband load from the signoff netlist and the level files, so that those nets are top-level nets.

## ngspice noise output traps

After a .noise run the current plot is the integrated noise, so `write` wrote the wrong vectors until the deck selected `noise1` first. A `save` line removes the per-source noise vectors, so the frozen-phase deck has none. The kit's PSP devices print two vectors under one `_flicker` name; the bench reads the raw file by column, keeps both, and checks that the sources add up to the total output noise to 1e-6. `set appendwrite` also appends `write`, so the bench deletes old raw files before it runs. A deck named `phases.sp` beside the estimator's inputs was refused as a stray phase file, so it is named `frozen.sp`.

## The frozen crossing cannot show ON overlap

A check that both switches conduct at the frozen crossing failed even with vcm at 0.6 V (noise_modes at tt while it was written): at 2.44 GHz the tail cannot follow the gates down through a crossing, so a frozen crossing shows both switches off in either mode. The ON-mode check uses the review's own criterion instead (both gates at vcm, the tail at ground): 148% of M3's current in ON mode against 6.9% in OFF mode with the old replica.

## LO CM resistor 1/f noise counted from a current it never carries

The first noise_modes runs put the LO CM resistors' 1/f noise among the largest terms (26% of the OFF-mode density at 100 kHz in `signoff sim noise_modes --corner tt`, quarter-size replica). A frozen phase holds the gate at its instantaneous LO voltage and vcm at its own, so each rhigh carries the gate's whole swing as a DC current in the frozen operating point. In the circuit that current is at the LO: the resistance fluctuation times it lies around the LO and its harmonics, where the gate is held by the coupling capacitor, and only the current's cycle average makes noise at the IF, which is nil for a resistor behind a capacitor. Carrying the current's sign alone was not enough, because the switch's transfer from that gate is large only in the half cycle when the switch is on. The bench now takes each held resistor's 1/f density at its cycle-average current, from the device's own coefficient (benches/noise_phases.py, average_current_density).

## OFF overlap is not yet quieter than ON overlap

noise_modes at tt (schematic, `signoff sim signoff/bagel.toml noise_modes --corner tt`) reads advantage_db = -0.25 dB against the 1 dB of the noise_advantage row: 13.27 uV of integrated output noise in OFF mode against 12.89 uV in ON mode at equal supply current (LPTV estimate, schematic). In OFF mode the tail sits between about 0.14 and 0.32 V, so M3 is near triode, and a switch's gate noise reaches the IF through the tail and M3's low output resistance while that switch is on. The switch 1/f density at 100 kHz is therefore higher in OFF mode (1.6e-17 V2/Hz a switch) than in ON mode (1.0e-17), the opposite of what OFF overlap is for, and the rhigh thermal noise takes the same path. The runs so far: -0.34 dB with the quarter-size replica, -0.50 dB with the equal replica, -0.25 dB with the 1/f rule above. The levers left are a higher tail in OFF mode (wider switches with the replica scaled, so the on-switch needs less gate-source voltage, and a larger tail capacitance against the dip at each crossing), a smaller rhigh (its thermal noise takes 27% of the OFF density), and a longer M3 for more output resistance.

## IIP2 tones put IM3 on the IM2 bin

With tones at f_LO + 2 and f_LO + 3 MHz, 2 f1 - f2 equals f2 - f1, so a single run (`signoff sim iip2 --corner tt`, seed 4) measured IM3 (0.56 to 0.81 mV at -30 dBm) rather than IM2 (30 to 36 uV) and would have read IIP2 near 12 dBm. The iip2 bench runs the pair twice, the second with both tones inverted: odd-order products change sign, so the half sum holds the even-order products alone and the half difference the fundamentals.

## IIP2 floor as high as IM2

In the same iip2 runs, with gear integration at reltol 1e-4, the part that should cancel between the two runs sat near 15 to 19 uV, level with IM2, and IM2 did not follow its 2:1 slope. The two-tone decks use trapezoidal integration, which brings the floor to about 1.5 uV at about 2 CPU-minutes a run (gear at reltol 1e-5 reached the same floor in 5.7 CPU-minutes). The record starts at 0.2 us, after the floor had fallen from 13 uV at 0.05 us to 1.3 uV, and the bench fails unless IM2 stands 20 dB above the floor, read at 2 and 3 MHz in the half sum where only fourth-order products land. At -30 dBm a tone, IM2 rose 12.7 dB from -36 dBm (2:1); from -30 to -24 dBm it rose 14.7 dB as the fundamentals compressed, so -30 dBm is the highest usable power and the bench cannot resolve an IIP2 much above 42 dBm.

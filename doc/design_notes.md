# Design notes

Each design failure met on the way, with its cause and fix. Figures come from the schematic, in the runs named.

## Conversion gain 2 dB short of the budget

The first cut, with R_L of 600 ohm and M3 at 200 um / 0.13 um, gave 10 dB of conversion gain at tt in the gain bench, against the 13 dB that the budget expects, which would have left about 1 dB of margin at ff_hot before extraction. The gain is (2/pi) gm3 R_L eta, and the headroom at ss_cold left room for a larger R_L. We raised R_L to about 750 ohm (rppd 8u/23u) and M3 to 300 um in 50 fingers (gm/Id near 18 at 1 mA), and scaled the IF cmim down to hold the pole: 12.1 dB and 9.8 MHz at tt, 13.9 dB and 8.3 MHz at ss_cold, 10.9 dB and 12 MHz at ff_hot (gain bench, schematic, with an earlier stub DAC). The IF common mode is 0.76 V at ss_cold, above the 0.70 V that the comparator must handle.

## Icarus shim errors at rejected time steps

With the SAR's timescale at 1 ns / 1 ps, every ngspice time step rejected near a logic edge printed "time reversal ... in Icarus Shim VPI", which our runners rightly treat as a failed run. The shim compares ngspice's step-back with one Verilog tick; Icarus cannot go back, so a step-back longer than a tick is reported. We set the precision to 1 ns in rtl/bagel_sar.sv and rtl/bagel_sar_cosim.sv. Logic events then land on a 1 ns grid, which is far inside the 100 ns clock period, and the SAR co-simulation test reaches codes 39 and 23 for stand-in offsets of +10 and -10 mV with no error.

## Search shift as a whole unit

The plan's fixed half-unit sink on if_n would be the one device in the DAC not made of the unit, so its mismatch would not track the array, and it would stay in the IF after calibration as a standing offset of half an LSB that the search has to cancel. We use one whole unit, equal to bit 0's, sunk from if_n only while the search runs (a half-LSB shift of the differential levels) and steered to vdd once done is high, so that it never turns off and its drain never collapses. The trim bench measures the offset at codes 31 and 32 with done high, whose mean is the receive-state centre.

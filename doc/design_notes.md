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

## IIP2 tones put IM3 on the IM2 bin

With tones at f_LO + 2 and f_LO + 3 MHz, 2 f1 - f2 equals f2 - f1, so a single run (`signoff sim iip2 --corner tt`, seed 4) measured IM3 (0.56 to 0.81 mV at -30 dBm) rather than IM2 (30 to 36 uV) and would have read IIP2 near 12 dBm. The iip2 bench runs the pair twice, the second with both tones inverted: odd-order products change sign, so the half sum holds the even-order products alone and the half difference the fundamentals.

## IIP2 floor as high as IM2

In the same iip2 runs, with gear integration at reltol 1e-4, the part that should cancel between the two runs sat near 15 to 19 uV, level with IM2, and IM2 did not follow its 2:1 slope. The two-tone decks use trapezoidal integration, which brings the floor to about 1.5 uV at about 2 CPU-minutes a run (gear at reltol 1e-5 reached the same floor in 5.7 CPU-minutes). The record starts at 0.2 us, after the floor had fallen from 13 uV at 0.05 us to 1.3 uV, and the bench fails unless IM2 stands 20 dB above the floor, read at 2 and 3 MHz in the half sum where only fourth-order products land. At -30 dBm a tone, IM2 rose 12.7 dB from -36 dBm (2:1); from -30 to -24 dBm it rose 14.7 dB as the fundamentals compressed, so -30 dBm is the highest usable power and the bench cannot resolve an IIP2 much above 42 dBm.

## First-cut OFF overlap was no quieter than ON overlap

noise_modes at tt on the first cut read advantage_db = -0.25 dB (LPTV estimate, schematic, first whole run). In OFF mode the tail sat between about 0.14 and 0.32 V, so M3 was near triode and a switch's gate noise reached the IF through M3's low output resistance while that switch conducted. The cascoded core below was the answer to that, and the notes after it say why it did not close the gap.

## Crossing share overstated by straight-line interpolation

Near a crossing a switch in weak inversion can change its current tenfold in one 10 ps step, so a straight line between samples overstated the current at the crossing instant (a synthetic test read up to 6% where 4% was right). benches/overlap.py interpolates each current on its logarithm when both neighbouring samples are positive.

## New transconductor devices in the estimator

The cascode XMC, its reference XMBC, the mirror outputs XMPB and XMPV and the cascode bias diode only move the current into the tail, and vcas has no filter below the LO, so their noise reaches the tail at f_LO and 3 f_LO and is commutated like M3's; the coherent rule would have dropped it. They are on the RF side. XMBL, XMCOPY, XMPD, XMPS and XMREF also feed nbias, whose large gate capacitances band-limit them below the LO, so they use the coherent rule. A bagel_gm device that is on neither list, other than a capacitor, now fails the noise benches.

## The ON reference needs vcm above vdd

With vcm searched only up to vdd, the ON reference reached a crossing share of 26.9% at 20 uA, and 22.9% once ibias was trimmed to 17.5 uA for equal supply current, because in ON mode M3 gains headroom and draws 11% more (noise_modes at tt). The bench now searches vcm up to 0.3 V above vdd; it settles at 1.25 V and 17.5 uA with a share of 25.1%. Only the bench drives that level, and the reference's gates then peak near 1.85 V.

## The frozen-phase deck has grown

The flat noise bench injects at 64 nets (21 in the DAC, 18 in the comparator, the code and done lines), which is 4161 small-signal analyses a mode and most of the noise benches' CPU time. Transfers now run only into the nets that the coherent sources need ("Frozen phases from the transient's solution" below).

## Offset run accuracy depends on the time step

With gear integration at reltol 1e-4, the pre-trim offset moved 0.044 mV between 10 ps and 5 ps steps, and about 0.17 mV at 20 ps (tt, seed 1, first-cut schematic). Trapezoidal integration at 10 ps gives the gear-at-5-ps figure to 0.2 uV at equal or lower cost, so the offset run uses it.

## Trim segments are set by the IF pole

The IF settles with a time constant of about 17 ns at tt and 20 ns at ss_cold, with a slower tail of about 60 ns after power-up, so the offset run's segments are 140 ns first, 80 ns for a one-code step and 95 ns for a step across the range, with 20-period averaging windows. Against long runs the centre offset is within 0.01 to 0.04 mV, and the end codes fall short of their reach by under 1 mV, which makes range_margin_mv err on the safe side. With the new circuit costing about 30% more per simulated nanosecond and the comparator deck added, the trim bench costs about what it did.

## Comparator trials that did not decide

At 5 ns of evaluation an input 85 uV from the threshold had not resolved, and at 8 ns at ss_cold one 12 uV away reached only 0.6 V of latch split. The comparator deck now gives each trial 20 ns (the real clock is high for 50 ns).

## Decision state in ngspice's control language

A `let` made after `tran` lands in that run's plot and is lost when the plot is destroyed, so the bisection carried the wrong decision forward. The decision now lives in a `set` string variable, updated from the const plot.

## Mismatch draws follow the netlist order

Seed 1's comparator offset moved from -2.72 to -1.40 mV between the first cut and the cascoded core although the comparator is unchanged, because bagel_gm gained devices ahead of it and the draws run in netlist order. This is why the comparator deck keeps the whole top cell first, and checks that nbias and vcm match the offset run's to 2 uV.

## The cascode cannot stay saturated in OFF overlap

We added a common-gate cascode XMC on M3, cascoded M3's reference the same way (XMBC over XMB), and cut the tail to about 0.12 pF. A DC sweep of bagel_gm alone with the tail held (scratch deck, schematic, vcas forced) shows that with M3 at 0.13 um the cascoded transconductor reaches 10 kohm only with the tail at 0.55 to 0.7 V (5 to 9 kohm at ff_hot), because M3's own output resistance at 0.1 to 0.25 V of drain voltage is a few hundred ohms. With the tail that small, the tail follows the gates: in a scratch transient at tt (switches 20 um, vcm from a source) the tail swings about 0.3 V each half cycle and sits at its lowest exactly at the crossings. A switch can only be off at a crossing, as OFF overlap requires, if the tail has fallen so far that M3 and its cascode leave saturation, since no capacitance is left to carry M3's current through the crossing. To hold the smaller switch under 5% of M3 at the crossings, vcm has to sit near 0.45 to 0.55 V, and the tail then spans about 0.15 to 0.4 V, where no cascode fits. The tail's lowest conducting level is therefore about 0.15 to 0.2 V in OFF mode, not the 0.36 V of the headroom budget, and the transconductor presents a few kilohms there, not 10 kohm. This is not mended: it follows from a small tail and a sinusoidal LO of 0.6 V at the gates, and it is on the pending list.

## Conversion gain fell to 4 dB with the first cascode

The first cascoded core (M3 400 um / 0.2 um for output resistance, cascode 80 um / 0.25 um with vcas near 0.6 V, 2 pF RF coupling, R_L of 570 ohm) read 6.1 dB at tt and 4.3 dB at ff_hot (`signoff sim gain --corner tt,ss_cold,ff_hot`). Three things took the gain. The longer M3 doubled the gate capacitance, and with the 2 pF coupling capacitor that divider lost 3 dB. With vcas at 0.6 V the cascode held M3's drain near 0.1 V, so M3 ran in triode for much of the cycle and its low output resistance shunted the RF current. And the OFF-mode tail, low at every crossing, starves M3 there. We went back to M3 at 300 um / 0.13 um, doubled the coupling capacitor to 4 pF, raised vcas to about 0.8 V (a narrow long diode, XMV 0.25 um / 4 um), so that in OFF mode the cascode acts as a small series resistance and leaves M3 all of the tail voltage, and raised M3's reference to 17.5 uA with R_L at 570 ohm. The gain bench then reads 11.19 dB at tt, 12.78 dB at ss_cold and 9.27 dB at ff_hot, with 8.3 to 11.8 MHz of bandwidth (same command, schematic).

## A smaller tail capacitance raised the crossing share

With the cascode cut to 40 um to bring the tail from 0.15 pF to 0.09 pF at 2.5 GHz (small-signal admittance of the core at a crossing, scratch deck), the transient crossing share rose from 2.1% to 5.0 to 6.6% at the same replica (scratch transients at tt, ss_cold and ff_hot). A smaller tail follows the gates further down, so the switches still conduct when the gates meet. We kept the 80 um cascode (about 0.12 pF with a 15 fF tail wire) and lowered vcm instead.

## Replica tracking over the corners

A replica that put vcm one switch Vgs above a follower of the cascode bias (the transconductor's floor) gave an almost flat vcm of 0.66 V over the corners, while the crossing share needs vcm about 80 mV higher at ss_cold and 40 mV lower at ff_hot than at tt (scratch transients with vcm from a source). The replica is now a switch at its crossing current density (XMR, 8 um) over a 33 kohm rhigh floor, fed with 5 uA, which gave vcm near 0.52 V at tt then; the present core reads 0.585 V at tt (operating point and gate_transfer, schematic). The transient crossing share reads 1.0% at tt, 1.3% at ss_cold and 1.3% at ff_hot (scratch transients of the final core).

## OFF overlap is not quieter than ON overlap in transient

Every design attempt on the gate path left OFF overlap louder than a true ON reference. Each figure below is the transfer from a 5 mV, 4 MHz tone in series with g_p to the differential IF, over one IF period of a scratch transient at tt on the schematic, with the modes judged by their transient crossing share. In the same scratch runs the ON reference, with vcm from a source through the bias resistors, read 0.36 V/V at vcm 1.1 V (18% share, not yet ON by the definition) and 0.27 to 0.32 V/V at 1.2 to 1.4 V (23 to 44% share).

| attempt | change | OFF share | OFF transfer |
|---|---|---|---|
| 1 | cascode 80 um / 0.25 um, vcas 0.71 V, tail near 0.12 pF, vcm 0.6 V | 4.0% | 0.61 V/V |
| 2 | vcas lowered to 0.58 to 0.66 V so the cascode saturates lower, vcm 0.5 to 0.55 V | 2.6 to 4.4% | 0.44 to 0.46 V/V |
| 3 | cascode 40 um for a 0.09 pF tail, replica at vcm near 0.46 V | 5.0 to 6.6% | 0.56 to 0.64 V/V |
| final | vcas 0.8 V for the gain, replica over a 33 kohm floor | 1.0 to 1.3% | 0.64 to 0.67 V/V |

The analysis agrees. With the tail small enough to follow the gates, the switches are off at a crossing only while the tail sits at the transconductor's floor, where M3 and its cascode are out of saturation and present about 1 kohm. A switch's gate noise then moves M3's current through that conductance for part of each half cycle, which the ON reference, whose tail stays at 0.6 to 0.8 V with the cascode saturated, does not do. Both modes share the tail-capacitance path, about 2 R_L C_tail f_LO, or 0.33 V/V for 0.12 pF and 570 ohm. So OFF overlap adds a path rather than removing one. The bench figures from gate_transfer and noise_modes are in the README.

## Budget of the advantage from the ON reference

The contributor list of the true ON reference (noise_modes at tt, LPTV estimate, schematic, vcm 1.25 V, ibias 17.5 uA) gives the gate sources at 100 kHz as the switch flicker noise, 20.3%, and the bias resistors, 2.5%; the replica is not in the ON circuit. Together that is 22.8%, just over the 21% that a 1 dB advantage needs if OFF overlap removed the gate path entirely, and far under the 50% that 3 dB needs. So the stretch row is out of reach by the budget alone, and the 1 dB row needs an OFF mode with almost no gate path. The OFF list of the same run shows the opposite: each switch's flicker density is 1.9e-17 V2/Hz against 1.0e-17 in the ON reference, and M3 and the source resistor read about 2.5 dB higher at the output, which points to more conversion gain in the OFF estimate (the ON reference also runs at 12% less ibias). The estimate's advantage_db is -1.12 dB.

## SAR transient at a third of the gain bench's rate

Any XSPICE device makes ngspice drop trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"), which doubled the time points of the system transient and multiplied its rejected steps by 15 (a 0.12 us record at tt took 35.1 CPU-seconds, 18.0 with `set xtrtol=7`). The co-simulation's 1 ns grid, the bridges' delays and d_cosim's queue changed nothing. The system decks set `xtrtol=7`, the step control of every other bench; the offset at code 27 reads 3.372 mV against 3.413 mV with 5 ps steps. With the record cut from 3.3 to 2.5 us (the offset over the 100 LO periods ending 1.7 us after reset release, 209 ns after done, then the tone) and raw points written without `linearize` (64 MB instead of 143), the system bench at tt went from 28.9 to 16.9 CPU-minutes (`signoff sim system --corner tt`, first-cut circuit, seed 4). The seed search, 20 runs of the trim bench's offset run, is now most of it.

## Tone window edge off by one bit

1.9 us + 0.1 us + 1/2 MHz came out as 2.4999999999999998e-06 s, which broke the whole-period check. The window edges are rounded to 1 ps.

## A trimmed offset read as a missing unit prefix

signoff takes a figure far under its limit, such as 0.17 mV against 10 mV, as a figure that lacks its unit's prefix, and reported the planted-offset rows as not measured. The system and system_offset benches list their trimmed offsets in `as_printed`.

## vcm_step read LO ripple

With bias resistors of a few kilohms, vcm carries LO ripple, and single-instant samples of it read 3.4 to 8.6 mV depending on the clock delay. vcm_step_mv is now averaged over whole LO periods.

## The vcas capacitor cost 0.5 dB at ff_hot

The changed-plan review (V2 in the design review) showed vcas, a 70 kohm diode node, sitting across the cascode's channel capacitance from a tail that swings at 2 f_LO, so we put 0.6 pF of cmim on it. With vcas held, the cascode's channel joins the tail at each OFF crossing: the tail reads 0.42 to 0.46 pF there (noise bench, every corner) against 0.33 pF before, the crossing share falls from 1.1 to 1.6% to 0.43 to 0.65%, and conversion gain at ff_hot falls from 9.27 dB (`signoff sim gain --corner ff_hot` before the capacitor) to 8.73 dB (final whole run, with it). The estimate's advantage moved from -1.12 to -0.08 dB and the transient gate advantage from -7.90 to -8.55 dB. We kept the capacitor; the 0.73 dB of gain margin at ff_hot is on the schematic, before extraction.

## Comparator offset over its budget

The trim bench's comparator deck read up to 5.20 mV at ff_hot (sample 5) and 5.10 mV with both inputs at the lowest IF node of an end code, against the 4 mV that the offset budget gives the comparator, with 4.37 mV at tt and 4.03 mV at ss_cold (whole run on the extracted core). At 85 C the input pair's gain falls, so the latch pairs (4 um2 NMOS, 2 um2 PMOS) weighed more in the input-referred offset. Three recorded attempts, each `signoff sim trim --corner ff_hot --samples 20` on the extracted core:

1. Latch pairs at 16 um2 (NMOS) and 8 um2 (PMOS): sample 5 fell from 5.20 to 1.25 mV, but sample 10 rose to 5.63 mV.
2. The input pair doubled to 48 um2 as well: worst 4.27 mV, sample 10.
3. The precharge PMOS from 1u/0.13u to 2u/0.26u as well: worst 4.22 mV, sample 10; at tt the worst is 3.78 mV (sample 10, `--corner tt --samples 20`).

Sample 10 stays the outlier at every step, and with the comparator's devices switched off group by group its threshold no longer reproduces (switching an instance's mismatch off changes the draws of the rest), so its cause is not found. We kept all three changes. The trimmed_offset row, comparator included, holds at every corner.

## IIP2 not resolved in the final whole run

In the final whole run the iip2 bench read IM2 at 44.5 uV against a floor of 7.2 uV in the half sum of its two runs, 15.8 dB apart and under the 20 dB that it requires, so it printed no IIP2; a later run read 34.53 dBm. The floor is what is left of the start-up: the two-tone runs started from the operating point, where the cascode bias and M3's gate take 60 to 90 ns to lose the charge that the LO's start couples into them. On the worst seed at tt (seed 19, code 34, extracted core), the former deck's floor is 8.6 uV with the record from 100 ns, 3.4 uV from 150 ns and 1.7 uV from 200 ns, with IM2 at 29.2 uV and IIP2 36.95 dBm from 200 ns. The two-tone runs now start those two nodes where the offset run's probe puts them and step a 41st of an LO period, as the offset run does. The floor is then 1.4 uV from 100 ns, 0.74 uV from 150 ns and 0.66 uV from 200 ns, so the record starts at 150 ns: IM2 28.7 uV, 32 dB above the floor, and IIP2 37.10 dBm (`signoff sim signoff/bagel.toml iip2 --corner tt`; 37.07 dBm with the record from 200 ns). The cascoded core has less IM2 than the first cut, whose IIP2 read 36.98 dBm on the schematic.

## vcm moves during calibration at ss_cold

The system bench prints vcm's change from the first comparator decision to the offset window: 29.0 mV at ss_cold, 4.6 mV at tt and 0.2 mV at ff_hot (final whole run, extracted core), against 0.85 mV at ss_cold in the first cut. vcm's waveform in the same run, averaged over 100 ns windows, shows the cause: vcm is still rising from power-up when the search starts. It charges the LO coupling network (two 1 pF caps behind 3 kohm) from the replica's 5 uA feed, reaching 508 mV at 0.25 us, 655 mV at 0.45 us and within 1 mV of its final 698 mV only after about 1 us at ss_cold (tt: 582 mV at 0.45 us, final 590 mV), while the bench releases reset at 0.2 us and the first decision falls near 0.45 us. The first decisions are the largest steps (16 and 8 LSB), so a few millivolts of IF shift while vcm settles does not turn them, and the trimmed offset holds at every corner (0.76 mV at ss_cold). The datasheet states the start-up time.

## Crossing corners

`make crossings` (doc/crossings.md) ran gain, supply and noise on the typical draw and trim on two mismatch samples at the five crossing corners, on the extracted core with the LO CM network and the comparator from their schematics. Every row held there; the thinnest is conversion gain at ff_hot_low (ff, 85 C, 1.08 V, passives bcs), 8.46 dB against 8 dB, because the low supply leaves the IF and the tail lowest while hot devices give the least gm/Id. The model's trimmed offset reads at most 2.29 mV (ff_hot_wcs); the earlier table read it "not measured" because it was made before the trim bench ran the model. The clock-delay run of design review R1 (doc/clock_delay.md) moved the trimmed offset by 0.013 mV at tt and 0.006 mV at ff_hot over 0 to 307 ps. The first crossing run failed one trim sample (ff_cold_high, sample 2): the comparator search judged its end from node voltages echoed to the log at about 10 uV, and read two decisions 60 uV apart as short of its 48.8 uV resolution. It now judges from the differentials it applied, and that log is a test case.

## The overlap map

`make overlap_map` (outside CI) runs gate_transfer on the schematic at tt at LO +6, +10 and +12 dBm, without the cascode at +6 and +10 dBm, and with switches of 10 and 40 um at +10 dBm (the replica scaled with them), the three gate_advantage attempts as patches in benches/variants, and noise_modes at four of those points (doc/overlap_map.md, 166 CPU-minutes). Wherever both modes met their definitions, the ON reference passed less switch gate signal in transient, by 3.24 dB (+12 dBm) to 12.58 dB (no cascode, +10 dBm). OFF mode's transient transfer is 1.7 to 4.7 times its frozen value and the ON reference's 1.2 to 1.7 times; from +10 dBm up the frozen phases rank the modes the other way round, and the LPTV estimate's advantage stays between -0.03 and +0.33 dB. Rerun with the bench's 1 mV tones, gate_advantage attempts 1 and 2 are not OFF overlap at the vcm that the earlier note gives: 5.39% at 0.60 V with vcas 0.71 V, and 5.25% at 0.50 V with vcas 0.60 V. Attempt 3 is OFF overlap (0.70%) and reads -7.36 dB. The records are in doc/attempts.

## No ON reference without the cascode at +6 dBm

Without the cascode the core draws 1.39 to 1.41 mA in ON mode at 17.44 uA, against 1.06 mA in OFF overlap. The ON search sets vcm and then trims ibias, to about 11.5 uA here, and does not raise vcm again, so the share falls to 17.7% (gate_transfer) and 18.9% (noise_modes) and both benches fail their mode check (make overlap_map, schematic, tt). This is open: the search would have to move vcm and ibias together.

## Layout

### PCells that draw less than a device

The kit's nmos and pmos PCells draw source and drain strips but no gate contact, so every script joins its gates with a poly bar beyond the active area and contacts it at least 0.14 um from Activ. ptap1's w is its x extent; our first switch tie, drawn with w and l exchanged, ran up through the pair and shorted the tail to the substrate. The PMOS dummies' gate contacts in bagel_gm sat 0.6 um from the ntap (Cnt.e, Cnt.f, M1.b); the taps moved to 1.2 um. A PCell mirrored about its origin has its active below that origin, and XMREF's gate bar landed on the active until the script measured from the active's far edge.

### Cut arrays

Canvas.via fills its whole box with cuts. Over 3 by 2 um boxes that gave Via2 to Via4 arrays of more than three by three cuts, which need a wider cut space (V2.b1 to V4.b1, 712 markers in bagel_load), and a TopMetal1 landing needs its TopVia1 0.42 um inside. bagel_load and bagel_gm now put their cuts in a narrow band or a small centred array. In bagel_core a strap that lands on the pair's if_n drain straps took a cut array of its own over theirs (V2.a, V2.b); it now takes none, since the straps' own cuts join the line.

### Minimum areas and notches

Square 0.31 um via pads have 0.096 um2 on their middle metals, under Metal2's 0.144 um2 (M2.d, M3.d in the DAC and the pair); the pads are now 0.31 by 0.49 um. A Metal1 bridge that stopped 0.05 um short of a tie, and two butted tie columns, left notches (M1.b); the straps now run into the tie and the DAC has one tie column a side with the row strips joined on Metal1.

### LVS of the DAC's nbias

The DAC's first extraction had 57 devices against 35 and nbias missing 14 gates, and its step bench read nearly zero: each row's nbias line reached the Metal3 trunk through a via, but the trunk was drawn only from the bottom pin. The script now spans the trunk over every row's via.

### The core's schematic held its wire estimates

LVS of bagel_core refused the schematic while it still carried the estimated wire loads, which are ideal capacitors. They left the core when it was drawn; the estimates on nets outside it (LO gates, IF to the comparator, nbias to the LO CM feed) are in bagel.

### Tail wiring over its budget

The first core extraction put 16.6 fF of wiring on the tail against the 15 fF that the schematic had carried (core_wiring in `signoff run signoff/bagel_core.toml`, extracted, as are the figures below). The pair's drain straps ran the whole finger length on Metal2 beside the source strips; taking them from the strips' top ends only brought it to 15.47 fF. Sharing one channel for g_p and g_n, to shorten the source strips, saved 0.1 fF and brought the gate lines within 0.05 um of the transconductor's top edge; raising the cascode's tail bar 0.6 um clear of its source strips lengthened the drain strips and read 15.59 fF. Both were undone. What is left is the strips' own coupling (6.0 fF between the cascode's drain and source strips), so the row is on the pending list with its figure.

### One instance a finger

Magic writes one device a finger: the core came out as 495 devices against 63 in the schematic, and the gain bench at tt took 24.5 CPU-minutes against 5.3 with the fingers merged back into one device each (layout/merge_fingers.py, doc/layout.md). The two netlists also disagree: 10.50 dB of conversion gain at tt on Magic's netlist against 11.38 dB on the merged one (`signoff sim gain --corner tt`, same layout), with the same IF pole (9.66 and 9.64 MHz). The kit's PSP model gives a finger drawn as its own instance more capacitance than the same finger inside a device of ng fingers: at 0.6 V of gate and 0.3 V of drain voltage (scratch AC run, tt), 60 instances of 5 um read 375 fF from gate to ground and 185 fF from gate to drain, against 258 fF and 123 fF for one 300 um device of ng 60, while their drain currents agree to six digits. The schematic describes each device by its finger count, as the model expects, so the benches simulate the merged netlist, with every wiring capacitor of Magic's. The kit's threshold and mobility mismatch scale with each instance's area, so the merge keeps the mismatch spread.

## Model and logic

### The model's gain agreement could not fail

model_gain took the switching loss as the converted current over (2/pi) gm, so gm cancelled in GAIN = (2/pi) gm eta R_L, and the model's gain was the converted current of one held top-cell run times the IF resistance of the same run. A current-fed tail under the pair is no better: it reads eta 0.98 where the top cell loses a quarter of its gain at OFF mode's crossings. Each parameter now comes from its blocks at the corner, and bagel_model forms GAIN = G_c R_eff and its pole itself. error_db reads 0.091, 0.069 and 0.044 dB at tt, ss_cold and ff_hot, and a 2/pi planted in the gain equation moves it to 4.01 dB at tt (`signoff sim model_gain`, extracted core).

### The held IF settles for 200 ns

The held run of bagel_gm, bagel_switch and bagel_locm takes its level from the blocks: 100 ns held 0.3 V below vdd gives the pair's current, and the load run with the DAC's current puts the IF at 0.901, 0.743 and 1.051 V at tt, ss_cold and ff_hot. Held for 600 ns at tt, the pair drew 499 uA over the first 100 ns and 477 uA from 250 ns on, and G_c read 6.94, 6.86 and 6.80 mS over 0 to 100, 100 to 200 and 200 to 300 ns, as M3's gate relaxes, so G_c is read from 200 to 300 ns. A hold 20 mV above or below moved G_c by under 0.02 dB. The earlier bench held the IF at the operating point with the LO idle, where both switches sit at vcm and M3 is starved, 0.12 V above the running level, which read the model's gain 0.09 dB high.

### The IF resistance was read at 10 MHz

The earlier bench read the IF resistance at its 10 MHz tone, where the comparator's 7 kohm and 1 pF input adds about 23 uS a side: bagel_load with the comparator reads 561 ohm at 10 MHz against 570 ohm at 1 MHz (tt), which put the model's gain about 0.13 dB low at the 1 MHz tone. Conductances are now read at 1 MHz and capacitances at 10 MHz. The pair's admittance tone in the held run is 40 mV: at 10 mV its 30 to 50 fF drew too little current against the commutated 0.5 mA and read between -0.03 and 0.19 pF.

### 20 ps steps saved nothing at reltol 1e-4

At the project's reltol of 1e-4 the truncation-error control sets the step of the top cell's transient, about 9 ps on average with a 10 ps or a 20 ps largest step (143974 and 139418 steps in 1.3 us at tt), so 20 ps cost as much. At reltol 1e-3 the steps are 20 ps and a microsecond costs 64 CPU-seconds against about 155. Over one IF period from the operating point at tt the gain reads 11.392 dB with 5 ps at 1e-4, 11.425 dB with 10 ps at 1e-4 and with 20 ps at 1e-3, 11.380 dB with 10 ps at 1e-3, 11.457 dB with 20 ps at 1e-4 and 11.479 dB with trtol 50. The solver settings alone move it by up to 0.09 dB. model_gain's transistor tone takes 20 ps at 1e-3, within 0.008 dB of 10 ps at 1e-4 at each corner (11.425 and 11.425, 14.270 and 14.276, 9.090 and 9.098 dB); the held runs keep 10 ps and 1e-4. Starting the window at the operating point reads 0.033 dB above the settled gain at tt (11.425 against 11.392 dB over 0.3 to 1.3 us). The gain bench keeps 10 ps at 1e-4: there 20 ps read 11.42 against 11.39 dB and took 211 against 166 CPU-seconds (single runs at tt while other simulations shared the machine).

### ngspice: ac lin 2 gives one point

In ngspice 45, `ac lin 2 1e6 1e7` gives the 1 MHz point only, and a `let` that indexes the second point fails; `ac lin 3` gives three. The small-signal runs use two one-point sweeps.

### Icarus traps in the model and the SAR benches

A `$strobe` inside an automatic task read the task's arguments after it had returned, and vvp crashed with no output; the model's probe task is static. `always_comb` on real variables warns that it cannot be synthesised and `always @*` does not run at time zero, so the model's IF target is a continuous assignment. In Icarus 13, `$isunknown` on a concatenation of outputs read unknown with every bit known (30,222 false unknowns in the first reset test), so the benches test each output on its own. Package variables cannot be assigned by scoped name, so each sar_bench case imports the package that holds the shared counts.

### Cases kept a quarter step from a decision

One cycle after a 16-step trial, an 8 MHz pole leaves the model's IF about 0.1 step short of settled, so an offset closer than that to a code boundary could end one code off for an analog reason, not a logic one. sar_bench places its offsets a quarter and three quarters of a step past each boundary; the trim bench's own tests use offsets off the boundaries for the same reason.

### Two bench bugs found by their own tests

sar_bench's log reader broke when a faulty SAR kept clocking the comparator after a case's final check, and stopped with a read error instead of printing its failures; it now counts the FAIL lines against the total. The first reset test skipped its full searches, because its loop condition was false from the start when no stop edge was set.

### The flow's Liberty cache

The first flow run left Yosys's Liberty cache in /tmp, where later runs would have shared it. The script sets TMPDIR inside its run folder, so the cache and OpenROAD's runtime files stay there. After the clock tree six endpoints sat inside the 0.1 ns hold margin at the fast corner; the stock repair added one hold buffer, and the worst hold slack left, 0.125 ns, is between the synchroniser's two flops.

### The flow's synthesis stalled in ABC

One whole run stopped for 30 minutes in the flow's Yosys step, after ABC had written its netlist, and the same flow alone took a minute. Yosys 0.69 keeps ABC as a child process behind two pipes: it sends `source abc.script`, reads ABC's output until the line YOSYS_ABC_DONE that the script echoes last, and at the end of the pass closes ABC's input and waits for it to exit. The flow's mapping of bagel_sar is one ABC run without -dff, which Yosys makes on its main thread, so a stall after the netlist is written can only be Yosys waiting for the end marker or for ABC's exit while ABC waits for input. We could not make it happen again: 400 synthesis runs, 4 at a time while other simulations loaded the remaining cores, and runs with TMPDIR paths of 26 to 246 characters (a length-dependent stall has been reported elsewhere) all ended in 4 to 11 seconds. The cause is therefore in the installed Yosys and not found. We do not retry the flow, since a retry would hide it. The flow script now watches the CPU time of the flow's whole process tree once a second, and a tree that uses none over 90 polls in a row is ended and the run fails, with each process's state, kernel wait channel and command line in the message and in stall.txt beside the flow's log. A stalled flow therefore fails in about a minute and a half instead of holding CI for 30 minutes, and its record says where it stood. Both whole CI runs on a clean clone after the cost cuts met the stall again: ABC had written output.blif and sat in do_select waiting for its next command, while Yosys sat in anon_pipe_read on ABC's output pipe, so Yosys never took ABC's reply as ended; the watch ended the flow after 90 idle polls and the three flow rows failed with that record. CI runs with an empty environment, and the trigger is TERM: the flow alone (`signoff sim sar_flow`) hung with TERM unset or dumb in every try (five runs, whatever HOME, LANG or the Python variables held) and finished in under a minute with TERM=xterm in every try (three runs, and the 400 synthesis runs above, which had it). Why the installed Yosys and ABC depend on it we did not find. The flow script now gives the flow TERM=xterm, and the stall watch stays, so a hang from another cause still fails.

## Cost of the whole run

The last whole run before this section took 248 single-thread CPU-minutes. Three attempts on the cost are recorded here: the cuts of the notes below, which brought the whole run on a clean clone to about 131 CPU-minutes and 28 minutes on 8 cores, over the 120 that the specification's part may take; trapezoidal integration of the system transient; and 20 ps steps under it. The system bench is what is left: each corner is a 20-seed search of two-code offset runs (about 3.9 CPU-minutes) and then a 2.5 us transient from power-up with the SAR in Icarus, at about 3.8 CPU-minutes a microsecond, which cannot be shorter than reset release (0.2 us), the calibration (1.45 us), the settling before the offset window and the tone (0.35 us) and one period of the 2 MHz tone (0.5 us). The measured figures stand in signoff/pending as ci_cpu_budget.

### The gain bench's 0.5 MHz tone

The gain bench held a 2 us window so that its lowest tone, 0.5 MHz, had a whole period, and at about 2.4 CPU-minutes per simulated microsecond that was 5.3 CPU-minutes a corner on the extracted core. cg_db is read at 1 MHz and bw_mhz between the tones that bracket -3 dB, near 10 MHz, so the 0.5 MHz tone carried neither figure. The deck now holds eight tones from 1 to 32 MHz on a 1 MHz grid and records one 1 MHz period from 0.1 to 1.1 us: 11.39 dB and 9.674 MHz at tt in 2.77 CPU-minutes (`signoff sim gain --corner tt`, extracted core), against 11.38 dB and 9.62 MHz from the 2 us window in the final whole run before. A 20 ps step read 11.42 dB and took longer (211 against 166 CPU-seconds), so the bench keeps 10 ps.

### Offset run extrapolated from three windows

The offset run held each code for 140, 80 and 95 ns and averaged the last 20 LO periods. Against runs of 400 and 250 ns a code (tt, seed 1, extracted core) that left the centre offset 11 uV high, the LSB 27 uV low and the end codes 0.16 and 0.33 mV short of their reach, and it ranked seed 13 above seed 19 at tt, which the long runs put 6 uV the other way (-3.4899 and +3.4959 mV). The run now starts M3's gate and the cascode bias where a four-period probe says the LO's start leaves them, steps a 41st of an LO period, and extrapolates each code's level from three 10-period windows at the end of segments of 47, 27 and 33 ns. The centre offsets of seeds 1, 13 and 19 are then within 3 uV of the long runs, the LSB within 8 uV and the end codes within 0.2 mV, in 0.34 of the former time; steps of a 20th of a period took as long and moved the levels by 20 uV. The seed search of the system and iip2 benches runs the same codes cut after the first two, so it ranks the seeds exactly as the trim bench does. The worst seed at tt is now 19 rather than 13. The trim bench takes about 27 CPU-seconds a sample (18 the offset run, 6 the comparator), against about 110.

### Trapezoid stalls the system transient

Trapezoidal integration took the calibration transient from 618 to 485 CPU-seconds (tt, seed 19, extracted core) with the same final code, but stalled ("Timestep too small") at the first edge of a calibration clock delayed by 205 ps, so the system deck keeps gear. Gear at 10 ps read code 33, 1.394 mV and 11.365 dB; trapezoid at 10 ps code 33, 1.396 mV and 11.345 dB; trapezoid at 20 ps took 494 s and ended at code 34.

### Frozen phases from the transient's solution

Every frozen phase began with an .op from the junction start, where ngspice fell back on dynamic gmin stepping, and then ran an .ac for a unit current into each of the 64 nets that a noise source touches. The frozen decks now seed ngspice with the settled transient's solution by .nodeset, so no operating point needs gmin stepping, and the .noise run sets the operating point that the currents are read from. Transfers run only into the nets that the coherent sources still need: a coherent source is counted by its mean square over phase, which is never below its coherent value, when it is among the smallest whose mean squares together stay under 1e-5 of the white and RF part at every IF frequency (at 1e-4 the ON estimate's bounded part reached 4e-5 of the total, two counts of on_out_noise_uv). That leaves transfers into 22 nets and the tail at each corner. The noise bench took 113 against 408 CPU-seconds at tt (extracted core). Every figure read as before except m3_current_ua, 875.0610 against 875.0640 uA, since the operating point reached from the nodesets lies a few ppm from gmin stepping's, inside reltol 1e-4; at ss_cold and ff_hot the same, and nf_dsb_db moved by 0.0001 dB.

### The ON reference from a first guess

The search for the ON reference started at vcm = 0.5 vdd and 20 uA and took six 400 ns transients at tt. It now starts at vdd + 40 mV and 0.872 of the nominal ibias, searches vcm there in 50 mV steps, and then ibias; at tt the first transient meets both tolerances. In gate_transfer the ON tone run at the first guess is the search's first transient, and the tones run again only if the search moves. The reference moved from 1.239 V and 17.425 uA to 1.240 V and 17.440 uA, both inside the tolerances, and with it on_out_noise_uv from 10.8481 to 10.8503 uV and on_transfer_transient from 0.3166 to 0.3139 V/V. gate_advantage_db moved from -6.985 to -7.059 dB, so that figure is resolved to about 0.07 dB by the reference's tolerance. noise_modes took 224 against 1246 CPU-seconds at tt (extracted core).

### Gate tones phased for the frozen window

gate_transfer holds its frozen phases at the tone run's values, where its tones stood at +0.59 and -0.95 mV. That read OFF mode's frozen transfer as 0.2098 and 0.2102 V/V, against 0.2073 and 0.2153 V/V from a run without tones (tt, extracted core). Each tone now passes zero in the middle of the frozen window: 0.2072 and 0.2152 V/V, so off_transfer_frozen reads 0.2112 against 0.2100 V/V. The phases also move the split of ON mode's transient transfer between the gates, from 0.3070 and 0.3264 to 0.3225 and 0.3108 V/V at the same reference, while the mean of the two, which gate_advantage_db uses, holds at 0.3167 and 0.3166 V/V. 2 x 1 MHz and 2 - 1 MHz fall on the tones themselves, which would explain the split; we have not tested that separately, so each gate's own ON figure carries about 5%.

### 100 ns before the gate tone record

gate_transfer settled for 400 ns before its 1 us record. With the same tone phases, 100 ns reads every figure of the ON tone run as 400 ns did, and the bench took 431 against 1071 CPU-seconds at tt (extracted core).

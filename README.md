# BAGEL

BAGEL is a single-balanced active downconversion mixer for a 2.4 GHz direct-conversion receiver, on IHP SG13G2 with sg13_lv devices at 1.2 V. Its switching pair runs in OFF overlap mode: the LO common mode is set by a replica so that at each LO crossing both switches are off, which is meant to close the direct path for the switches' flicker noise to the zero-IF output. At every power-up a 6-bit current-steering DAC, a StrongARM comparator and a SAR controller null the differential IF offset, and the SAR then stops the comparator clock. From reset release until done, rf must carry no signal, as in every bench: a signal at rf enters the comparator's decisions as IF offset.

Every block is transistors on the kit, and the SAR logic runs in the whole-circuit simulation. The core (transconductor, switching pair, loads and trim DAC) is drawn from the kit's PCells as one cell, passes DRC and LVS, and every bench simulates its extraction; the LO CM network and the comparator are not drawn, and the benches simulate their schematics.

M3 carries a common-gate cascode, and its reference is cascoded the same way. The tail is kept near 0.12 pF so that a true ON overlap exists for comparison, and the LO bias resistors are about 3 kohm. The OFF-overlap bias holds the smaller switch near 0.5% of M3 at each crossing of the settled transient at tt.

OFF overlap is the specification's mode, and at 2.44 GHz in this process it costs switch gate noise. With a tail small enough to follow the gates, the switches are off at a crossing only while the tail sits at the transconductor's floor, where M3 and its cascode leave saturation, and a switch's gate noise then reaches the IF through the tail by a path that the frozen-phase estimate cannot see. The overlap map (doc/overlap_map.md, gate_transfer on the schematic at tt) finds the ON reference at equal supply current quieter wherever both modes met their definitions: by 7.9 dB at the benches' +6 dBm, and by 3.2 to 12.6 dB over LO drive, cascode and switch width. The noise_advantage row, its stretch and the project's gate_advantage row are therefore unmet, recorded out of reach with three attempts each in doc/attempts, and stand in signoff/pending with their best figures.

## Block diagram

```
                      vdd
                       |
          bagel_load: rppd R_L x2, cmim C_IF across
                       |
   if_p o--------------+--------------o if_n ----> baseband (2 pF each)
        |         |         |         |
        |   bagel_trimdac <-- d[5:0], done <-- bagel_sar (Icarus) <-- clk, rst_n
        |                                          ^
        +--> bagel_comp: RC, StrongARM, SR latch --+ cmp   (comp_clk = clk AND comp_en)
        |
   bagel_switch: M1 (g_p), M2 (g_n)
                  \_ tail _/
                      |
   lo_p, lo_n --> bagel_locm: cmim coupling, rhigh bias, CM replica (vcm)
                      |
   rf ----------> bagel_gm: cascode XMC over M3, cascoded reference, nbias reference
```

| block | file | contents |
|---|---|---|
| bagel_gm | spice/bagel_gm.spice | M3 (300 um / 0.13 um) under a cascode (80 um / 0.25 um), M3's reference cascoded the same way at 17.5 uA, vcas from a long diode, 4 pF RF coupling, a 16 um2 long-channel copy of ibias into a PMOS mirror that feeds nbias, M3's reference and vcas |
| bagel_switch | spice/bagel_switch.spice | M1 and M2 (20 um / 0.13 um each) |
| bagel_load | spice/bagel_load.spice | two rppd loads of about 570 ohm, cmim across the IF |
| bagel_locm | spice/bagel_locm.spice | LO coupling caps, 3 kohm rhigh bias resistors, CM replica: a switch at 8 um over a 33 kohm floor, fed with 5 uA |
| bagel_trimdac | spice/bagel_trimdac.spice | six binary-weighted long-channel unit sinks, steering pairs, search-shift unit |
| bagel_comp | spice/bagel_comp.spice | 7 kohm / 1 pF input RC, StrongARM latch, NAND SR latch |
| bagel_core | spice/bagel_core.spice, layout/bagel_core.py | gm, switch, load and DAC, drawn as one cell |
| bagel | spice/bagel.spice | core, LO CM network and comparator, with estimated loads on the wires between them |
| bagel_sar | rtl/bagel_sar.sv | SAR controller: reset synchroniser, code at 100000 from reset, two cycles a bit, gated comparator clock, done |
| bagel_model | model/bagel_model.sv | real-number model at the IF: gain, one IF pole, offset, DAC step, search shift and comparator offset, with its parameters from each corner's block runs |

## Ports of bagel

| port | direction | function |
|---|---|---|
| rf | in | RF input, from 50 ohm |
| lo_p, lo_n | in | differential LO, 2.44 GHz |
| if_p, if_n | out | differential IF |
| ibias | in | 20 uA bias current |
| comp_clk | in | comparator clock, gated by the SAR |
| cmp | out | comparator decision, high when if_p is above if_n |
| d0 to d5 | in | trim code; a higher code lowers if_p - if_n |
| done | in | high once the code is final; steers the search-shift unit off the IF |
| vdd, vss | supply | 1.2 V analog supply and ground |

## Results

Figures from the final whole run of .ci/run on a clean clone (`signoff run signoff/bagel.toml`, commit "The flow given TERM=xterm, without which the installed Yosys waits on ABC for ever in CI; ..."). Every figure is tagged by what it simulates: "extracted" is the drawn core's extraction (Magic's capacitances, fingers merged, doc/layout.md) with the LO CM network and the comparator from their schematics, which is what every analog bench of signoff/bagel.toml runs; "schematic" is an earlier whole run before the core was drawn, kept for comparison; "model" is the real-number model with its parameters from the same corner's block runs; "RTL" and "flow" are the SAR in Icarus and through OpenROAD. Rows that take mismatch give the worst of 20 seeds. doc/datasheet.md has the same figures with their margins and plots.

| row | limit | tt | ss_cold | ff_hot | tag | bench |
|---|---|---|---|---|---|---|
| main_function_tt, main_function (system.cg_db) | at least 8 dB | 11.37 dB | 14.13 dB | 9.75 dB | extracted | system |
| trimmed_offset | at most 10 mV | 1.39 mV | 0.76 mV | 1.99 mV | extracted | system |
| calibration_time | at most 2 us | 1.45 us | 1.45 us | 1.45 us | extracted | system |
| trimmed_offset_planted_pos, _neg (own rows) | at most 10 mV | 0.46 and 0.25 mV | | | extracted | system_offset |
| conversion_gain | at least 8 dB | 11.39 dB | 14.25 dB | 9.06 dB | extracted | gain |
| conversion_gain | at least 8 dB | 11.01 dB | 13.85 dB | 8.73 dB | schematic | gain |
| if_bandwidth | at least 4 MHz | 9.67 MHz | 8.27 MHz | 11.80 MHz | extracted | gain |
| supply_current | at most 2.6 mA | 1.130 mA | | | extracted | supply |
| nf_dsb (LPTV estimate, without the switch gate noise through the tail) | at most 22 dB | 6.28 dB | 4.82 dB | 7.67 dB | extracted | noise |
| nf_dsb (LPTV estimate, without the switch gate noise through the tail) | at most 22 dB | 6.43 dB | 4.97 dB | 7.79 dB | schematic | noise |
| pretrim_offset | reported | 3.50 mV worst | 2.98 mV worst | 3.47 mV worst | extracted | trim |
| trim_range | at least 0 mV | 35.6 mV least | 38.2 mV least | 33.7 mV least | extracted | trim |
| model_trimmed_offset | at most 10 mV | 4.18 mV | 2.82 mV | 3.62 mV | model | trim |
| model_search_residual (own row) | at most 0.5 LSB | 0.25 LSB | 0.25 LSB | 0.25 LSB | model | trim |
| model_gain_agreement | at most 1 dB | 0.091 dB | 0.069 dB | 0.044 dB | model from block runs against extracted | model_gain |
| model_conversion_gain (own row) | at least 8 dB | 11.33 dB | 14.34 dB | 9.05 dB | model from block runs | model_blocks |
| comparator_offset (own row) | at most 4 mV | 3.83 mV | 3.44 mV | 4.22 mV, not met | extracted | trim |
| comparator_offset_end (own row) | at most 4 mV | 3.76 mV | 3.42 mV | 4.10 mV, not met | extracted | trim |
| nbias_reference (own row) | 18 to 22 uA | 20.39 uA | 19.66 uA | 20.94 uA | extracted | trim |
| iip2 (stretch) | at least 30 dBm | 37.10 dBm | | | extracted | iip2 |
| sar_bench | 0 failures | 0 of 438 cases | | | RTL | sar_bench |
| sar_reset | 0 unknown outputs | 0 in 149 samples | | | RTL | sar_reset |
| sar_route, sar_setup_slack, sar_hold_slack | 0 violations, slack at least 0 | 0 violations, 8.957 ns setup, 0.125 ns hold, worst of slow and fast | | | flow | sar_flow |

The model's parameters come from block runs at each corner (model_gain and model_blocks, extracted core): the conversion transconductance G_c of bagel_gm, bagel_switch and bagel_locm together with the IF held, R_eff of the load in parallel with the pair's and the DAC's output resistances, and C_IF from the blocks; bagel_model forms GAIN = G_c R_eff and its pole 1/(2 pi R_eff C_IF). gm is bagel_gm's alone, printed for comparison.

| corner | gm (mS) | G_c (mS) | R_L (ohm) | R_eff (ohm) | C_IF a side (pF) | model pole (MHz) | model gain (dB) | transistor gain at 1 MHz (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 14.91 | 6.819 | 570.1 | 543.4 | 29.31 | 9.99 | 11.33 | 11.43 |
| ss_cold | 16.57 | 8.816 | 622.1 | 595.3 | 31.93 | 8.37 | 14.34 | 14.27 |
| ff_hot | 13.63 | 5.722 | 519.1 | 496.9 | 26.66 | 12.02 | 9.05 | 9.09 |

The OFF-versus-ON comparison, both methods side by side (tt, extracted, same run). Both modes are judged at the crossing instants of the settled transient: the smaller switch carries 0.50% of M3 in OFF mode and 30.8% in the ON reference (vcm 1.240 V from the bench, ibias 17.44 uA for equal supply current).

| figure | OFF overlap | ON reference | ON less OFF | limit | bench |
|---|---|---|---|---|---|
| integrated output noise, 10 kHz to 1 MHz (LPTV estimate) | 10.71 uV | 10.85 uV | +0.11 dB (noise_advantage) | at least 1 dB | noise_modes |
| gate-to-IF transfer, 1 mV tones at 1 and 2 MHz (transient check) | 0.707 V/V | 0.314 V/V | -7.06 dB (gate_advantage, own row) | at least 1 dB | gate_transfer |
| gate-to-IF transfer from the frozen phases | 0.211 V/V | 0.194 V/V | | | gate_transfer |

OFF overlap is not quieter than the ON reference in either method, and the transient check shows the estimate understating the OFF mode's gate path by about 10 dB. The overlap map (doc/overlap_map.md, schematic, tt) finds the same over LO drive, the cascode and the switch width: where both modes met their definitions the ON reference passed 3.24 to 12.58 dB less gate signal in transient, and the estimate's advantage stayed between -0.03 and +0.33 dB. noise_advantage, its stretch and gate_advantage are recorded out of reach with three attempts each (doc/attempts). The noise bench still prints, at every corner, the plan's retired tail figures: the tail's lowest conducting level (0.17 to 0.22 V), the transconductor's impedance there (0.59 to 0.85 kohm) and the tail capacitance at an OFF crossing (0.39 to 0.42 pF). These rows, the comparator offset (over its 4 mV budget at ff_hot on one seed), the core's tail wiring, the CPU budget and the parts not built yet (ON mode, the I/Q pair) stand in signoff/pending with their reasons, so the run ends SIGNOFF OPEN.

## Layout

The four core blocks are drawn by one KLayout script each (layout/), which places the kit's PCells and draws the wires by coordinates, and bagel_core places them and draws the wires between them. Each block has a configuration of kind analog (signoff/bagel_CELL.toml) with DRC, LVS, its extraction and one row on the block alone; bagel_core's row is the wiring on its tail. signoff/bagel.toml simulates bagel_core's extraction with each device's fingers merged back into one device (doc/layout.md says why). The GDS files are built, not committed.

| cell | area (um2) | own row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| bagel_switch | 98 | tail capacitance of the pair at an OFF crossing, gates at the corner's replica vcm | at most 80 fF | 37.70 fF | 39.26 fF | 36.94 fF |
| bagel_gm | 6066 | rf to tail transconductance at 2.44 GHz | at least 8.22 mS | 14.07 mS | 15.36 mS | 14.31 mS |
| bagel_load | 12822 | IF pole of the load into the baseband input | at least 4 MHz | 9.88 MHz | 8.29 MHz | 11.96 MHz |
| bagel_trimdac | 5897 | differential step at mid-scale | 1.56 to 8.8 uA | 2.273 uA | 2.276 uA | 2.276 uA |
| bagel_core | 34460 | tail wiring | at most 15 fF | 15.47 fF, not met (the same at every corner) | | |

Areas and rows come from `signoff run signoff/bagel_CELL.toml` on the extracted layouts in the final whole run. doc/layout.md has each floor plan, its matching and its picture, and the project's own check of the kit's LU.b and wide-line spacing rules (`make layout_rules`), which reads zero on all five cells.

## Sign-off

The project needs `signoff`, the sign-off tool that judges every row of the specification from the benches. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the pending list, signoff/pending, which CI prints.

## Set-up

On a fresh machine with the kit and tools installed:

| command | what it does |
|---|---|
| `make system` | the main job: builds the SAR for co-simulation and runs the system bench at tt (power-up, calibration and a downconverted tone on the worst of 20 mismatch seeds), about 13 minutes on one core |
| `make check` | the test command: builds everything from source (the SAR, the drawn cells' GDS and the core's extraction), runs the project's tests and its layout rule check, then `signoff run` on each configuration in signoff/ and prints signoff/pending |

.ci/run installs what the checks need (Debian's packages for a missing ngspice, Icarus Verilog, make or patch, and numpy and pytest from PyPI), checks that signoff, KLayout, the kit and the OpenROAD flow are there, and calls `make check`.

Three longer runs stay outside CI, and their tables are committed: `make crossings` runs each block's shortest bench at five crossing corners on the extracted core (doc/crossings.md), `make clock_delay` runs the system bench at tt and ff_hot with the calibration clock moved by a quarter LO period at a time (doc/clock_delay.md), and `make overlap_map` runs gate_transfer and noise_modes on the schematic at tt over LO drive, the cascode and the switch width (doc/overlap_map.md, about 170 CPU-minutes).

## CPU time

The final whole run of .ci/run on a clean clone (CI=true, empty HOME, timed as a whole with /usr/bin/time; commit named under Results) took 28.2 minutes of wall time on 8 cores and 131.9 single-thread CPU-minutes (7807 s user and 109 s system time), against the 30 minutes and 120 CPU-minutes that the specification's part may take. The wall time is met; the CPU time is not, and stands in signoff/pending as ci_cpu_budget after three recorded attempts (doc/design_notes.md, "Cost of the whole run"). The run before the cuts took 248 CPU-minutes and 41 minutes.

The table gives each bench's runs in that run, from `python3 doc/run_times.py build/signoff/bagel`, which sums the time from each simulation's command file to its log; each run is one single-thread process, so this is its time on one core, slightly over its CPU time while eight shared the machine. Building the GDS and the extraction, the tests, the layout rule check and the five drawn cells' configurations took the rest of the CPU time; since the table sums run times rather than CPU time, it does not give that rest exactly. Every bench ended within half of its time-out: the longest single runs are system_offset (14.7 minutes against its 40) and a system corner (13.0 at most, against 45).

| bench | runs | CPU-minutes | budget |
|---|---|---|---|
| system | 3 corners, each a 20-seed search of two-code offset runs and a 2.5 us calibration transient with the SAR | 38.3 | 18 |
| trim | 60 samples and 3 typical draws | 28.3 | 25 |
| system_offset | tt, two planted offsets, each a 1.9 us calibration | 14.7 | 10 |
| gain | 3 corners, 1.1 us | 9.3 | 12 |
| iip2 | tt, seed search and two tone pairs | 8.6 | 5 |
| gate_transfer | tt, two modes, ON search | 6.9 | 8 |
| noise | 3 corners | 5.5 | 10 |
| model_gain, model_blocks | 3 corners, block runs and one transistor tone each; block runs alone | 4.3 and 0.8 | 5 |
| noise_modes | tt, two modes, ON search | 3.6 | 7 |
| supply | tt | 0.9 | 1 |
| sar_flow, sar_bench, sar_reset | one run each | 0.9 | 3 |
| planted faults of signoff/bagel.toml | the model's gain equation (model_gain at 3 corners), the coupling capacitor (model_blocks), the synchroniser (sar_bench) | 9.3 | 3 |
| all benches and faults | | 131.4 | |

The extraction that the benches simulate has its fingers merged (doc/layout.md); on Magic's own netlist, with one device a finger, the gain bench at tt took 24.5 CPU-minutes against 5.3 merged, with the 2 us window of the time.

## Layout of the project

| folder | contents |
|---|---|
| spice/ | the blocks, one subcircuit a file |
| rtl/ | the SAR controller, its co-simulation wrapper and its bench |
| benches/ | the benches: plain decks and command benches, with shared stimuli in benches/include/ and the drawn cells' own benches in benches/blocks/ |
| lptv/ | the LPTV noise estimator |
| model/ | the real-number model bagel_model and its tone and trim benches in Icarus |
| flow/ | the SAR's OpenROAD flow: configuration, SDC, hooks and the script that runs it |
| measure/ | waveform and figure measurements |
| layout/ | the KLayout script of each drawn cell, the shared drawing steps, the rule check, the finger merge and the picture script |
| signoff/ | the sign-off configurations (the whole circuit and each drawn cell), the project's copy of the locked limits, and the pending list |
| doc/ | design notes, design review, layout rules, the crossing and clock-delay tables |
| crossings/ | the configuration of the crossing corners and the script that tabulates them |
| tests/ | the project's own tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |

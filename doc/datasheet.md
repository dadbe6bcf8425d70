# BAGEL datasheet

BAGEL is a single-balanced active downconversion mixer for a 2.4 GHz direct-conversion receiver, on IHP SG13G2 with sg13_lv devices at 1.2 V. An NMOS transconductor with a common-gate cascode drives an NMOS switching pair into rppd loads with a cmim IF low-pass. The switching pair runs in OFF overlap mode: a replica sets the LO common mode so that both switches are off at each LO crossing. At every power-up a 6-bit current-steering DAC, a StrongARM comparator and a SAR controller null the differential IF offset, and the SAR then stops the comparator clock.

OFF overlap is the specification's mode, and at 2.44 GHz in this process it costs switch gate noise. With a tail small enough to follow the gates, the switches are off at a crossing only while the tail sits at the transconductor's floor, where M3 and its cascode leave saturation, and a switch's gate noise then reaches the IF through the tail by a path that the frozen-phase noise estimate cannot see. Against a true ON overlap of the same core at equal supply current, OFF overlap passes 7.06 dB more gate signal to the IF in transient (tt, extracted), and the overlap map finds the ON reference quieter by 3.2 to 12.6 dB over LO drive, cascode and switch width (doc/overlap_map.md, schematic, tt). The noise-advantage rows are recorded out of reach.

## Block diagram

```
                      vdd
                       |
          bagel_load: rppd R_L x2, cmim C_IF across
                       |
   if_p o--------------+--------------o if_n ----> baseband (2 pF each)
        |         |         |         |
        |   bagel_trimdac <-- d[5:0], done <-- bagel_sar <-- clk, rst_n
        |                                          ^
        +--> bagel_comp: RC, StrongARM, SR latch --+ cmp   (comp_clk = clk AND comp_en)
        |
   bagel_switch: M1 (g_p), M2 (g_n)
                  \_ tail _/
                      |
   lo_p, lo_n --> bagel_locm: cmim coupling, rhigh bias, CM replica (vcm)
                      |
   rf ----------> bagel_gm: cascode over M3, cascoded reference, nbias reference
```

The core (bagel_gm, bagel_switch, bagel_load, bagel_trimdac) is drawn as one cell, bagel_core; the LO CM network and the comparator are not drawn.

## Ports

| port | direction | function |
|---|---|---|
| rf | in | RF input, from 50 ohm |
| lo_p, lo_n | in | differential LO, 2.44 GHz |
| if_p, if_n | out | differential IF |
| ibias | in | 20 uA bias current |
| comp_clk | in | comparator clock, clk AND comp_en from the SAR |
| cmp | out | comparator decision, high when if_p is above if_n |
| d0 to d5 | in | trim code from the SAR; a higher code lowers if_p - if_n |
| done | in | high once the code is final |
| vdd, vss | supply | 1.2 V analog supply and ground |

bagel_sar: clk (10 MHz), rst_n (asynchronous, active low, released through a two-flop synchroniser), cmp in; d[5:0], comp_en, done out.

## Operating conditions

| condition | value |
|---|---|
| supply | 1.2 V; corners at 1.08 V (ss, -20 C) and 1.32 V (ff, 85 C) |
| temperature | -20 C to 85 C |
| LO | 2.44 GHz sine, +6 dBm available from 50 ohm through a 1:1 balun |
| RF source | 50 ohm |
| IF load | 2 pF on each IF node |
| bias | 20 uA into ibias |
| calibration clock | 10 MHz |
| rf during calibration | no signal from reset release until done, as in the benches; a signal at rf enters the comparator's decisions as IF offset |
| start-up | vcm settles within 1 mV about 1 us after vdd and ibias are up at ss_cold (0.7 us at tt); the calibration tolerates decisions before that (the benches release rst_n 0.2 us after power-up) |

## Performance

All figures come from the final whole run of .ci/run on a clean clone (`signoff run signoff/bagel.toml` and the cells' configurations). Tags: **extracted** is the drawn core's extraction (Magic's capacitances, each device's fingers merged) with the LO CM network and the comparator from their schematics; **model** is the real-number model bagel_model with its parameters from the same corner's runs; **RTL** is bagel_sar in Icarus and **flow** the stock sg13g2_stdcell OpenROAD flow. Mismatch rows give the worst of 20 seeds a corner. The margin is the worst corner's distance from the limit.

| figure | limit | tt | ss_cold | ff_hot | margin | tag |
|---|---|---|---|---|---|---|
| DSB noise figure at 100 kHz (LPTV estimate, without the switch gate noise through the tail) | at most 22 dB | 6.28 dB | 4.82 dB | 7.67 dB | 14.3 dB, of the estimate | extracted |
| conversion gain into 2 pF | at least 8 dB | 11.39 dB | 14.25 dB | 9.06 dB | 1.06 dB | extracted |
| IF -3 dB bandwidth | at least 4 MHz | 9.67 MHz | 8.27 MHz | 11.80 MHz | 4.27 MHz | extracted |
| supply current while receiving | at most 2.6 mA | 1.130 mA | | | 1.47 mA | extracted |
| main function: trim, then a tone through the trimmed path | at least 8 dB | 11.37 dB | 14.13 dB | 9.75 dB | 1.75 dB | extracted |
| IF offset after trim, comparator included (system) | at most 10 mV | 1.39 mV | 0.76 mV | 1.99 mV | 8.0 mV | extracted |
| calibration time from reset release | at most 2 us | 1.45 us | 1.45 us | 1.45 us | 0.55 us | extracted |
| planted +30 and -30 mV offsets after trim (own rows) | at most 10 mV | 0.46 and 0.25 mV | | | 9.5 mV | extracted |
| pre-trim IF offset | reported | 3.50 mV | 2.98 mV | 3.47 mV | | extracted |
| trim reach beyond the pre-trim offset | at least 0 mV | 35.6 mV | 38.2 mV | 33.7 mV | 33.7 mV | extracted |
| comparator offset inside the top cell (own row) | at most 4 mV | 3.83 mV | 3.44 mV | 4.22 mV | -0.22 mV, not met | extracted |
| the same at the lowest IF node (own row) | at most 4 mV | 3.76 mV | 3.42 mV | 4.10 mV | -0.10 mV, not met | extracted |
| nbias reference current (own row) | 18 to 22 uA | 20.39 uA | 19.66 uA | 20.94 uA | 1.06 uA | extracted |
| IF offset after the model's trim | at most 10 mV | 4.18 mV | 2.82 mV | 3.62 mV | 5.8 mV | model |
| residual from offsets at 1/4 and 3/4 LSB (own row) | at most 0.5 LSB | 0.25 LSB | 0.25 LSB | 0.25 LSB | 0.25 LSB | model |
| model gain less transistor gain at 1 MHz | at most 1 dB | 0.091 dB | 0.069 dB | 0.044 dB | 0.909 dB | model from block runs against extracted |
| the model's own conversion gain (own row) | at least 8 dB | 11.33 dB | 14.34 dB | 9.05 dB | 1.05 dB | model from block runs |
| OFF-versus-ON noise advantage (estimate) | at least 1 dB | +0.11 dB | | | -0.89 dB, not met, out of reach | extracted |
| OFF-versus-ON noise advantage, stretch | at least 3 dB | +0.11 dB | | | not met, out of reach | extracted |
| gate-to-IF advantage, transient check (own row) | at least 1 dB | -7.06 dB | | | -8.06 dB, not met, out of reach | extracted |
| IIP2, two tones, worst seed (stretch) | at least 30 dBm | 37.10 dBm | | | 7.1 dB | extracted |
| SAR bench failures | 0 | 0 of 438 cases | | | | RTL |
| outputs X or Z after reset | 0 | 0 in 149 samples | | | | RTL |
| route violations, setup and hold slack at 10 MHz, slow and fast, 5% derate | 0, at least 0 ns | 0 violations, 8.957 ns setup, 0.125 ns hold, worst of slow and fast | | | 0.125 ns | flow |

In OFF overlap, the transient check passes 0.707 V/V of a switch gate signal to the IF against 0.211 V/V from the frozen phases (gate_transfer in the final whole run, tt, extracted), so the mixer's noise figure lies above the estimate.

The model's parameters at each corner, from block runs (model_gain and model_blocks, extracted core): G_c is the conversion transconductance of bagel_gm, bagel_switch and bagel_locm together with the IF held, so OFF overlap's loss at each crossing is in it; R_eff is the load in parallel with the pair's and the DAC's output resistances; gm is bagel_gm's alone. The model's gain is G_c R_eff and its pole 1/(2 pi R_eff C_IF).

| corner | gm (mS) | G_c (mS) | R_L (ohm) | R_eff (ohm) | C_IF a side (pF) | IF pole (MHz) | model gain (dB) | transistor gain (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 14.91 | 6.819 | 570.1 | 543.4 | 29.31 | 9.99 | 11.33 | 11.43 |
| ss_cold | 16.57 | 8.816 | 622.1 | 595.3 | 31.93 | 8.37 | 14.34 | 14.27 |
| ff_hot | 13.63 | 5.722 | 519.1 | 496.9 | 26.66 | 12.02 | 9.05 | 9.09 |

The drawn cells (signoff/bagel_CELL.toml, extracted):

| cell | area (um2) | own row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| bagel_switch | 98 | tail capacitance at an OFF crossing, at most 80 fF | 37.7 fF | 39.3 fF | 36.9 fF |
| bagel_gm | 6066 | rf to tail transconductance, at least 8.22 mS | 14.07 mS | 15.36 mS | 14.31 mS |
| bagel_load | 12822 | IF pole into 2 pF, at least 4 MHz | 9.88 MHz | 8.29 MHz | 11.96 MHz |
| bagel_trimdac | 5897 | step at mid-scale, 1.56 to 8.8 uA | 2.273 uA | 2.276 uA | 2.276 uA |
| bagel_core | 34460 | tail wiring, at most 15 fF | 15.47 fF, not met | | |

## Plots

![Conversion gain against IF frequency](datasheet_gain.png)

Conversion gain against IF frequency at the three corners, from the gain bench's eight tones (extracted).

![Output noise in OFF and ON mode](datasheet_noise.png)

Left: output noise density of the LPTV estimate from 64 frozen LO phases, OFF overlap and the ON reference at equal supply current (tt, extracted, noise_modes). Both modes are judged at the crossing instants of the settled transient: the smaller switch carries 0.50% of M3 in OFF overlap and 30.8% in the ON reference (vcm 1.240 V from the bench, ibias 17.44 uA). The estimate cannot see the gate noise that the tail capacitance carries at 2.44 GHz, so the right-hand panel gives the transient check beside it: the transfer of a small tone in series with each switch gate to the IF, in a transient with the LO running, against the same transfer from the frozen phases. In the transient, OFF overlap passes 0.707 V/V of the gate to the IF and the ON reference 0.314 V/V; the frozen phases read 0.211 and 0.194 V/V.

![Gate-to-IF transfer of both modes against LO power](overlap_map.png)

The transient gate-to-IF transfer of OFF overlap and the ON reference against LO power, with the map's other variants (make overlap_map, schematic, tt; doc/overlap_map.md). Hollow markers are runs in which a mode missed its definition.

![Calibration transient](datasheet_calibration.png)

The calibration on the worst of 20 seeds at tt: the trim code from reset release to done at 1.45 us, and the IF difference, which carries the LO ripple and, after 1.9 us, the downconverted test tone (system bench, extracted core with the SAR in Icarus).

![IF offset over the seeds](datasheet_offset.png)

Pre-trim IF offset and the model's trimmed offset for each of the 20 seeds at each corner (trim bench). The trimmed offset is set by the comparator offset and half an LSB, so seeds with a small pre-trim offset can end larger.

![bagel_core](layout_bagel_core.png)

The drawn core: the transconductor (lower left), the switching pair on its tail, the trim DAC mirrored to its right and the load above (doc/layout.md).

`make plots` draws the four plots from the last whole run (doc/plots.py).

## Pending

These stand in signoff/pending with their figures and reasons:

- The OFF-versus-ON noise advantage (+0.11 dB against 1 dB, and the 3 dB stretch) and the transient gate advantage (-7.06 dB against 1 dB), recorded out of reach with three attempts each (doc/attempts); the best figures are +0.33 dB (10 um switches, LO +10 dBm) and -3.24 dB (LO +12 dBm), both on the schematic at tt.
- The comparator offset at ff_hot on one seed (4.22 mV against the 4 mV of the offset budget), after three recorded attempts; the trimmed offset holds at every corner, for that seed through the model's row.
- The core's tail wiring (15.47 fF against 15 fF), after three recorded attempts.
- The CPU time of a whole run (README, "CPU time") against 120 CPU-minutes, after three recorded attempts.
- ON mode and the I/Q pair, not built yet.

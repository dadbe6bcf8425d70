# BAGEL

BAGEL is a single-balanced active downconversion mixer for a 2.4 GHz direct-conversion receiver, on IHP SG13G2 with sg13_lv devices at 1.2 V. Its switching pair runs in OFF overlap mode: the LO common mode is set by a replica so that at each LO crossing both switches are off, which is meant to close the direct path for the switches' flicker noise to the zero-IF output. At every power-up a 6-bit current-steering DAC, a StrongARM comparator and a SAR controller null the differential IF offset, and the SAR then stops the comparator clock.

Every block is transistors on the kit, and the SAR logic runs in the whole-circuit simulation. Nothing is drawn yet.

M3 carries a common-gate cascode, and its reference is cascoded the same way. The tail is kept near 0.12 pF so that a true ON overlap exists for comparison, and the LO bias resistors are about 3 kohm. The OFF-overlap bias holds the smaller switch near 1% of M3 at each crossing of the settled transient at every corner. We found that at 2.44 GHz, with the tail that small, this OFF overlap is louder than a true ON overlap at equal supply current, in the transient gate-transfer check and in the LPTV estimate alike. The switches are off at a crossing only while the tail sits at the transconductor's floor, where M3 and its cascode leave saturation and pass gate noise on. The noise_advantage row and the project's gate_advantage row are therefore unmet and stand in signoff/pending, with three recorded design attempts in doc/design_notes.md.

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
| bagel_core | spice/bagel_core.spice | gm, switch, load and DAC, with estimated wire loads |
| bagel | spice/bagel.spice | core, LO CM network and comparator |
| bagel_sar | rtl/bagel_sar.sv | SAR controller: reset synchroniser, code at 100000 from reset, two cycles a bit, gated comparator clock, done |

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

Figures from the first whole run of `make check` on a clean clone (`signoff run signoff/bagel.toml`), on the schematic at every corner, with the worst of 20 mismatch seeds (seed 4) where the row takes one. Noise figures are LPTV estimates from 64 frozen LO phases.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| main_function_tt, main_function (system.cg_db) | at least 8 dB | 11.57 dB | 13.46 dB | 10.05 dB | system |
| trimmed_offset | at most 10 mV | 3.48 mV | 1.65 mV | 3.17 mV | system |
| calibration_time | at most 2 us | 1.45 us | 1.45 us | 1.45 us | system |
| conversion_gain | at least 8 dB | 11.57 dB | 13.50 dB | 10.05 dB | gain |
| if_bandwidth | at least 4 MHz | 9.65 MHz | 8.24 MHz | 11.79 MHz | gain |
| supply_current | at most 2.6 mA | 0.875 mA | | | supply |
| nf_dsb | at most 22 dB | 8.16 dB | 7.23 dB | 8.81 dB | noise |
| noise_advantage | at least 1 dB | -0.25 dB, not met | | | noise_modes |
| pretrim_offset | reported | 0.09 to 5.51 mV over the 60 samples of the three corners | | | trim |
| trim_range | at least 0 mV | 35.1 mV least, at ss_cold | | | trim |
| iip2 (stretch) | at least 30 dBm | 36.98 dBm | | | iip2 |

The model, the SAR's own benches and flow, and every drawn block are not built yet. Those rows and noise_advantage stand in signoff/pending with their reason, so the run ends SIGNOFF OPEN.

## Sign-off

The project needs `signoff`, the sign-off tool that judges every row of the specification from the benches. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the pending list, signoff/pending, which CI prints.

## Set-up

On a fresh machine with the kit and tools installed:

| command | what it does |
|---|---|
| `make system` | the main job: builds the SAR for co-simulation and runs the system bench at tt (power-up, calibration and a downconverted tone on the worst of 20 mismatch seeds), about 17 minutes on one core |
| `make check` | the test command: builds everything from source, runs the project's tests, then `signoff run` on each configuration in signoff/ and prints signoff/pending |

.ci/run installs what the checks need (Debian's packages for a missing ngspice, Icarus Verilog, make or patch, and numpy and pytest from PyPI) and calls `make check`.

Two longer runs stay outside CI, and their tables are committed: `make crossings` runs each block's shortest bench at five crossing corners (doc/crossings.md), and `make clock_delay` runs the system bench at tt and ff_hot with the calibration clock moved by a quarter LO period at a time (doc/clock_delay.md).

## CPU time

From the first whole run of `make check` on 8 cores (44.8 minutes of wall time, 203 CPU-minutes). Each run is one single-threaded ngspice job, so its wall time is its CPU time.

| bench | runs | CPU-minutes |
|---|---|---|
| system | 3 corners, each 20 offset runs then 3.3 us with the SAR | 93.6 (30 to 32 a corner) |
| trim | 60 samples | 59.3 (about 1 a sample) |
| gain | 3 corners | 15.0 |
| iip2 | tt, seed search and two tone pairs | 14.7 |
| noise | 3 corners | 12.2 |
| noise_modes | tt | 12.0 |
| supply | tt | 0.6 |

## Layout of the project

| folder | contents |
|---|---|
| spice/ | the blocks, one subcircuit a file |
| rtl/ | the SAR controller, its co-simulation wrapper and its bench |
| benches/ | the benches: plain decks and command benches, with shared stimuli in benches/include/ |
| lptv/ | the LPTV noise estimator |
| measure/ | waveform and figure measurements |
| signoff/ | the sign-off configuration, the project's copy of the locked limits, and the pending list |
| doc/ | design notes, design review, layout rules, the crossing and clock-delay tables |
| crossings/ | the configuration of the crossing corners and the script that tabulates them |
| tests/ | the project's own tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |

# BAGEL datasheet

BAGEL is a single-balanced active downconversion mixer for a 2.4 GHz direct-conversion receiver, on IHP SG13G2 with sg13_lv devices at 1.2 V. An NMOS transconductor with a common-gate cascode drives an NMOS switching pair into rppd loads with a cmim IF low-pass. The switching pair runs in OFF overlap mode: a replica sets the LO common mode so that both switches are off at each LO crossing. At every power-up a 6-bit current-steering DAC, a StrongARM comparator and a SAR controller null the differential IF offset, and the SAR then stops the comparator clock.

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

## Performance

FIGURES

## Plots

PLOTS

## Pending

PENDING

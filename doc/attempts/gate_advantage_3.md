# gate_advantage, attempt 3: a 40 um cascode

gate_advantage, the project's own row, asks that the ON reference pass at least 1 dB less switch gate noise to the IF than OFF overlap: the transfer of a 1 mV tone in series with each switch gate to the differential IF, in a transient with the LO running, ON reference at equal supply current, at tt. This is the third recorded attempt on the gate path (design notes, "OFF overlap is not quieter than ON overlap in transient"), rerun through the gate_transfer bench.

## Change

benches/variants/attempt_3.patch on the design as it stands. vcas stays at the design's 0.9 V.

| device | design | attempt 3 | for |
|---|---|---|---|
| XMC, cascode | 80 um / 0.25 um, 16 fingers | 40 um / 0.25 um, 8 fingers | a smaller tail, near 0.09 pF while saturated |
| XMBC, reference cascode | 1.4 um / 0.25 um | 0.7 um / 0.25 um | XMC's current density |
| XRF, replica floor | 22 um, about 33 kohm | 9 um, about 13 kohm | vcm near 0.46 V, as in the original attempt |

## Run

`signoff sim signoff/bagel.toml gate_transfer --corner tt --schematic --at lo_dbm=6 -j 1` in a copy of the project patched with benches/variants/attempt_3.patch (point gate_transfer attempt_3@6 of `make overlap_map`), 13.1 CPU-minutes; LO +6 dBm. Every figure here is from the schematic at tt, from the overlap map's run (doc/overlap_map.md), where the table gives every point side by side.

| | OFF overlap | ON reference |
|---|---|---|
| vcm (V) | 0.463, from the replica | 1.017, from the bench |
| ibias (uA) | 20 | 16.20, for equal supply current |
| crossing share, transient (%) | 0.70 (at most 5) | 28.91 (at least 25) |
| gate-to-IF transfer, transient (V/V) | 0.633 | 0.271 |
| gate-to-IF transfer, frozen phases (V/V) | 0.272 | 0.185 |
| transient over frozen | 2.33 | 1.47 |
| gate_advantage_db (transient, ON less OFF) | -7.36 dB | |

The design as it stands reads -7.90 dB in the same map.

## Why it fell short

With the cascode halved and vcm at 0.46 V, OFF overlap's transient transfer is 0.633 V/V against 0.271 V/V for the ON reference of the same run, so gate_advantage reads -7.36 dB against at least +1 dB. The mode is OFF overlap here: the smaller switch carries 0.70% of M3 at a crossing. The smaller tail moves OFF mode's transient transfer only from 0.720 V/V (the design as it stands) to 0.633 V/V. It is 2.33 times its frozen value, against 3.31 times in the design, while the ON reference's transient transfer is 1.47 times its frozen value.

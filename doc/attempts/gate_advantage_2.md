# gate_advantage, attempt 2: vcas near 0.6 V

gate_advantage, the project's own row, asks that the ON reference pass at least 1 dB less switch gate noise to the IF than OFF overlap: the transfer of a 1 mV tone in series with each switch gate to the differential IF, in a transient with the LO running, ON reference at equal supply current, at tt. This is the second recorded attempt on the gate path (design notes, "OFF overlap is not quieter than ON overlap in transient"), rerun through the gate_transfer bench.

## Change

benches/variants/attempt_2.patch on the design as it stands. The cascode stays 80 um / 0.25 um.

| device | design | attempt 2 | for |
|---|---|---|---|
| XMV, vcas diode | 0.25 um / 4 um, vcas near 0.90 V | 0.8 um / 4 um, vcas near 0.60 V | a cascode that saturates at a lower tail |
| XRF, replica floor | 22 um, about 33 kohm | 13 um, about 19 kohm | vcm near 0.5 V, the low end of the original attempt's 0.5 to 0.55 V |

## Run

`signoff sim signoff/bagel.toml gate_transfer --corner tt --schematic --at lo_dbm=6 -j 1` in a copy of the project patched with benches/variants/attempt_2.patch (point gate_transfer attempt_2@6 of `make overlap_map`), 6.3 CPU-minutes; LO +6 dBm. Every figure here is from the schematic at tt, from the overlap map's run (doc/overlap_map.md), where the table gives every point side by side.

| | OFF overlap | ON reference |
|---|---|---|
| vcm (V) | 0.501, from the replica | 1.240, from the bench |
| ibias (uA) | 20 | 17.44, for equal supply current |
| crossing share, transient (%) | 5.25 (at most 5) | 32.10 (at least 25) |
| gate-to-IF transfer, transient (V/V) | 0.454 | 0.284 |
| gate-to-IF transfer, frozen phases (V/V) | 0.261 | 0.201 |
| transient over frozen | 1.74 | 1.41 |
| gate_advantage_db (transient, ON less OFF) | -4.06 dB | |

The design as it stands reads -7.90 dB in the same map.

## Why it fell short

With vcas at 0.60 V and vcm at 0.50 V, OFF overlap's transient transfer is 0.454 V/V, against 0.720 V/V for the design as it stands, but the ON reference of the same run passes 0.284 V/V, so gate_advantage reads -4.06 dB against at least +1 dB. OFF mode's transient transfer is 1.74 times its frozen value here, against 3.31 times in the design, but its frozen transfer alone (0.261 V/V) is already above the ON reference's (0.201 V/V).

The run is also not OFF overlap by the bench's definition. At vcm 0.50 V, the low end of the original attempt's range, the smaller switch carries 5.25% of M3 at a crossing, over 5%, and the bench failed on that after printing its figures. A lower vcm, which OFF overlap would need with this vcas, was not run.

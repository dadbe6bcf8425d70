# gate_advantage, attempt 1: vcas 0.71 V, vcm 0.6 V

gate_advantage, the project's own row, asks that the ON reference pass at least 1 dB less switch gate noise to the IF than OFF overlap: the transfer of a 1 mV tone in series with each switch gate to the differential IF, in a transient with the LO running, ON reference at equal supply current, at tt. This is the first recorded attempt on the gate path (design notes, "OFF overlap is not quieter than ON overlap in transient"), rerun through the gate_transfer bench.

## Change

benches/variants/attempt_1.patch on the design as it stands. The cascode stays 80 um / 0.25 um, so the tail stays near 0.12 pF while the cascode is saturated.

| device | design | attempt 1 | for |
|---|---|---|---|
| XMV, vcas diode | 0.25 um / 4 um, vcas near 0.90 V | 0.5 um / 4 um, vcas near 0.71 V | a cascode that saturates at a lower tail |
| XRF, replica floor | 22 um, about 33 kohm | 24 um, about 36 kohm | vcm near 0.6 V, as in the original attempt |

## Run

`signoff sim signoff/bagel.toml gate_transfer --corner tt --schematic --at lo_dbm=6 -j 1` in a copy of the project patched with benches/variants/attempt_1.patch (point gate_transfer attempt_1@6 of `make overlap_map`), 13.1 CPU-minutes; LO +6 dBm. Every figure here is from the schematic at tt, from the overlap map's run (doc/overlap_map.md), where the table gives every point side by side.

| | OFF overlap | ON reference |
|---|---|---|
| vcm (V) | 0.603, from the replica | 1.240, from the bench |
| ibias (uA) | 20 | 18.84, for equal supply current |
| crossing share, transient (%) | 5.39 (at most 5) | 32.09 (at least 25) |
| gate-to-IF transfer, transient (V/V) | 0.468 | 0.305 |
| gate-to-IF transfer, frozen phases (V/V) | 0.166 | 0.211 |
| transient over frozen | 2.82 | 1.45 |
| gate_advantage_db (transient, ON less OFF) | -3.73 dB | |

The design as it stands reads -7.90 dB in the same map (OFF 0.720 V/V, ON 0.290 V/V in transient).

## Why it fell short

With vcas at 0.71 V and vcm at 0.60 V, OFF overlap's transient transfer is 0.468 V/V, against 0.720 V/V for the design as it stands, but the ON reference of the same run passes 0.305 V/V, so gate_advantage reads -3.73 dB against at least +1 dB. OFF mode's transient transfer is 2.82 times its frozen value and the ON reference's 1.45 times, and the frozen phases alone would rank the modes the other way round (0.166 V/V OFF against 0.211 V/V ON).

The run is also not OFF overlap by the bench's definition. At vcm 0.60 V the smaller switch carries 5.39% of M3 at a crossing, over 5%, and the bench failed on that after printing its figures. The original attempt read 4.0% at the same vcm in its scratch transient; a lower vcm was not run with this vcas.

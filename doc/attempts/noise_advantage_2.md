# noise_advantage, attempt 2: no cascode

noise_advantage asks that OFF overlap's integrated output noise from 10 kHz to 1 MHz be at least 1 dB below that of the same core in ON overlap at equal supply current (LPTV estimate, tt), and its stretch 3 dB. The cause, measured in the design notes and the overlap map, is the OFF-mode switch gate path at 2.44 GHz; the frozen-phase estimate sees only part of it, so each attempt gives the transient gate-to-IF transfer of gate_transfer beside the estimate of noise_modes.

## Change

benches/variants/no_cascode.patch: the reference paper's topology, with M3's drain on the tail. The cascode XMC, its bias (XMPV, XMV, XCV) and the reference cascode XMBC are removed, and M3's reference XMB becomes a plain diode. In the reference paper M3, in triode, discharges the tail at the crossings.

## Runs

- `signoff sim signoff/bagel.toml gate_transfer --corner tt --schematic --at lo_dbm=6 -j 1` in a copy of the project patched with benches/variants/no_cascode.patch (point gate_transfer no_cascode@6 of `make overlap_map`), 12.1 CPU-minutes
- `signoff sim signoff/bagel.toml gate_transfer --corner tt --schematic --at lo_dbm=10 -j 1` in a copy of the project patched with benches/variants/no_cascode.patch (point gate_transfer no_cascode@10 of `make overlap_map`), 12.6 CPU-minutes
- `signoff sim signoff/bagel.toml noise_modes --corner tt --schematic --at lo_dbm=6 -j 1` in a copy of the project patched with benches/variants/no_cascode.patch (point noise_modes no_cascode@6 of `make overlap_map`), 6.9 CPU-minutes

Every figure here is from the schematic at tt, from the overlap map's run (doc/overlap_map.md), where the table gives every point side by side.

## Figures

LO +6 dBm, gate_transfer (failed: exit 1: the ON reference in its tone run is not ON overlap: the smaller switch carries 17.69% of M3 at a crossing, under 25%):

| | OFF overlap | ON reference |
|---|---|---|
| vcm (V) | 0.585, from the replica | 1.366, from the bench |
| ibias (uA) | 20 | 11.47, for equal supply current |
| crossing share, transient (%) | 0.84 (at most 5) | 17.69 (at least 25) |
| gate-to-IF transfer, transient (V/V) | 0.681 | 0.227 |
| gate-to-IF transfer, frozen phases (V/V) | 0.269 | 0.154 |
| transient over frozen | 2.53 | 1.48 |
| gate_advantage_db (transient, ON less OFF) | -9.53 dB | |

LO +10 dBm, gate_transfer (ran):

| | OFF overlap | ON reference |
|---|---|---|
| vcm (V) | 0.585, from the replica | 1.397, from the bench |
| ibias (uA) | 20 | 15.62, for equal supply current |
| crossing share, transient (%) | 0.00 (at most 5) | 25.35 (at least 25) |
| gate-to-IF transfer, transient (V/V) | 0.537 | 0.126 |
| gate-to-IF transfer, frozen phases (V/V) | 0.206 | 0.105 |
| transient over frozen | 2.60 | 1.21 |
| gate_advantage_db (transient, ON less OFF) | -12.58 dB | |

LO +6 dBm, noise_modes (failed: exit 1: the ON reference is not ON overlap: the smaller switch carries 18.91% of M3 at a crossing, under 25%):

| | OFF overlap | ON reference |
|---|---|---|
| vcm (V) | 0.585, from the replica | 1.375, from the bench |
| ibias (uA) | 20 | 11.49 |
| crossing share, transient (%) | 0.85 | 18.91 |
| output noise, 10 kHz to 1 MHz (uV, LPTV estimate) | 10.995 | 9.521 |
| advantage_db (ON less OFF) | -1.25 dB | |

The design as it stands reads -7.90 dB of gate_advantage and -0.03 dB of advantage_db at +6 dBm in the same map.

## Why it fell short

Without the cascode, OFF overlap passes more of the gate signal than the ON reference in transient at both drives: -12.58 dB at +10 dBm, where the ON reference is ON overlap (25.35%), against -5.50 dB for the design with its cascode at the same drive. OFF mode's transient transfer is 2.60 times its frozen value there and the ON reference's 1.21 times, so most of the difference between the modes (0.537 against 0.126 V/V in transient, 0.206 against 0.105 V/V frozen) is in what the frozen phases miss.

At +6 dBm neither run has a valid ON reference. Without the cascode the core in ON mode draws 1.39 to 1.41 mA at ibias 17.44 uA against 1.06 mA in OFF overlap (the search lines of both runs), and the bench's search, which first sets vcm for the crossing share and then trims ibias for equal supply current, ends at ibias near 11.5 uA with the share down to 17.69% (gate_transfer) and 18.91% (noise_modes), under ON overlap's 25%. Both benches printed their figures before they failed on that; the noise estimate's -1.25 dB and the transient's -9.53 dB compare OFF overlap with a reference that is not ON overlap, and neither comes near +1 dB.

The attempt falls short of noise_advantage (at least 1 dB) and of its 3 dB stretch. Its one run with a valid ON reference is gate_transfer at +10 dBm; noise_modes did not run there.

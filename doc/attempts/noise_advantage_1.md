# noise_advantage, attempt 1: a larger LO

noise_advantage asks that OFF overlap's integrated output noise from 10 kHz to 1 MHz be at least 1 dB below that of the same core in ON overlap at equal supply current (LPTV estimate, tt), and its stretch 3 dB. The cause, measured in the design notes and the overlap map, is the OFF-mode switch gate path at 2.44 GHz; the frozen-phase estimate sees only part of it, so each attempt gives the transient gate-to-IF transfer of gate_transfer beside the estimate of noise_modes.

## Change

The LO drive, from the benches' +6 dBm to +10 and +12 dBm available from 50 ohm (the bench parameter lo_dbm), on the design as it stands. A larger LO steepens the gate crossings, so each switch spends less time near its threshold.

## Runs

- `signoff sim signoff/bagel.toml gate_transfer --corner tt --schematic --at lo_dbm=6 -j 1` (point gate_transfer present@6 of `make overlap_map`), 6.6 CPU-minutes
- `signoff sim signoff/bagel.toml gate_transfer --corner tt --schematic --at lo_dbm=10 -j 1` (point gate_transfer present@10 of `make overlap_map`), 18.7 CPU-minutes
- `signoff sim signoff/bagel.toml gate_transfer --corner tt --schematic --at lo_dbm=12 -j 1` (point gate_transfer present@12 of `make overlap_map`), 20.6 CPU-minutes
- `signoff sim signoff/bagel.toml noise_modes --corner tt --schematic --at lo_dbm=6 -j 1` (point noise_modes present@6 of `make overlap_map`), 3.4 CPU-minutes
- `signoff sim signoff/bagel.toml noise_modes --corner tt --schematic --at lo_dbm=10 -j 1` (point noise_modes present@10 of `make overlap_map`), 9.8 CPU-minutes

Every figure here is from the schematic at tt, from the overlap map's run (doc/overlap_map.md), where the table gives every point side by side.

## Figures

LO +6 dBm, gate_transfer (ran):

| | OFF overlap | ON reference |
|---|---|---|
| vcm (V) | 0.585, from the replica | 1.240, from the bench |
| ibias (uA) | 20 | 17.44, for equal supply current |
| crossing share, transient (%) | 0.49 (at most 5) | 29.19 (at least 25) |
| gate-to-IF transfer, transient (V/V) | 0.720 | 0.290 |
| gate-to-IF transfer, frozen phases (V/V) | 0.217 | 0.188 |
| transient over frozen | 3.31 | 1.55 |
| gate_advantage_db (transient, ON less OFF) | -7.90 dB | |

LO +10 dBm, gate_transfer (ran):

| | OFF overlap | ON reference |
|---|---|---|
| vcm (V) | 0.585, from the replica | 1.399, from the bench |
| ibias (uA) | 20 | 19.23, for equal supply current |
| crossing share, transient (%) | 0.03 (at most 5) | 34.29 (at least 25) |
| gate-to-IF transfer, transient (V/V) | 0.322 | 0.171 |
| gate-to-IF transfer, frozen phases (V/V) | 0.086 | 0.120 |
| transient over frozen | 3.75 | 1.42 |
| gate_advantage_db (transient, ON less OFF) | -5.50 dB | |

LO +12 dBm, gate_transfer (ran):

| | OFF overlap | ON reference |
|---|---|---|
| vcm (V) | 0.585, from the replica | 1.423, from the bench |
| ibias (uA) | 20 | 19.61, for equal supply current |
| crossing share, transient (%) | 0.01 (at most 5) | 34.30 (at least 25) |
| gate-to-IF transfer, transient (V/V) | 0.208 | 0.143 |
| gate-to-IF transfer, frozen phases (V/V) | 0.054 | 0.090 |
| transient over frozen | 3.83 | 1.59 |
| gate_advantage_db (transient, ON less OFF) | -3.24 dB | |

LO +6 dBm, noise_modes (ran):

| | OFF overlap | ON reference |
|---|---|---|
| vcm (V) | 0.585, from the replica | 1.240, from the bench |
| ibias (uA) | 20 | 17.44 |
| crossing share, transient (%) | 0.49 | 29.19 |
| output noise, 10 kHz to 1 MHz (uV, LPTV estimate) | 10.597 | 10.564 |
| advantage_db (ON less OFF) | -0.03 dB | |

LO +10 dBm, noise_modes (ran):

| | OFF overlap | ON reference |
|---|---|---|
| vcm (V) | 0.585, from the replica | 1.399, from the bench |
| ibias (uA) | 20 | 19.25 |
| crossing share, transient (%) | 0.03 | 34.32 |
| output noise, 10 kHz to 1 MHz (uV, LPTV estimate) | 10.038 | 10.338 |
| advantage_db (ON less OFF) | +0.26 dB | |

## Why it fell short

A larger LO helps both modes, and OFF overlap more than the ON reference. OFF overlap's transient transfer falls from 0.720 V/V at +6 dBm to 0.322 and 0.208 V/V at +10 and +12 dBm, the ON reference's from 0.290 to 0.171 and 0.143 V/V, so gate_advantage rises from -7.90 to -5.50 and -3.24 dB but stays below zero. To keep equal supply current the ON reference needs more ibias at the larger drives (19.23 and 19.61 uA), because OFF overlap draws more there (1.24 and 1.26 mA against 1.13 mA at +6 dBm, from the runs' logs). The rows themselves are judged at the benches' +6 dBm.

OFF mode's transient transfer is 3.3 to 3.8 times its frozen value over the three drives, and the ON reference's 1.4 to 1.6 times. From +10 dBm up the frozen phases even rank the modes the other way round (0.086 V/V OFF against 0.120 V/V ON at +10 dBm). The LPTV estimate is built on the frozen phases, and its advantage rises from -0.03 dB at +6 dBm to +0.26 dB at +10 dBm. That is under the 1 dB of noise_advantage and far under its 3 dB stretch, and the transient shows that the estimate leaves out the path by which OFF overlap is the louder mode.

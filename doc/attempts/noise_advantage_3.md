# noise_advantage, attempt 3: switch width

noise_advantage asks that OFF overlap's integrated output noise from 10 kHz to 1 MHz be at least 1 dB below that of the same core in ON overlap at equal supply current (LPTV estimate, tt), and its stretch 3 dB. The cause, measured in the design notes and the overlap map, is the OFF-mode switch gate path at 2.44 GHz; the frozen-phase estimate sees only part of it, so each attempt gives the transient gate-to-IF transfer of gate_transfer beside the estimate of noise_modes.

## Change

benches/variants/switch_10um.patch and switch_40um.patch: switches of 10 um and 40 um in place of 20 um (5 um fingers), each with the replica XMR scaled with the switch (4 um and 16 um) so that it still stands for a switch at its crossing current density. Both at LO +10 dBm, the drive at which the design as it stands came nearest in the design review.

## Runs

- `signoff sim signoff/bagel.toml gate_transfer --corner tt --schematic --at lo_dbm=10 -j 1` in a copy of the project patched with benches/variants/switch_10um.patch (point gate_transfer switch_10um@10 of `make overlap_map`), 16.6 CPU-minutes
- `signoff sim signoff/bagel.toml gate_transfer --corner tt --schematic --at lo_dbm=10 -j 1` in a copy of the project patched with benches/variants/switch_40um.patch (point gate_transfer switch_40um@10 of `make overlap_map`), 18.6 CPU-minutes
- `signoff sim signoff/bagel.toml noise_modes --corner tt --schematic --at lo_dbm=10 -j 1` in a copy of the project patched with benches/variants/switch_10um.patch (point noise_modes switch_10um@10 of `make overlap_map`), 7.8 CPU-minutes

Every figure here is from the schematic at tt, from the overlap map's run (doc/overlap_map.md), where the table gives every point side by side.

## Figures

Switches 10 um, LO +10 dBm, gate_transfer (ran):

| | OFF overlap | ON reference |
|---|---|---|
| vcm (V) | 0.626, from the replica | 1.395, from the bench |
| ibias (uA) | 20 | 18.87, for equal supply current |
| crossing share, transient (%) | 0.07 (at most 5) | 33.82 (at least 25) |
| gate-to-IF transfer, transient (V/V) | 0.355 | 0.178 |
| gate-to-IF transfer, frozen phases (V/V) | 0.107 | 0.131 |
| transient over frozen | 3.32 | 1.36 |
| gate_advantage_db (transient, ON less OFF) | -6.00 dB | |

Switches 40 um, LO +10 dBm, gate_transfer (ran):

| | OFF overlap | ON reference |
|---|---|---|
| vcm (V) | 0.545, from the replica | 1.425, from the bench |
| ibias (uA) | 20 | 19.36, for equal supply current |
| crossing share, transient (%) | 0.01 (at most 5) | 37.61 (at least 25) |
| gate-to-IF transfer, transient (V/V) | 0.339 | 0.162 |
| gate-to-IF transfer, frozen phases (V/V) | 0.073 | 0.098 |
| transient over frozen | 4.67 | 1.65 |
| gate_advantage_db (transient, ON less OFF) | -6.43 dB | |

Switches 10 um, LO +10 dBm, noise_modes (ran):

| | OFF overlap | ON reference |
|---|---|---|
| vcm (V) | 0.626, from the replica | 1.395, from the bench |
| ibias (uA) | 20 | 18.89 |
| crossing share, transient (%) | 0.07 | 33.89 |
| output noise, 10 kHz to 1 MHz (uV, LPTV estimate) | 10.231 | 10.629 |
| advantage_db (ON less OFF) | +0.33 dB | |

The design as it stands (switches 20 um) at +10 dBm reads -5.50 dB of gate_advantage and +0.26 dB of advantage_db in the same map.

## Why it fell short

Neither width brings OFF overlap below the ON reference in transient. With switches of 10 um OFF overlap passes 0.355 V/V against the ON reference's 0.178 V/V (-6.00 dB), and with 40 um 0.339 against 0.162 V/V (-6.43 dB); the 20 um design reads -5.50 dB at the same drive. OFF mode's transient transfer is 3.32 and 4.67 times its frozen value at the two widths, the ON reference's 1.36 and 1.65 times, and the frozen phases rank the modes the other way round at both widths (OFF 0.107 and 0.073 V/V against ON 0.131 and 0.098 V/V).

The LPTV estimate with 10 um switches gives +0.33 dB, the highest noise advantage in the map, still under the 1 dB of noise_advantage and its 3 dB stretch; with its frozen phases it cannot see the transient path, where OFF overlap passes 6.00 dB more than the ON reference. noise_modes did not run with 40 um switches.

Design review
=============

The plan was reviewed before any circuit was designed, and its changes were reviewed again. This page keeps the findings that held, each with its failing case, severity, fix, and the test or run that covers it, or why it has not been run yet. Every figure here comes from the schematic; nothing is drawn or extracted yet. "The first whole run" is the first ``make check`` on a clean clone (``signoff run signoff/bagel.toml``, with the replica equal to a switch). A single-bench run is named as ``signoff sim BENCH --corner CORNER``, with the replica it had at the time.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The IF carries a few mV of differential LO ripple, and 2.44 GHz is 244 times the 10 MHz clock, so every decision samples the same LO phase and the ripple becomes a fixed comparator offset.
     - high
     - An RC on each comparator input (rppd of 7 kohm, cmim of 1 pF); input pair of 24 um2 a side.
     - The trim bench prints ripple_mv at the comparator's filtered inputs: 0.030 to 0.042 mV over the 20 seeds at tt (``signoff sim trim --corner tt``, quarter-size replica). The clock-delay run (calibration clock moved by 0, 102, 205 and 307 ps at tt and ff_hot) is not written yet and is on the pending list.
   * - R2
     - A plain binary search keeps the largest code whose residual is still positive, so the residual lies between 0 and one LSB.
     - medium
     - A search-shift unit on if_n moves the levels by half an LSB during the search and is steered to vdd at done (see the changed plan below).
     - The system bench's trimmed offset covers the transistors at each corner. The model case with offsets at a quarter and three quarters of an LSB in both signs needs the model, which is not written yet (pending).
   * - R3
     - A .op at a frozen crossing has no tail capacitance, so M3 drops into triode and the frozen average current is about half the real one.
     - high
     - Each phase is biased at the settled transient's tail and IF values through 1 kH DC-feed inductors; ON mode removes the replica and drives vcm through the same rhigh resistors, at equal supply current.
     - The noise and noise_modes benches print the phase-averaged M3 current over the transient's and fail outside 0.9 to 1.1: 0.974 in OFF mode and 0.975 in ON mode at tt (noise_modes), and 0.974, 0.970 and 0.974 at tt, ss_cold and ff_hot (noise), in the first whole run.
   * - R4
     - The M3 gate resistor's noise passes the frozen .noise in full at 100 kHz, although in the mixer it is commutated away; alone it would read about 58 dB of NF.
     - high
     - The estimator takes harmonic transfers from the 64 phases, weights RF-side sources at f_LO and 3 f_LO, uses the coherent rule for band-limited sources, and divides by the source's share through P_1 and P_-1.
     - tests/test_lptv.py: the AC-coupled ideal commutator moves by less than 0.2 dB when its gate resistor goes from 20 to 200 kohm, with the other known-answer cases. The noise bench prints its contributor list.
   * - R5
     - A small CM replica sits near threshold, so both switches carry 12 to 25% of the M3 current at a crossing.
     - high
     - The replica is sized by current density. A quarter of a switch's W/L at 5 uA read 6.9% at tt and 9.8% at ff_hot (``signoff sim noise`` at each corner), because the switch drains sit at the IF common mode and the replica's at vcm; the replica is now equal to a switch.
     - The noise bench prints I(M1), I(M2) and I(M3) at the 0 degree phase and overlap_share_pct (both gates at vcm, tail at ground) at every corner. With the equal replica, first whole run: 2.1% at tt, 1.2% at ss_cold and 3.2% at ff_hot; at 0 degrees I(M1) and I(M2) are 0.12 and 0.13 uA against 615 uA at tt, 0.79 and 0.79 uA against 662 uA at ff_hot.
   * - R6
     - Tones up to 8 MHz never bracket a 10 to 12 MHz pole, and the failed measure voids the gain run.
     - medium
     - Tones at 0.5 to 32 MHz, interpolation in dB on log f, and a failed run when nothing brackets -3 dB.
     - tests/test_measure.py: a 10 MHz one-pole response reads within 2%, and one with no crossing fails. The gain bench reads 9.65, 8.24 and 11.79 MHz at tt, ss_cold and ff_hot in the first whole run.
   * - R7
     - The CPU budget left out most benches and would break the two-hour limit on two cores.
     - high
     - A full budget, short records, ``minutes = 45`` on system and iip2, all 64 noise phases in one session.
     - The README records each bench's CPU time from the first whole run.
   * - R8
     - With the DAC at an end code the IF common mode at ss_cold falls to about 0.70 V, and the plan's gain figures did not follow from its own formula.
     - low
     - Headroom budgeted with the DAC at an end code; M3 at a higher gm/Id.
     - The trim bench prints if_low_v, the lowest IF node over codes 0, 31, 32 and 63, at every corner and seed. The comparator's decision at that common mode is covered in the system run at ss_cold; its offset there on its own is not yet measured (pending, with the comparator-offset part of the trim bench).

Review of the changed plan
--------------------------

The changed plan replaced the fixed half-unit sink by a search-shift unit, gave bagel_gm a vdd port and a mirror for nbias, recorded the larger R_L and M3, and added the drawn core cell. One reviewer with no part in it worked cases through the specification and the changed plan by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - With R_L at 750 ohm and M3 at the budget's 1.0 mA, the IF at ss_cold with the DAC at an end code would sit near 0.61 V, below the 0.70 V floor. The circuit held the IF common mode at 0.76 V at ss_cold (``signoff sim gain --corner ss_cold`` on the first cut, with a stub DAC) because M3 runs at about 0.78 mA (0.92 mA of supply current at tt in ``signoff sim supply --corner tt`` with the quarter-size replica, less about 0.14 mA for the DAC, the bias mirror and the LO CM feed); the budget's current figure was stale.
     - medium
     - The budget states M3's real current with the new R_L; the headroom is measured rather than assumed.
     - The trim bench's if_low_v at ss_cold over 20 seeds (``signoff sim trim --corner ss_cold``, equal replica): the lowest single IF node over codes 0, 31, 32 and 63 is 0.670 V at worst (0.670 to 0.812 V), so with the DAC at an end code one node sits 30 mV under the 0.70 V that the comparator is required to handle. The comparator's decision there on its own is not yet measured (pending); the system run at ss_cold trims with codes near the centre.
   * - C2
     - The plan does not fix the conventions that decide the search shift's side: which node a set bit steers to, the comparator's polarity and the SAR's keep rule. With the opposite conventions the shift would double the residual to 1.5 LSB while every row still passed.
     - medium
     - The conventions are written down: a higher code lowers if_p - if_n, the comparator output is high when if_p is above if_n, and the SAR keeps a bit when it is high, so the search ends with the shifted residual between 0 and +1 LSB; the shift therefore raises if_p - if_n by half an LSB (a unit on if_n) and the final residual is within half an LSB.
     - The SAR co-simulation test (tests/test_sar.py) checks the keep rule against a stand-in comparator with offsets of +10 and -10 mV. The system bench's trimmed offset covers the whole. A sweep of the offset across one LSB needs the model (pending).
   * - C3
     - The CPU table under-counts the system and trim benches and leaves out the drawn core cell.
     - medium
     - Recounted from measured times.
     - The README's CPU table, from the first whole run.
   * - C4
     - The offset budget still quotes the old LSB and leaves the comparator's input RC out of the settling term.
     - low
     - The LSB is about 2.2 mV at the DAC's centre at tt (1.1 to 3.1 mV over the 20 seeds, the MSB step; ``signoff sim trim --corner tt``, quarter-size replica); the RC adds about 7 ns to the 100 ns of settling.
     - The system bench's trimmed offset at every corner.
   * - C5
     - When the core is drawn, the estimated loads on nets outside it (LO gates, IF to the comparator, nbias) would vanish, or the core's own estimates would be counted twice with its extraction.
     - low
     - The layout rules keep the estimates outside the core once the core's extraction replaces its own.
     - Not built yet: comes with the drawn core (pending).
   * - C6
     - The bias now passes through the PMOS mirror and nbias (many long-channel gates) before the replica charges the coupling caps, so vcm may still be settling at the first decision.
     - low
     - Measured rather than assumed.
     - The system bench prints vcm_step_mv, vcm's change from the first decision to 2.2 us: 0.23 mV at tt, 0.85 mV at ss_cold and 0.08 mV at ff_hot in the first whole run, so vcm has settled by the first decision.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The core is never assembled as one layout, so the wires that join its blocks (the tail, the IF wires, their coupling to the LO gates) escape DRC, LVS and extraction; a long tail or crossed IF wires would pass every check.
     - high
     - bagel_core is drawn as one cell from the four drawn blocks, and DRC, LVS and extraction run on it; the core benches simulate its extraction (doc/layout.md).
     - Not built yet: no block is drawn. The rule is in doc/layout.md and the cell is on the pending list.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - The IIP2 tones at f_LO + 2 and 3 MHz put the third-order product 2 f1 - f2 on the same 1 MHz bin as IM2; at -30 dBm a tone it stood about 29 dB above IM2, so a single run would read IIP2 near 12 dBm instead of 37 dBm.
     - high
     - The iip2 bench runs the tone pair twice, the second with both tones inverted, and takes IM2 from the half sum, where odd-order products cancel.
     - The iip2 bench fails unless IM2 stands 20 dB above the floor read in the half sum at 2 and 3 MHz; tests/test_iip2.py checks the separation on generated waveforms. At tt: 36.98 dBm in the first whole run.
   * - B2
     - A frozen phase puts the LO swing across each LO CM resistor as a DC current, so the estimate counted their 1/f noise (26% of the OFF density at 100 kHz in ``signoff sim noise_modes --corner tt`` with the quarter-size replica) although they carry no DC current.
     - medium
     - Each held resistor's 1/f density is taken at its cycle-average current.
     - tests/test_noise_bench.py: a steady current keeps its density, a current that swings about its mean is taken at the mean, and one with no average makes no noise.
   * - B3
     - M3 averages 0.75 mA at tt with the LO running, not 1 mA, and in OFF mode the tail sits at 0.14 to 0.32 V (``signoff sim noise --corner tt``, quarter-size replica), so M3 is near triode and the switches' gate noise reaches the IF through it. OFF overlap is then not quieter than ON overlap.
     - high
     - Not fixed yet: the levers are in the design notes.
     - noise_modes prints advantage_db: -0.25 dB at tt against at least 1 dB in the first whole run; the row is on the pending list with that figure.


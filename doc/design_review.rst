Design review
=============

The plan was reviewed before any circuit was designed, and each change to it was reviewed again. This page keeps the findings that held, each with its failing case, severity, fix, and the test or run that covers it. Each section gives its figures as they were when it was written, and says whether they come from the schematic or the extracted core; rows whose test has changed since say so. "The first whole run" is the first ``make check`` on a clean clone (``signoff run signoff/bagel.toml``, schematic, replica equal to a switch), and "the final whole run" the ``.ci/run`` on a clean clone named in the README. A single-bench run is named as ``signoff sim BENCH --corner CORNER``.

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
     - An RC on each comparator input (rppd of 7 kohm, cmim of 1 pF); input pair of 24 um2 a side, 48 um2 since the comparator offset's three attempts.
     - The trim bench prints ripple_mv at the comparator's filtered inputs: 0.030 to 0.042 mV over the 20 seeds at tt (``signoff sim trim --corner tt``, quarter-size replica). The clock-delay run (``make clock_delay``, calibration clock moved by 0, 102, 205 and 307 ps at tt and ff_hot) keeps its table in doc/clock_delay.md, outside CI.
   * - R2
     - A plain binary search keeps the largest code whose residual is still positive, so the residual lies between 0 and one LSB.
     - medium
     - A search-shift unit on if_n moves the levels by half an LSB during the search and is steered to vdd at done (see the changed plan below).
     - The system bench's trimmed offset covers the transistors at each corner. The trim bench runs the SAR against the model from offsets at a quarter and three quarters of an LSB in both signs, with each sample's DAC step, and the project row model_search_residual holds the worst residual to half an LSB; sar_bench runs the same four cases among its 438 and checks every final residual inside the range against half a step.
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
     - The trim bench prints if_low_v, the lowest IF node over codes 0, 31, 32 and 63, at every corner and seed. The trim bench measures the comparator's offset with both inputs at that level (comparator_offset_end_mv, row comparator_offset_end, every corner and sample; see F7).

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
     - The trim bench's if_low_v at ss_cold over 20 seeds (``signoff sim trim --corner ss_cold``, equal replica): the lowest single IF node over codes 0, 31, 32 and 63 is 0.670 V at worst (0.670 to 0.812 V), so with the DAC at an end code one node sits 30 mV under the 0.70 V that the comparator is required to handle. The comparator's offset at that level is measured since (F7, row comparator_offset_end).
   * - C2
     - The plan does not fix the conventions that decide the search shift's side: which node a set bit steers to, the comparator's polarity and the SAR's keep rule. With the opposite conventions the shift would double the residual to 1.5 LSB while every row still passed.
     - medium
     - The conventions are written down: a higher code lowers if_p - if_n, the comparator output is high when if_p is above if_n, and the SAR keeps a bit when it is high, so the search ends with the shifted residual between 0 and +1 LSB; the shift therefore raises if_p - if_n by half an LSB (a unit on if_n) and the final residual is within half an LSB.
     - The SAR co-simulation test (tests/test_sar.py) checks the keep rule against a stand-in comparator with offsets of +10 and -10 mV. The system bench's trimmed offset covers the whole. sar_bench sweeps the offset across every code boundary, a quarter and three quarters of a step past each, with comparator offsets of both signs, and checks the final residual and code against a reference search.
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
     - Closed with the drawn core: the estimates on the core's own nets were removed and those on the nets between the core and the undrawn blocks stay in spice/bagel.spice (doc/layout.md).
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
     - Closed. bagel_core is drawn (layout/bagel_core.py) and passes DRC and LVS in signoff/bagel_core.toml; every bench of signoff/bagel.toml simulates its extraction. The planted fault crossed_dac_if takes the mirrored DAC's IF pins to the wrong lines, whose wires still never touch, and the core's LVS catches it.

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
     - M3 averaged 0.75 mA at tt with the LO running, and in OFF mode the tail sat at 0.14 to 0.32 V, so M3 was near triode and the switches' gate noise reached the IF through it (first cut).
     - high
     - Taken up as F1 below.
     - See F1.
   * - B4
     - Magic writes one device a finger, so the extracted core holds 495 devices against the schematic's 63. The kit's PSP model gives a finger drawn as its own instance more capacitance than the same finger in a device of ng fingers (M3: 375 against 258 fF from gate to ground), so Magic's netlist reads 0.9 dB less gain at tt than the devices it describes, and every transient evaluates each finger (the gain bench took 24.5 CPU-minutes against 5.3).
     - medium
     - layout/merge_fingers.py merges the parallel fingers of the extraction into one device of ng fingers each, junction areas added, and the benches simulate that netlist with all of Magic's wiring capacitors; signoff checks it against the schematic before any bench runs.
     - tests/test_merge_fingers.py: sixty 5 um fingers make one 300 um device of ng 60, a finger written source first gives its areas to the right side, devices that differ in length, finger width, nets or model stay apart, shorted dummies are left out, wiring capacitors pass unchanged. Gain at tt: 10.50 dB on Magic's netlist, 11.38 dB merged (`signoff sim gain --corner tt`).

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - A 1 mV tone in series with one switch gate reached the IF at 0.88 V/V in OFF mode and 0.90 V/V in the ON reference, because M3 alone has about 0.8 kohm of output resistance at the tail.
     - high
     - A cascode XMC on M3, M3's reference cascoded too, a tail near 0.12 pF. The fix did not make OFF overlap quieter: with the tail small enough to follow the gates, the switches are off at a crossing only while the tail sits at the transconductor's floor, about 0.15 to 0.2 V, where no cascode is saturated (design notes, "The cascode cannot stay saturated in OFF overlap" and the three attempts).
     - gate_transfer (row gate_advantage, tt) and noise_modes (row noise_advantage, tt), both unmet and recorded out of reach (H1 below); noise prints tail_impedance_kohm and tail_low_v at every corner, which are retired targets now, printed only.
   * - F2
     - The frozen phases' coherent transfer from a gate (0.31 V/V) understates the transient one (0.88 V/V) by about 9 dB.
     - high
     - Both are printed side by side, and every document that gives the noise advantage gives both.
     - gate_transfer prints off_transfer_frozen and on_transfer_frozen beside the transient figures; README results.
   * - F3
     - The LO CM bias resistors (18 kohm each) took 27% of the OFF density at 100 kHz.
     - medium
     - About 3 kohm each (rhigh 1 um / 2 um), chosen for the OFF mode's noise; the coupling corner stays near 50 MHz.
     - noise and noise_modes contributor lists.
   * - F4
     - The nbias reference read +22% at tt, -6% at ss_cold and +56% at ff_hot, because its copy device sat at another drain voltage than the diode it mirrored.
     - medium
     - ibias enters a long-channel diode XMBL; an equal copy XMCOPY feeds a PMOS mirror of 2 um / 2 um fingers that supplies nbias, M3's reference and the cascode bias.
     - trim prints nbias_current_ua for every seed and corner; row nbias_reference (18 to 22 uA, typical draw, every corner); noise prints replica_feed_ua.
   * - F5
     - With a worst pre-trim offset of 5.5 mV the trimmed-offset row passes without a working calibration.
     - medium
     - system_offset plants about +30 and -30 mV in the bench from a kit resistor and trims each.
     - Rows trimmed_offset_planted_pos and trimmed_offset_planted_neg (tt).
   * - F6
     - Reset cleared the code to 0, so the MSB decision followed an unsettled 32-LSB step.
     - low
     - Reset leaves the code at 100000.
     - tests/test_sar.py (code 100000 from reset to the first decision) and the system bench.
   * - F7
     - At ss_cold with the DAC at an end code the lower IF node sat at 0.670 V, under the comparator's budgeted 0.70 V.
     - medium
     - R_L of about 570 ohm and the comparator measured there.
     - trim prints if_low_v and comparator_offset_end_mv (comparator with both inputs at if_low_v, same draw as the top cell); row comparator_offset_end, at most 4 mV over 20 seeds at every corner.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - The crossing criterion could not fail, and the ON reference was not in ON overlap.
     - high
     - Both modes are judged at the crossing instants of the settled transient (smaller switch over M3's average current, worst crossing of the window); OFF at most 5%, ON at least 25%. The ON reference's vcm is searched up to 0.3 V above vdd, since with the tail near 0.12 pF the tail follows the gates only when they swing high.
     - noise_modes and gate_transfer print both modes' crossing shares and fail when a mode is not what it claims; noise prints crossing_share_pct and tail_capacitance_pf at every corner; tests/test_overlap.py.
   * - G2
     - Few-kilohm bias resistors shrink the possible advantage.
     - high
     - The resistors stay at 3 kohm for the OFF mode's noise. The advantage is negative in both methods for other reasons (F1).
     - noise_modes contributor lists of both modes.
   * - G3
     - A cascode costs M3 its current unless M3's reference is cascoded too.
     - medium
     - XMBC over XMB, at XMC's current density.
     - The gain bench at every corner; noise prints tail_low_v.
   * - G4
     - The first cut already exceeded the CPU budget.
     - high
     - Shorter system record and seed search, shorter trim segments, an ON search by secant steps.
     - The README's CPU table from the final whole run.
   * - G5
     - The reference's 10% could not hold over the seeds with a 0.8 um2 copy pair.
     - medium
     - Copy pair of 16 um2 a device.
     - trim prints nbias_current_ua for every sample; row nbias_reference on the typical draw.

Review of the cascoded core
---------------------------

One reviewer with no part in the change got the specification and the changed plan for the cascoded core, and worked its cases by hand with a pencil model (EKV devices of its own, not the kit's models). Each finding below is set against the kit's simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The OFF claim fails at a 0.12 pF tail: M3 discharges the tail about as fast as the gates fall, so the pencil share at a crossing is 16 to 18% at every corner, and vcm barely moves it.
     - high
     - Not held as stated: the kit's transient reads a crossing share of 0.43 to 0.65% at the three corners in the final whole run (1.1 to 1.6% before the vcas capacitor of V2). It holds in its cause: what the tail carries at a crossing decides the overlap (V2).
     - noise prints crossing_share_pct at every corner and fails above 5%.
   * - V2
     - The 0.12 pF budget holds only with the cascode saturated; in OFF mode XMC is in triode and the tail also carries XMC's channel and M3's drain, about 0.5 pF in the pencil model. vcas, a 70 kohm diode node, sits across XMC's channel capacitance from a tail that swings at 2 f_LO.
     - high
     - Held: the tail read 0.33 pF at the OFF crossing in the kit's small-signal run, against about 0.12 pF with the cascode saturated. vcas gets a 0.6 pF cmim to ground, which holds the cascode's gate, so its channel joins the tail at the crossing (0.42 to 0.46 pF) and the gain at ff_hot falls by 0.5 dB to 8.73 dB (design notes). The budget names both figures.
     - noise prints tail_capacitance_pf at the first frozen crossing; the gain bench at ff_hot covers the gain margin.
   * - V3
     - The ON reference cannot be reached by searching vcm up to 1.0 V: the share levels off at 24%.
     - high
     - Held up to vdd: at vcm = vdd the share is 27% at 20 uA and 23% once ibias is trimmed for equal current. The search now goes 0.3 V above vdd, only in the bench, and reaches 26.7% at vcm 1.25 V and ibias 17.5 uA (final whole run).
     - noise_modes and gate_transfer print on_vcm_v, on_ibias_ua and on_crossing_share_pct.
   * - V4
     - XMV at 0.25 um / 4 um puts vcas well above 0.8 V, and XMPV near the edge of saturation at ss_cold.
     - medium
     - Held in part: vcas is 0.90 V at tt and ss_cold and 0.92 V at ff_hot (operating point of bagel_gm with the tail at 0.3 V), and XMPV carries 4.6 uA at ss_cold for its 5 uA. The high vcas is chosen: in OFF mode it makes XMC a low series resistance, which gave the most gain. The plan's text is corrected.
     - The gain bench at every corner.
   * - V5
     - The replica at 8 um over a 20 um switch gives 1.2%, not 2%, at equal Vgs.
     - low
     - Held: the comment now says 1.2%.
     - noise prints crossing_share_pct.
   * - V6
     - The expected gain (11.2 dB at tt) is 4 to 5 dB under (2/pi) gm3 R_L.
     - low
     - Held as a gap to explain: the RF current reaching the tail is 10.5 mS per volt at the rf pin against 18 mS of gm3 (a small-signal run of bagel_gm with the tail held), through the 4 pF coupling divider and M3's low output resistance at 0.15 to 0.35 V, and the OFF-mode crossings lose more.
     - The gain bench at every corner; model_gain builds the model's gain from block runs (H2, J1 below).

Checked and found sound by the reviewer: the bias chain's headroom at ss_cold, start-up and the stability of the cascoded diode loop (no self-biased block), the LO drive and coupling corner, the IF bandwidth, the IF common mode at ss_cold and at an end code, the supply current, and the bias resistors' noise.

Review of the drawn core, the model and the logic
-------------------------------------------------

The design was reviewed when the drawn core, the model, the SAR's benches and flow and the datasheet had landed: a clean-clone CI run, a reading of the netlists, benches, pending list and documents, and transients of the gate_transfer bench on copies of the schematic at tt. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - OFF overlap does not beat ON overlap at 2.44 GHz: the transient gate-to-IF transfer of OFF mode is above the ON reference's at equal supply current at every LO drive, with and without the cascode, and at every switch width tried (-4.7 to -17.2 dB on copies of the schematic at tt). OFF mode's transient transfer is 2.5 to 4.1 times its frozen value, ON's 1.0 to 1.7 times.
     - high
     - noise_advantage and its stretch are recorded out of reach with three attempt records, and gate_advantage with three of its own (doc/attempts). The map is a make target outside CI. The plan's tail targets (0.36 V, 10 kohm, 0.12 pF) are retired: the noise bench prints them, and they are no longer pending. ON mode is the next part of the design and is not built yet (signoff/pending).
     - ``make overlap_map`` on the schematic at tt (doc/overlap_map.md and its plot): wherever both modes met their definitions, the ON reference passed less switch gate signal in transient, by 3.24 dB at LO +12 dBm to 12.58 dB without the cascode at +10 dBm, and 7.90 dB at the benches' +6 dBm; OFF mode's transient transfer is 1.7 to 4.7 times its frozen value, ON's 1.2 to 1.7 times. The map differs from the scratch figures above by up to 6.3 dB (+12 dBm: -3.24 against -9.5 dB) and reads the ON share at +10 dBm as 34.3%; its table lists each difference. The records doc/attempts/noise_advantage_1.md to _3.md and gate_advantage_1.md to _3.md, each with both modes' shares and transfers by both methods.
   * - H2
     - The model's gain agreement could not fail: gm cancelled in GAIN = (2/pi) gm eta R_L, so error_db compared two transistor runs of one circuit.
     - high
     - G_c from bagel_gm, bagel_switch and bagel_locm together with the IF held, R_eff from bagel_load in parallel with the pair's and the DAC's output resistances, C_IF from the blocks; bagel_model forms GAIN = G_c R_eff and its pole (design notes, "The model's gain agreement could not fail").
     - model_gain_agreement at every corner: error_db 0.091, 0.069 and 0.044 dB at tt, ss_cold and ff_hot (``signoff sim model_gain``, extracted core). The planted fault model_gain_commutation_factor takes 2/pi twice in the model's gain equation and reads 4.01 dB at tt.
   * - H3
     - Two pending reasons were not true: the gate_advantage attempts were quoted against one ON figure rather than their own ON runs, and comparator_offset claimed the trimmed offset held for sample 10, which the system bench never calibrates.
     - medium
     - Each attempt is given as a pair of OFF and ON figures from its own run; the comparator rows cite the model's trimmed-offset row for sample 10.
     - signoff/pending was read row by row against the records in doc/attempts, the map and the final whole run's figures before the final commit; the gate_advantage attempts are given as OFF and ON pairs from their own runs, and the comparator rows cite model_trimmed_offset for sample 10.
   * - H4
     - The crossing table came from an older circuit, and model_trimmed_offset read "not measured" in 10 of 10 runs with no pending row.
     - medium
     - make crossings reruns on the present design; a row missed or not measured there is mended or listed.
     - ``make crossings`` on the extracted core with the model in place and the enlarged comparator (doc/crossings.md, doc/clock_delay.md): every row met at the five crossing corners, the thinnest conversion gain at ff_hot_low (8.46 dB); model_trimmed_offset reads in all 10 runs, at most 2.29 mV. Its first run failed one trim sample on a comparator search bug, which is mended and kept as a test case (design notes, "Crossing corners").
   * - H5
     - CI could not land on a 2-core machine: 248 CPU-minutes and 41 minutes on 8 cores.
     - high
     - 120 CPU-minutes for the specification's part and 30 minutes on 8 cores: a 1.1 us gain window without the 0.5 MHz tone, seed searches and trim runs from the operating point, shorter noise transients and ON searches, planted faults on short rows, and a stall watch on the SAR flow.
     - The README's CPU table from the final whole run on a clean clone, timed as a whole with /usr/bin/time; the budget is not met, and ci_cpu_budget in signoff/pending gives the measured figures.

Lesser findings of the same review, and what covers them now:

- The switch_tail block bench held the gates at 0.52 V at every corner. It now holds them at that corner's replica vcm from an operating point of bagel_locm (0.585, 0.709 and 0.438 V at tt, ss_cold and ff_hot), where the tail capacitance reads 37.70, 39.26 and 36.94 fF (``signoff sim signoff/bagel_switch.toml switch_tail``, extracted pair).
- This page said nothing was drawn and that the clock-delay run was not written; the intro, R1, R8, C1, C5, F1 and V6 now say what stands. doc/clock_delay.md is the generated table of ``make clock_delay``.
- The design note on IIP2 said it was not resolved while the README gave a figure; the note now gives what resolves IM2 above the floor and its run. The iip2 bench resolves IM2 28.7 uV against a 0.74 uV floor and reads 37.10 dBm at tt (``signoff sim iip2 --corner tt``, extracted core).
- The datasheet and README disagreed in the last digit of gate_advantage; both now give the final run's figure to the same digits.

Review of the plan for modes and the I/Q pair
---------------------------------------------

One reviewer with no part in the change got the specification, the changed plan for an ON-overlap mode and an I/Q pair, the limits and the earlier findings, and worked cases through them by hand and with short decks on the schematics at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - J1
     - A switching loss from an ideal current-fed tail reads eta 0.98 at every corner against 0.66 to 0.84 in the top cell, since OFF mode loses gain where the transconductor collapses at each crossing; R_L alone is 4 to 6% above the IF resistance with the pair and the DAC. The model would read 1.9 to 3.9 dB high.
     - high
     - G_c from the three blocks together with the IF held; R_eff as the load in parallel with the pair's and the DAC's output resistances from their own runs; gm alone printed only.
     - model_blocks at every corner (extracted core): G_c 6.819, 8.816 and 5.722 mS, R_eff 543.4, 595.3 and 496.9 ohm, C_IF 29.31, 31.93 and 26.66 pF a side, so the model's gain is 11.333, 14.339 and 9.046 dB against the transistors' 11.425, 14.270 and 9.090 dB at tt, ss_cold and ff_hot (``signoff sim model_gain``). The planted fault coupling_capacitor_width moves the model's own gain to 6.65, 10.39 and 2.61 dB, and model_conversion_gain catches it at tt and ff_hot.
   * - J2
     - Image rejection of 30 dB fails on M3's bias mismatch: two bagel_gm instances at 20 seeds give 21.2 dB at worst.
     - high
     - The row is 25 dB for the worst of 20 seeds at tt, 30 dB the aim; a larger or shared reference for M3 is the first lever.
     - Not built yet: bagel_iq stands in signoff/pending.
   * - J3
     - iq_image as first worded could not fail: one single-block deck per channel gives both channels the same draw.
     - medium
     - Both channels are drawn in one deck per seed.
     - Not built yet: bagel_iq stands in signoff/pending.
   * - J4
     - 120 CPU-minutes could not hold the plan's benches at 2.4 CPU-minutes per simulated microsecond.
     - high
     - 150 CPU-minutes in all and 120 for the specification's part; ON mode's and iq_gain's other corners in make targets; a 1.1 us gain window; seed searches from short runs at the operating point; 20 ps steps only where shown not to move a figure.
     - The README's CPU table from the final whole run on a clean clone, timed as a whole with /usr/bin/time; the budget is not met, and ci_cpu_budget in signoff/pending gives the measured figures.

Design review
=============

The plan was read against the specification by reviewers who had no part in it. They worked
concrete cases through it and reported only faults they could show. A second reading of the plan
later added case S1. Nothing in either reading was simulated. A review of the first landed circuit
added cases T1 to T5, each with a simulated failing case, and a review of the range and layout
landing added U1 to U5, with V1 to V5 from a reading of the changed plan. This table keeps each finding, how
severe it was, what the design does about it, and the test or run that covers it now.

A row whose test is a corner run stays open until that run has been made and passed. The state
column names the run that closed a row, or says what is still missing.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test and state
   * - R1
     - At slow_hot a self-biased TIA loses pair current through R_D, its gain falls to 3.2 to 3.6
       and the bandwidth to 1.4 to 1.7 GHz.
     - Blocks tia_bandwidth
     - The pair and the negcap cell take their current from PMOS sources mirrored from the bias.
       R_D only sets the common mode with the source resistor.
     - tia_ac.bw_ghz at slow_hot, and a one-off .op of the pair at the four corners (tia_op).
       Met for the specification on the extracted TIA: tia_ac gives 1.84 GHz at slow_hot. Open
       against the plan's 2.0 GHz (signoff/pending). tia_op was not rerun after the TIA rework.
   * - R2
     - The input Miller capacitance (1 + A)·C_gd was left out of C_T, which is then about 410 fF.
     - Blocks tia_bandwidth and eye_opening
     - C_T,eff is budgeted at 350 fF per input with the Miller term, and the pair is sized at a
       moderate gm/ID.
     - A one-off .ac of the input admittance at 1 GHz (tia_yin), tia_ac and link.eye_mv at
       slow_hot. Met: the eye is 210 mV at slow_hot on the extracted TIA (first CI run on the
       final circuit). tia_yin was last run on the schematic of the first TIA (306 fF at typ,
       292 fF at slow_hot) and not on the extracted one.
   * - R3
     - PTAT tails into rppd loads leave the LA tails about 5 mV at slow_hot.
     - Blocks chain_gain, eye_opening and function
     - I_tail·R_L/2 stays at or below 0.25 V at slow_hot, pairs run at gm/ID of 10 or more, and
       every tail keeps 50 mV above V_DS,sat.
     - A one-off .op of every tail at the four corners and at fast, 105 C, 1.08 V, and
       chain_ac.gain_dbohm at slow_hot (headroom), now the row tail_headroom over the range. Met:
       at least 54 mV (offset stage, slow_hot at 105 C and 1.08 V). Open at the crossing of
       slow MOS with res bcs (doc/crossings.rst).
   * - R4
     - A buffer pair in strong inversion leaves its tail in triode at slow_cold.
     - Costs gain margin
     - The buffer pair runs at gm/ID of 10 or more.
     - The same .op listing at slow_cold (headroom). Met: the buffer tail has 184 mV.
   * - R5
     - LA pairs sized for speed give about 4 uA of input-referred offset sigma.
     - Blocks offset_after_trim
     - LA1 is its own cell with W·L of at least 9 um², the offset stage at least 10 um², both on
       2 mA tails.
     - A 300-sample DC mismatch run at typ (sigma at most 2.5 uA) and trim.offset_after_mv at every
       corner. Open: the 300-sample runs of offset_dc give 2.55 uA at typ and 2.46 uA at slow_hot
       (doc/offset.rst); see T1.
   * - R6
     - A PTAT DAC unit gives too small a full scale at slow_cold.
     - Misses the DAC coverage of the specification
     - The DAC unit comes from a current flat in temperature going as 1/R, with a 6-unit pedestal
       on INP.
     - A DC sweep of the DAC full scale at the four corners (dac_dc), and trim runs at 5 and
       15 uA. Now the rows offset_after_trim_15ua and offset_after_trim_5ua and the coverage rows;
       see T1.
   * - R7
     - A flat DAC step with a rising gain makes one LSB 7.6 mV at the output at slow_cold.
     - Costs offset margin
     - The gain window is 80.5 to 83.5 dBΩ at every corner, and the comparator pair is at least
       70 um².
     - chain_ac.gain_dbohm over the range, dac_step.lsb_mv with mismatch, trim.offset_after_mv.
       The gain holds 80.51 to 82.89 dBOhm and the trim at most 5.4 mV over 40 samples (first
       CI run on the final circuit). One step reaches 7.23 mV with mismatch; see T2.
   * - R8
     - A 10 ns comparator low-pass settles only 5 time constants before the comparator fires.
     - Costs offset margin
     - The low-pass has τ of at most 7 ns.
     - The logic bench and trim.offset_after_mv at typ. Met: the logic bench checks at every
       falling edge of TRIM_CLK that the code has been steady for half a clock, with no failure
       (one run of the logic bench); the low-pass is 2 kOhm on 2 pF, 5.5 ns at typ and 6.6 ns at
       slow_cold with the pair's gate capacitance, and trim.offset_after_mv is at most 5.6 mV over
       40 samples.
   * - R9
     - The TIA loop has no place to break it once drawn, and the common-mode loop may never reach
       unity gain.
     - Blocks tia_stability
     - The gate ends of R_F come out on FBP and FBN. tia_loop breaks both modes with Tian's probe,
       and a mode below unity reports 180° with its DC loop gain.
     - tia_loop.pm_deg at the four corners, and the margin measurement's own tests
       (tests/test_loop_margin.py). Met on the extracted TIA: 76.9 degrees or more at the four
       corners and 65.2 degrees at the slow_cold_high crossing.
   * - R10
     - The negcap margin was set at fast_cold, while cap wcs raises C1 at the slow corners.
     - Cosmetic
     - C1 is sized at the slow corners.
     - tia_loop.pm_deg at slow_hot and slow_cold. Met on the extracted TIA: 99.2 and 76.9
       degrees.
   * - R11
     - A 1 mA offset stage cannot drive la1's input at 6 GHz.
     - Costs bandwidth margin
     - The offset stage has a 2 mA tail and a pole of at least 6 GHz.
     - A one-off .ac of the offset stage loaded by la1 at typ and slow_hot, now printed by
       chain_ac. Open: the pole is 4.9 GHz at typ and 4.6 GHz at slow_hot against 6 GHz, since
       the larger loads for offset and gain lowered it.
   * - R12
     - Slow ramps before the data multiply the transient run time.
     - Costs CI time
     - The link and trim benches use a 200 ns ramp and start the search at 1.5 us, as soon as the
       trim logic's restart wait after EN allows.
     - The wall and CPU time of the CI run, recorded in the README. The trim and link benches
       still take most of it.
   * - S1
     - The buffer's own figures (2 mA, 200 Ω, gm/ID of 10) give about 5 dB, the chain about
       87 dBΩ and one DAC step 9 mV at the output, and no row caps the gain.
     - Blocks offset_after_trim
     - The buffer's I·R/2 is lowered to about 0.12 V, and the project's row dac_step_at_output
       holds one DAC step at the output to 6.5 mV at every corner.
     - dac_step.lsb_mv with mismatch at every corner, a row of the project
       (dac_step_at_output). The buffer has 110 Ohm loads on 2 mA and about 0 dB of gain. Open:
       7.23 mV with mismatch; see T2.
   * - T1
     - A trim at 15 uA of average light at slow_hot ends at code 63 with 52.5 mV of output
       offset in 1 of 10 samples. The input-referred offset sigma is 3.66 uA at typ, where 5 to
       15 uA of light need at most about 2.0 uA.
     - Blocks offset_after_trim over the light range
     - More area and finger groups in the chain's pairs, a TIA input pair at L = 0.2 um, and
       the pedestal placed for equal margin at 5 and 15 uA.
     - offset_dc with 300 samples at typ and slow_hot, the block attribution with mm_ok=0, the
       rows dac_coverage_top and dac_coverage_bottom (30 samples, 3 sigma, four corners), and
       the trim rows at 15 uA (slow_hot) and 5 uA (fast_cold). Open: offset_dc gives 2.55 uA at typ and 2.46 uA at
       slow_hot (doc/offset.rst), dac_coverage_top misses at slow_hot by 0.42 uA, and
       dac_coverage_bottom holds with 1.0 uA or more. In the first CI run on the final circuit
       the 5 uA trims ended at most 5.0 mV, and eight of the ten 15 uA trims at most 4.8 mV
       with codes up to 60; the other two stopped in the simulator (doc/failures.rst).
   * - T2
     - With mismatch, one DAC step at the 31 to 32 transition reaches 6.94 mV at slow_hot and
       10.65 mV at slow_cold with 1.32 V.
     - Costs offset margin
     - DAC units of 0.6 um by 16 um on a 16 uA reference, one switch finger a unit.
     - dac_largest_step (dac_dc, 30 samples, 3 sigma, four corners) and dac_step_at_output
       (dac_step, 10 samples, four corners, 1.32 V). Open: dac_largest_step holds at 1.20 steps or
       less (3 sigma, first CI run on the final circuit), but dac_step_at_output reaches
       7.23 mV at fast_cold with 1.32 V in one of the two samples that draw a 1.3-step
       transition. The CI run of 184bd8b reads at most 6.40 mV on its 10 samples, a figure
       of that draw only, so the row stays open.
   * - T3
     - When EN rises on a live supply, the chain's bias core takes 5.56 us to restart at
       slow_cold.
     - Blocks function in the documented sequence
     - One cascoded PTAT core whose start-up lifts the cascode gate with the core, and tail loops
       in every stage. The link and trim benches raise EN after the supply ramp and TRIM_EN 1 us
       after EN.
     - The restart row (startup.restart_us at most 1 us, four corners, over the range of supply
       and temperature). Met: at most 0.14 us (slow_hot at 105 C and
       1.08 V) in the CI run of 184bd8b, and at most 0.56 us for the chain tails and the TIA and
       DAC bias (restart_outputs), inside the trim logic's wait of ten clocks.
   * - T4
     - The TIA reaches 1.876 GHz at slow_hot on the schematic and loses about 5 MHz per fF of
       wiring.
     - Blocks tia_bandwidth once drawn
     - The TIA reworked for 2.0 GHz at slow_hot with a pre-layout allowance, then drawn
       (layout/tia.py) and extracted, so that every TIA and chain row runs on the extracted TIA.
     - tia_bandwidth and tia_bandwidth_range on the extracted TIA, and tia_alone in
       signoff/tia.toml. Met on the extracted TIA: 1.84 GHz at slow_hot
       in the receiver and 1.86 GHz for the TIA alone. The plan's 2.0 GHz is listed in
       signoff/pending. The TIA peaks at most 1.96 dB alone over the range, the chain 0.42 dB.
   * - T5
     - The chain gain follows the supply, from 78.31 dBOhm at fast with 1.08 V to 84.19 dBOhm at
       slow, -40 C and 1.32 V.
     - Blocks chain_gain and dac_step_at_output at the supply ends
     - Tail currents that do not follow VDD (one cascoded core, a tail loop a stage) and a bias
       mix whose return sinks follow the process.
     - chain_gain_range (chain_ac at every corner, 1.08 and 1.32 V, -40 and 105 C) and
       tail_headroom over the same points. Met: 80.51 to 82.89 dBOhm, and every tail at
       least 54 mV above V_DS,sat, first CI run on the final circuit. The crossing of slow MOS
       with fast passives is open (doc/crossings.rst).
   * - U1
     - A 50 mV supply step with 1 ns edges during data closes the eye at slow_cold to 138.75 mV.
       Every chain tail moves about 17 % per 100 mV at once.
     - Blocks eye_opening in ordinary operation
     - The tail gate is held still through the step: a slow replica loop fed from a quarter of the
       former bias current, with a small return mirror. The tail's own V_DS change costs about
       2 mV of eye (Chain tails note).
     - supply_step_eye and supply_step_function, a second pass of the link bench with the step
       at every corner. Met in the CI run of 184bd8b: 215 mV at typ, 205 mV at slow_hot, 159 mV at slow_cold, 178 mV at fast_cold through the step, 0 bit errors, against 175 to 227 mV for the clean pass. The step runs at each corner's own supply only.
   * - U2
     - The tail loops ring with a damping ratio of 0.15 to 0.3, and no bench breaks them.
     - The specification asks every loop's stability to be shown
     - The loops cross over at a few MHz with the return mirror's pole far above. rx_core brings
       each tail gate out, and cells/rx.sp joins it to its bias node.
     - chain_loop_stability (chain_loop, Tian's probe at each tail gate, at least 45 degrees at
       every corner over the range). Met in the CI run of 184bd8b: the tail loops keep 85.3 deg or more and the TIA sink amplifier 88.6 deg over the range at every corner.
   * - U3
     - With EN low the receiver still draws 0.9 to 2.1 mA, since the TIA core has no switch.
     - A power-down pin that does not power down
     - An NMOS switch under R_S in the TIA, drawn and extracted (R_S shortened to keep the common
       modes), and an EN footer under every chain tail, which also cuts their leakage at ff and
       105 C.
     - power_down_current_typ (at most 10 uA at typ), power_down_current (at most 250 uA at every
       corner over the range), power_down_rails and power_down_outputs, all in the startup bench
       with TRIM_CLK running and 15 uA of light. Met in the CI run of 184bd8b: 2.9 uA at typ, at most 38.9 uA (fast_cold, 105 C, 1.32 V) over the range, every node inside the rails, the outputs within 0.11 mV of VDD.
   * - V3
     - EN reaches neither the comparator's clock nor the trim logic, so the comparator draws about
       14 uA with EN low, and a search begun before EN falls lands on a dead chain.
     - Costs the power-down limit, and a wrong code
     - The comparator's clock is EN and the search's CMP_EN and the inverted TRIM_CLK. The logic
       synchronises EN, waits ten clocks after it rises before it takes TRIM_EN, aborts a search
       when it falls and keeps the last finished code; a result is committed two edges after the
       LSB decision, so EN falling before that edge drops it.
     - The logic bench (EN falling at every half period of a search, TRIM_EN while EN is low and
       1 to 12 clocks after it rises) and the reset test from an unknown EN. Met in the CI run of 184bd8b: the logic bench and the reset test give 0 failures and 0 unknown outputs. The power-down rows run with TRIM_CLK running and CMP_EN held high.
   * - V4
     - Two more link transients a corner for the step rows take CI past its CPU budget.
     - CI past the 120-minute cut on 2 cores
     - The stepped data are a second pass at the end of the link run, not a second power-up and
       search, and the five tail loops share one chain_loop deck and one operating point.
     - The CPU minutes of each bench in the README. The CI run of 184bd8b took 1673 s of wall time and 199 CPU minutes on 8 cores, with the step pass and the loop bench in it.

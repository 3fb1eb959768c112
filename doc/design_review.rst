Design review
=============

The plan was read against the specification by reviewers who had no part in it. They worked
concrete cases through it and reported only faults they could show. A second reading of the plan
later added case S1. Nothing in either reading was simulated. This table keeps each finding, how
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
       Open: on the schematic tia_ac gives 1.88 GHz at slow_hot, above the specification's
       1.8 GHz but under the plan's 2.0 GHz, and tia_op gives A = 4.05 there against 4.5.
   * - R2
     - The input Miller capacitance (1 + A)·C_gd was left out of C_T, which is then about 410 fF.
     - Blocks tia_bandwidth and eye_opening
     - C_T,eff is budgeted at 350 fF per input with the Miller term, and the pair is sized at a
       moderate gm/ID.
     - A one-off .ac of the input admittance at 1 GHz (tia_yin), tia_ac and link.eye_mv at
       slow_hot. Met on the schematic: C_T,eff 306 fF at typ and 292 fF at slow_hot, and a
       221 mV eye at slow_hot. Open for the extracted TIA.
   * - R3
     - PTAT tails into rppd loads leave the LA tails about 5 mV at slow_hot.
     - Blocks chain_gain, eye_opening and function
     - I_tail·R_L/2 stays at or below 0.25 V at slow_hot, pairs run at gm/ID of 10 or more, and
       every tail keeps 50 mV above V_DS,sat.
     - A one-off .op of every tail at the four corners and at fast, 105 C, 1.08 V, and
       chain_ac.gain_dbohm at slow_hot (headroom). Met on the schematic: the least tail margin
       is 50 mV (offset stage, slow_hot), 82 mV at fast, 105 C, 1.08 V, where LA3 drops 0.252 V.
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
       corner. Open: the 300-sample run of offset_dc gives 3.66 uA sigma. The kit's length
       mismatch, drawn once a device, was the cause of most of the excess (doc/failures.rst).
   * - R6
     - A PTAT DAC unit gives too small a full scale at slow_cold.
     - Misses the DAC coverage of the specification
     - The DAC unit comes from a current flat in temperature going as 1/R, with a 6-unit pedestal
       on INP.
     - A DC sweep of the DAC full scale at the four corners (dac_dc), and trim runs at 5 and
       15 uA. Open: dac_dc gives a step of 0.361 to 0.439 uA and a full scale of at least
       22.75 uA, and the runs at 5 and 15 uA are not made yet.
   * - R7
     - A flat DAC step with a rising gain makes one LSB 7.6 mV at the output at slow_cold.
     - Costs offset margin
     - The gain window is 80.5 to 83.5 dBΩ at every corner, and the comparator pair is at least
       70 um².
     - chain_ac.gain_dbohm at the four corners, chain_ac.lsb_mv, trim.offset_after_mv. Met on
       the schematic at the four corners: 80.9 to 81.5 dBOhm, one LSB at most 5.4 mV at the
       output, and at most 5.6 mV after trim over 40 samples. The supply crossings are open and
       listed in signoff/pending.
   * - R8
     - A 10 ns comparator low-pass settles only 5 time constants before the comparator fires.
     - Costs offset margin
     - The low-pass has τ of at most 7 ns.
     - The logic bench (not built yet) and trim.offset_after_mv at typ. Open until the logic
       bench exists; the low-pass is 2 kOhm on 2 pF, 5.5 ns at typ and 6.6 ns at slow_cold with the
       pair's gate capacitance, and trim.offset_after_mv is at most 5.6 mV over 40 samples.
   * - R9
     - The TIA loop has no place to break it once drawn, and the common-mode loop may never reach
       unity gain.
     - Blocks tia_stability
     - The gate ends of R_F come out on FBP and FBN. tia_loop breaks both modes with Tian's probe,
       and a mode below unity reports 180° with its DC loop gain.
     - tia_loop.pm_deg at the four corners, and the margin measurement's own tests
       (tests/test_loop_margin.py). Met on the schematic, open for the extracted TIA.
   * - R10
     - The negcap margin was set at fast_cold, while cap wcs raises C1 at the slow corners.
     - Cosmetic
     - C1 is sized at the slow corners.
     - tia_loop.pm_deg at slow_hot and slow_cold. Met on the schematic, open for the extracted
       TIA.
   * - R11
     - A 1 mA offset stage cannot drive la1's input at 6 GHz.
     - Costs bandwidth margin
     - The offset stage has a 2 mA tail and a pole of at least 6 GHz.
     - A one-off .ac of the offset stage loaded by la1 at typ and slow_hot, now printed by
       chain_ac. Open: the pole is 5.7 GHz at typ and 5.5 GHz at slow_hot against 6 GHz.
   * - R12
     - Slow ramps before the data multiply the transient run time.
     - Costs CI time
     - The link and trim benches use a 200 ns ramp and start the search at 0.5 us.
     - The wall time of the CI run, recorded in the README. Met: 758 s on 8 cores.
   * - S1
     - The buffer's own figures (2 mA, 200 Ω, gm/ID of 10) give about 5 dB, the chain about
       87 dBΩ and one DAC step 9 mV at the output, and no row caps the gain.
     - Blocks offset_after_trim
     - The buffer's I·R/2 is lowered to about 0.12 V, and the project's row dac_step_at_output
       holds one DAC step at the output to 6.5 mV at every corner.
     - chain_ac.lsb_mv at every corner, a row of the project (dac_step_at_output). The buffer
       has 110 Ohm loads on 2 mA and -0.3 to 0.3 dB of gain. Met at the four corners (4.6 to
       5.4 mV); at 1.32 V the slow corners give 6.69 and 7.07 mV, listed in signoff/pending.

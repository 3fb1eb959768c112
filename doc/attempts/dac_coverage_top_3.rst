dac_coverage_top, third attempt
===============================

Design
   The negcap tails and their diode in matched 10 um fingers, which restored the 8:1 mirror and
   the TIA's common mode, the extracted TIA, and a 5-unit pedestal on INP.

Run
   The coverage bench in the CI run of the extracted TIA with matched 10 um negcap tails, 30
   fixed-seed samples at each of the four corners, and offset_dc with 300 samples at typ and
   slow_hot (doc/offset.rst).

Result
   Mean less 3 sigma at the top end: 0.57 uA at typ, -0.42 uA at slow_hot, 0.72 uA at slow_cold
   and 1.56 uA at fast_cold. The bottom end held with 1.02 uA or more. The offset sigma was 2.55 uA
   at typ and 2.46 uA at slow_hot over 300 samples.

A fourth design, a 3-unit pedestal
   A 3-unit pedestal would have moved about 0.8 uA of margin from the bottom end to the top end,
   which the figures above leave room for. Two devices fewer in the DAC draw every mismatch
   sample anew, and in that run (coverage, 30 samples at each corner) the sample sigma was 2.6 to
   3.1 uA in place of 2.0 to 2.4 uA. The top end gave -1.26 uA at slow_hot and the bottom end
   -2.11 uA at fast_cold, so both rows missed, and the design stays at 5 units.

Why it is out of reach
   The 30-sample estimate of 3 sigma moves by about 1 uA between draws, and the 300-sample sigma
   of 2.46 uA at slow_hot needs a DAC range of 10 uA plus 6 sigma, 24.8 uA, against the 23.8 uA
   that 63 units of 0.378 uA give there. A larger unit raises the output step, which already
   misses dac_step_at_output, and larger chain pairs lower the TIA bandwidth, which keeps only
   2 % above 1.8 GHz at slow_hot. The offset stage and LA1 carry as much spread as the TIA.

dac_step_at_output, third attempt
=================================

Design
   Tail loops in every chain stage and the 22 % PTAT/R and 78 % V_GS/R bias with process-tracking
   return sinks, which hold the chain gain within 80.5 to 83.0 dBOhm over every corner, supply
   and temperature.

Run
   dac_step in the CI run of the extracted TIA with matched 10 um negcap tails, 10 fixed-seed
   samples at each of the four corners with 1.32 V.

Result
   7.23 mV at fast_cold in sample 3, and 8 of the 40 values above 6.5 mV. Without mismatch one
   step is 4.6 to 5.9 mV. Samples 2 and 4 draw a 31 to 32 transition of about 1.3 steps at every
   corner.

Why it is out of reach
   The gain window cannot move lower, since fast at 105 C and 1.08 V sits at 80.5 dBOhm against
   the specification's 80. The DC gain sits 0.4 dB above the 100 MHz gain, so one 0.4 uA unit is
   up to 5.9 mV at the output, and the 3 sigma spread of a third of a step at the 31 to 32
   transition takes it to about 7.8 mV. A smaller unit shortens the DAC range, which already
   misses dac_coverage_top. Thermometer-coded upper bits would cut the transition's spread by
   about half, at the cost of a decoder in the trim logic, and have not been tried.

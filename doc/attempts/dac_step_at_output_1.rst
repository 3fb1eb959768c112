dac_step_at_output, first attempt
=================================

Design
   The first DAC, with units smaller than today's on a 3.2 uA reference, and the chain gain
   then spread over 79.96 to 84.19 dBOhm over the supply crossings.

Run
   chain_ac at the supply crossings of the corners (one-off runs, no mismatch), and dac_step with
   mismatch at the slow corners with 1.32 V.

Result
   One step at the output reached 6.94 mV at slow_hot and 10.65 mV at slow_cold with 1.32 V with
   mismatch, and 7.07 mV at slow_cold with 1.32 V without.

Why it was not enough
   The chain gain rose by 3 dB with the supply, and the 31 to 32 transition, the difference of 32
   and 31 units, kept a large mismatch spread.

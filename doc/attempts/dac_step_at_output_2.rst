dac_step_at_output, second attempt
==================================

Design
   DAC units of 0.6 um by 16 um (9.6 um2) on a 16 uA reference into a 40-unit diode, one switch
   finger a unit, so that every group node sits at one voltage.

Run
   dac_dc with 30 fixed-seed samples at each of the four corners, and dac_step with 10 samples.

Result
   The largest transition fell to 1.20 steps at 3 sigma (dac_dc), and the worst output step to
   6.63 mV.

Why it was not enough
   The chain gain still rose with the supply, so the step at 1.32 V kept the nominal part of the
   miss.

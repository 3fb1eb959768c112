dac_coverage_top, first attempt
===============================

Design
   The first chain, with single-finger pairs at L = 0.13 um in the offset stage and the limiting
   stages, a TIA input pair at L = 0.13 um, and a 6-unit pedestal on INP.

Run
   offset_dc with 300 fixed-seed samples at typ, and the trim bench at 15 uA of average light at
   slow_hot with 10 samples.

Result
   The input-referred offset sigma was 3.66 uA at typ. One of the ten 15 uA trims at slow_hot
   ended at code 63 with 52.5 mV of output offset, so the top of the DAC range did not reach that
   sample. The coverage rows did not yet exist; this trim is the case T1 of doc/design_review.rst.

Why it was not enough
   The DAC's 63 units of 0.4 uA hold 10 uA of light and 6 sigma of offset only for a sigma of
   about 2.5 uA at typ and 2.3 uA at slow_hot, where rppd at wcs makes the unit 0.378 uA.

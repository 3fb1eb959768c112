trim_during_data, third attempt
===============================

Design
   A longer comparator low-pass, with one decision a bit, so that each decision averages more of
   the pattern. This was evaluated with the model only, at tau of 20, 50 and 200 ns; the circuit
   was not changed and no transistor run was made.

Runs
   ``python3 -m model.search_during_data`` on the model bench's run folder of the CI run, eight
   phases of the PRBS7 pattern, typ and slow_hot.

Result
   At 20 ns the search lands within 3 steps at both corners. At 50 ns every phase ends at code 32
   at both corners, which is 2 steps from the code at typ and 1 at slow_hot. The low-pass then no
   longer settles in the 50 ns between a trial and its decision, so the search keeps its first
   trial whatever the offset. At 200 ns the search ends at code 48 at typ and at 48 or 56 at slow_hot, far from the offset.

What would be needed
   Over whole pattern periods the mean of the output still follows the code. In the model at typ
   it moves by 4.6 mV a step with data present, against 5.8 mV at the average light, and crosses
   zero within a quarter step of the code trimmed without data, at slow_hot too (mean over four
   periods of 50.8 ns). The offset can therefore be read during data, but only by averaging over
   several periods. A low-pass that long cannot settle in the half clock between a trial and its
   decision, which R8 of the design review holds to about 7 ns of tau at 10 MHz, and a majority
   of short windows needs many decisions a bit (second attempt). Either way the search grows
   from 0.6 us to several microseconds, and the specification runs it with the light held at its
   average, where every trim row is met.

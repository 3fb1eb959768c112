trim_during_data, first attempt
===============================

Design
   The receiver as built. The comparator decides on the falling edge of TRIM_CLK, 50 ns after
   each trial code, through its 2 kOhm and 2 pF low-pass (tau of 5.5 ns at typ), one decision a
   bit.

Runs
   The modes bench on the transistors, at typ in CI and once at slow_hot (doc/modes.rst). The
   model's search during data (``python3 -m model.search_during_data`` on the model bench's run
   folder of the CI run) at eight phases of the PRBS7 pattern, typ and slow_hot.

Result
   The modes bench lands 3 steps from the first code at typ and 4 at slow_hot. Over the eight
   pattern phases the model lands 7 steps away at worst at typ and 8 at slow_hot, and between
   these the code moves both up and down with the phase.

Why it was not enough
   A 5.5 ns window holds about 14 bits, and the share of ones in it moves the mean of the limited
   output by far more than one DAC step does.

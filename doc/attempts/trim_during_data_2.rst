trim_during_data, second attempt
================================

Design
   A majority of three decisions a bit, taken on three clocks, so each bit sees three windows of
   the pattern. The search takes 18 clocks in place of 6. This was evaluated with the model only;
   the RTL was not changed and no transistor run was made.

Runs
   ``python3 -m model.search_during_data`` on the model bench's run folder of the CI run, eight
   phases of the PRBS7 pattern, typ and slow_hot.

Result
   With the 5.5 ns low-pass the search still lands 7 steps away at worst at typ and 8 at slow_hot.
   With a 20 ns low-pass and three decisions a bit it lands within 2 steps at both corners.

Why it was not enough
   The three windows lie 100 ns apart, 250 bits, so they cover only three short pieces of the
   127-bit pattern, and their errors do not cancel.

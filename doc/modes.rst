Mode changes
============

The modes bench runs the whole receiver with its trim logic through one sequence of the pins:

- The light sits at 10 uA from the start. EN and RST_N rise at 250 ns and TRIM_EN at 1.25 us.
  The logic waits out the restart until 1.4 us, and the first search runs from 1.5 to 2.1 us.
- PRBS7 data at 20 uA peak to peak run from 2.2 to 3.0 us. TRIM_EN falls and rises again, and a
  second search runs during the data from 2.4 to 3.0 us.
- At 3.0 us EN falls and the light goes dark. EN rises again at 4.0 us in the dark, the light
  returns at 4.9 us, and a third TRIM_EN at 5.05 us, inside the logic's restart wait, starts a
  search at 5.3 us once the wait has passed.

The bench prints the code after each search. The third search is told from a held code by its
second trial (16 or 48 at 5.45 us).

The runs in the table below were made with the earlier timing, in which the logic had no restart
wait and the searches started at 1.4 and 5.2 us; CI runs the present sequence at typ.

Results
-------

Both runs below were made once with ``signoff sim signoff/receiver.toml modes --corner C`` on the
final circuit, with the bench at reltol 1e-3. The bench now runs at 2e-4, and CI runs it at typ
through the rows trim_during_data and trim_after_restart.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_hot
   * - Code after the first search, light on at power-up
     - 30
     - 31
   * - Code after the search during data
     - 33
     - 35
   * - Code after the search following the EN cycle
     - 30
     - 31
   * - Second trial of the third search
     - 16
     - 16
   * - Output offset after the first search, mV
     - 0.49
     - 2.51
   * - Output offset after the third search, mV
     - 0.50
     - 2.51

Power-up with the light already on reaches the same code as a search after an EN cycle in the
dark, with the same output offset. The link bench, which also powers up with the light on, ends
at code 30 at typ too.

A search started while data are received lands 3 steps off at typ and 4 at slow_hot, against the
one step that we aim for. The comparator decides on the 5.5 ns low-pass of the outputs, and over
so short a window the PRBS7 pattern's local mean moves the decision. The specification runs the
search with the light held at its average, so the data case is a limit of use; it stays open in
signoff/pending as trim_during_data.

Search during data
------------------

We ran the search during data on the model as well (``python3 -m model.search_during_data`` on
the model bench's run folder, eight phases of the PRBS7 pattern, typ and slow_hot). With the
comparator's 5.5 ns low-pass the search lands up to 7 steps away at typ and 8 at slow_hot,
depending on where in the pattern its decisions fall. A majority of three decisions a bit, and
low-passes of 20 to 200 ns, did not bring it within one step (doc/attempts).

The mean of the output over whole pattern periods still follows the code, at 4.6 mV a step with
data against 5.8 mV at the average light, and crosses zero 0.2 steps from the code trimmed
without data at both corners. A search during data can therefore work, but only if each
decision averages several periods of the pattern, which takes a search of several
microseconds. The specification runs the search with the light held at its average, and the
datasheet says so.

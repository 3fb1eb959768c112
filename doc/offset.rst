Input-referred offset
=====================

The trim DAC must cover 5 to 15 uA of average light together with the chain's offset, so the
plan allows at most 2.0 uA of input-referred offset sigma at every corner. offset_dc finds the
offset as the light at which the output changes sign with the DAC held at code 31, by a DC sweep
of the light from 0 to 25 uA. A positive offset needs a higher code.

Record
------

We ran offset_dc with 300 fixed-seed mismatch samples at typ and at slow_hot, on the sign-off
configuration with one extra row (signoff sim with offset_dc and a 300-sample sigma row). The TIA
is the extracted one.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Mean, uA
     - Sigma, uA
     - Lowest, uA
     - Highest, uA
   * - typ
     - 300
     - -0.12
     - 2.55
     - -8.18
     - 7.76
   * - slow_hot
     - 300
     - 0.41
     - 2.46
     - -6.85
     - 7.72

Both corners miss the plan's 2.0 uA, which leaves the coverage rows short (signoff/pending).

The chain's tails were later given slow loops and EN footers, the TIA an EN switch and the
comparator's clock a gate. None of them carries a differential signal, but every added device
changes the order in which ngspice draws the mismatch, so every sample is a new die. We ran
offset_dc again with 300 samples at typ on commit d91afc5 (`signoff sim signoff/receiver.toml
offset_dc --corner typ --samples 300`): mean -0.38 uA, sigma 2.66 uA, lowest -8.29 uA, highest
6.45 uA. The sigma lies about one standard error of a 300-sample estimate (4 %) above the
2.55 uA of the first run, so we read the spread as unchanged. The coverage rows, with 30 samples,
moved by up to 1.6 uA with the new draw.

Blocks
------

The spread was attributed by switching the kit's mismatch off (mm_ok=0) on every device outside
one block, in throwaway copies of the cells, and running offset_dc with 30 samples at typ on the
schematic. The same seeds were used for every block.

.. list-table::
   :header-rows: 1

   * - Mismatch on
     - Sigma, uA
   * - every block
     - 2.49
   * - TIA with its negcap cell
     - 1.90
   * - offset stage
     - 1.50
   * - LA1
     - 1.32
   * - LA2 and LA3
     - 0.95
   * - buffer
     - 0.25
   * - bias
     - 0.16
   * - DAC
     - 0.03
   * - comparator
     - 0.00

The offset stage and LA1 together give as much as the TIA. Their offsets reach the input divided
by the TIA's 1.2 kOhm, so 1.5 uA is about 1.8 mV at the offset stage's input. The next step is
more area in those two pairs where their poles allow, or more transimpedance in the TIA.

Pedestal
--------

The pedestal of 5 units was placed from the nominal offsets. A 3-unit pedestal, tried to share
the coverage margin between the ends, changed the mismatch draw of every sample, and its coverage
run (30 samples at each corner) gave a sample sigma of 2.6 to 3.1 uA with both ends short. The
records of the coverage row are in doc/attempts.

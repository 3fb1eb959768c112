cayenne-link receiver front end
===============================

cayenne-link is an inductor-less 2.5 Gb/s optical receiver front end on IHP SG13G2. It takes the
photocurrent of an 850 nm photodiode on INP, with a blocked dummy photodiode of the same
capacitance on INN, and drives the input of a SerDes with a differential CML signal. The design
aims at 80 dBΩ of conversion gain from one supply of 1.08 to 1.32 V. A negative-capacitance cell
on the TIA outputs gives the bandwidth without inductors, and a 6-bit current DAC at the TIA input,
set by a StrongARM comparator and a small trim search, replaces the off-chip offset capacitors.

The main figures below come from the run named in the table. Every figure is the worst over the
mismatch samples and the supply and temperature points of its row at that corner.

.. include:: results_summary.rst

Blocks
------

.. code-block:: text

    signal PD ─► INP ─┐                                                          ┌─► OUTP ─► SerDes 100 fF
                      ├─ TIA+negcap ─ offset stage ─ LA1 ─ LA2 ─ LA3 ─ buffer ─┤
    dummy PD  ─► INN ─┘     ▲                                                    └─► OUTN ─► SerDes 100 fF
                            │ DAC sinks k·0.4 uA from INN                              │ rppd low-pass
                            └──────────── trim search (SV) ◄── StrongARM ◄─────────────┘
    pedestal 5·0.4 uA from INP; bias: one cascoded PTAT core with start-up, tail loops in every stage

.. list-table::
   :header-rows: 1

   * - Block
     - Circuit
   * - TIA
     - Fully differential shunt-feedback TIA, an NMOS pair with rppd feedback resistors and PMOS
       load sources, and the cross-coupled negative-capacitance cell on its outputs
   * - DAC
     - 63 binary-weighted NMOS unit sinks of 0.4 uA steered to INN, with a fixed 5-unit pedestal
       on INP
   * - Offset stage, LA1 to LA3
     - Source-coupled NMOS pairs with rppd loads, each tail held by a loop against a replica
   * - Buffer
     - CML pair with rppd loads, driving the SerDes input
   * - Comparator
     - StrongARM latch behind an rppd low-pass from OUTP and OUTN, clocked by TRIM_CLK
   * - Bias
     - One cascoded PTAT core with start-up, feeding every tail and the DAC reference
   * - trim_sar
     - Six-bit sign search over the DAC code in SystemVerilog

Every block is a SPICE subcircuit with the kit's sg13_lv devices, rppd resistors and cap_cmim
capacitors. The TIA with its negcap cell is drawn and extracted. The other blocks are schematics
with estimated wire capacitances.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, one supply for analog and logic
   * - INP
     - in
     - Signal photodiode cathode. The photocurrent is drawn out of the pin.
   * - INN
     - in
     - Blocked dummy photodiode cathode, and the DAC output
   * - OUTP, OUTN
     - out
     - CML to the SerDes, 100 fF a side
   * - EN
     - in
     - Receiver enable. Low turns the bias and every tail off.
   * - TRIM_CLK
     - in
     - Trim and comparator clock, 10 MHz
   * - RST_N
     - in
     - Asynchronous reset of the search to code 0
   * - TRIM_EN
     - in
     - A rising edge starts one search. The code is held afterwards.
   * - TRIM_DONE
     - out
     - High once the code is final
   * - TRIM_CODE[5:0]
     - out
     - The current code, for test

The analog top level carries the logic's pins as CODE5 to CODE0 (from the logic) and CMP (to the
logic).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 105 C
   * - Photodiode on INP and dummy on INN
     - 200 fF each, pad included
   * - Average photocurrent
     - 5 to 15 uA
   * - Signal
     - 2.5 Gb/s NRZ, 20 uA pp for the eye rows, 10 uA pp for the bit error ratio
   * - Load
     - SerDes input of 100 fF on each of OUTP and OUTN
   * - TRIM_CLK
     - 10 MHz

The sign-off corners pair process, passives, supply and temperature as follows. Rows over the
range also run at 1.08 and 1.32 V and at -40 and 105 C at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - res, cap, hbt
     - Supply
     - Temperature
   * - typ
     - tt
     - typical
     - 1.2 V
     - 25 C
   * - slow_hot
     - ss
     - wcs
     - 1.08 V
     - 105 C
   * - slow_cold
     - ss
     - wcs
     - 1.08 V
     - -40 C
   * - fast_cold
     - ff
     - bcs
     - 1.32 V
     - -40 C

Enable and trim sequence
------------------------

The DAC code is found after power-up with the light held at its average, and found again in the
same way after the temperature or the supply has moved. A code held while the temperature moves
over the range does not keep the output offset within the specification's 10 mV.

#. The supply comes up with EN low and RST_N low, which holds code 0.
#. EN and RST_N rise. Every core and tail restarts within 1 us of EN, which the restart row
   holds over the whole range.
#. At least 1 us after EN, with the light at its average, TRIM_EN rises.
#. The logic samples TRIM_EN on a rising edge of TRIM_CLK and starts the search on the next
   rising edge with the MSB trial, but no earlier than the twelfth rising edge after the first
   one that samples EN high.
#. Each rising edge sets one trial bit. The comparator decides on the falling edge 50 ns later,
   and the next rising edge keeps or clears the bit.
#. The sixth rising edge after the start decides the LSB, and TRIM_DONE rises two edges later,
   0.9 to 1.0 us after TRIM_EN at 10 MHz. The code is held until the next rising edge of TRIM_EN
   or until RST_N falls. EN falling before the LSB's edge aborts the search and keeps the last
   finished code.

.. list-table::
   :header-rows: 1

   * - Interval
     - Value
   * - EN rising to TRIM_EN rising
     - at least 1 us
   * - TRIM_CLK
     - 10 MHz, 100 ns period
   * - EN rising to the earliest start
     - the twelfth rising edge after the first that samples EN high, 1.2 to 1.3 us
   * - TRIM_EN rising to the start of the search
     - the second rising edge of TRIM_CLK, 0.1 to 0.2 us, once the wait has passed
   * - Search, start to TRIM_DONE
     - 8 periods of TRIM_CLK, 0.8 us
   * - TRIM_EN rising to TRIM_DONE
     - 0.9 to 1.0 us

The link and trim benches follow this sequence, drawn below not to scale. The supply ramps in
200 ns, EN rises at 250 ns and TRIM_EN at 1.25 us. The logic's wait ends at 1.4 us, the search
runs from 1.5 us, its code is final at 2.1 us and TRIM_DONE rises at 2.3 us. Data start at 2.2 us.

.. code-block:: text

    VDD        __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    EN, RST_N  ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    TRIM_EN    ______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    TRIM_CLK   _/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾
    TRIM_DONE  __________________________________________________/‾‾‾‾‾‾
               0  0.25 us     1.25 us    1.5 us       2.1 us   2.3 us

Power-down
----------

With EN low every core is off, the TIA's core through a switch under R_S and each chain tail
through its EN footer, and the comparator rests in reset whatever TRIM_CLK does. The outputs rest
at VDD. The startup bench holds the supply current (at most 10 uA at typ, at most 250 uA at every
corner over the range, in the dark with TRIM_CLK running), the nodes (within 300 mV of the rails
with 15 uA of light) and the outputs (within 50 mV of VDD). The results table gives the figures.

Supply steps and loops
----------------------

The link bench ends with a second pass of 254 bits while the supply steps by 50 mV with 1 ns edges,
inward from the corner's supply, and returns 35 ns later. The results table gives the eye and the
bit errors of that pass. Each chain stage's tail loop is broken at its tail gate in the chain_loop
bench, and the results table gives the lowest phase margin over the range; the TIA's loop has its
own row.

.. image:: datasheet_supply.png

The figure gives the tail currents of the offset stage, LA1, LA2 and the buffer through the same
step at slow_cold, from one-off runs of the supply_step bench (`make supply-figure`). The dashed
curves are the tails as they landed before their loops were slowed (commit a719343). Both jump by
about 6 to 9 % with the step, because the drain and the gate-drain capacitance move at once. The
landed loops then ring for over 100 ns and undershoot by up to 11 % after the return, while the
slow loops decay without overshoot.

Results
-------

The table gives every row of the sign-off configuration at each corner, with its limit and the
source of its figures. Limits marked "project" are the project's own rows, the others are the
specification's, and a stretch row gates nothing. The sign-off command labels every receiver
figure "schematic" (a fault of the tool, listed in the pending list of the sign-off
configuration), so the source column names the netlist that each bench really simulates:

- extracted TIA: the TIA with its negcap cell from its layout, with a capacitance-only
  extraction.
- schematic chain: the other blocks of the receiver as schematics with estimated wire
  capacitances.
- link, trim and modes transient: the whole receiver with rtl/trim_sar.sv running in Icarus
  through ngspice's d_cosim, the code reaching the DAC switches through kit standard cells.
- .noise estimate: the small-signal noise analysis of the chain at its operating point.
- model: the Python model of the receiver, from block simulations at the same corner.
- RTL in Icarus and ORFS flow: the trim logic's own bench and the kit's stock OpenROAD flow.

.. include:: results_table.rst

Curves
------

Each figure prints the run that made it at its foot, and is redrawn with the tables by
``make datasheet``.

.. figure:: datasheet_gain.png

   Conversion gain from INP to OUTP - OUTN at the four corners (chain_ac, DAC at code 31,
   10 uA average light).

.. figure:: datasheet_eye.png

   Eye of the link transient at typ and at the corner with the smallest eye, folded on one UI
   about the slicing instant (254 bits of PRBS7, 20 uA pp on 10 uA average).

.. figure:: datasheet_offset.png

   Output offset of each mismatch sample before trim (dark, code 0) and after the search at
   10 uA (trim).

.. figure:: datasheet_noise.png

   Input-referred noise density of the chain at the noise row's corner (noise). The solid curve
   is the output noise over the midband gain, which the noise row integrates from 1 MHz to
   20 GHz. The dotted curve refers the same noise through the gain at each frequency.

.. figure:: datasheet_ber.png

   Bit error ratio against the peak-to-peak photocurrent, from the model at each corner.

.. figure:: tia_layout.png

   Layout of the TIA with its negcap cell (``make plot``).

What is not verified
--------------------

The rows below are run in CI but not met. Their best figures stand in the pending list of the
sign-off configuration, with the records of three attempts where they have them in doc/attempts.

- The DAC covers the top of the light range with too little margin at the slow corners,
  -0.87 uA (slow_hot) at mean less 3 sigma of 30 samples in CI. The input-referred offset sigma is about
  2.5 to 2.7 uA at typ and slow_hot against the plan's 1.8 uA (Input-referred offset, section
  Record). The row is recorded as out of reach in the sign-off configuration.
- The bottom of the light range, met before, misses by 0.62 uA (fast_cold) in CI. The devices added
  for the power-down changed every mismatch sample, and the 30-sample statistic moves by about
  1 uA between draws; the spread over 300 samples did not grow.
- A search started while data are received lands 3 steps off at typ and 4 at slow_hot, against
  one step (Mode changes, sections Results and Search during data). Keep the light at its
  average while the search runs, as the specification does. The row is not recorded as out of
  reach, since a search of several microseconds could meet it.

One DAC step at the output meets the project's 6.5 mV on the CI run's 10 mismatch samples and
fails it on other draws of samples (design review, T2).

A row printed as "not run" has no figure in the run named above the table, because that run left
it out.

The crossings of the ranges are run once, outside CI, by ``make crossings`` (Crossings of the
ranges, section Results). Three figures miss there:

- The tails of LA2, the buffer and LA3 sit 17.8, 16.7 and 9.1 mV below V_DS,sat with slow MOS
  and fast passives at 105 C and 1.08 V.
- The TIA's transimpedance is 59.95 dBΩ at the same crossing, against 60 dBΩ.
- One DAC step at the output is 6.64 mV with slow MOS and fast passives at 105 C and 1.32 V,
  without mismatch.

Other limits of what was run:

- The noise row is an estimate from .noise at slow_hot. ngspice has no periodic noise analysis,
  so .noise does not see the noise that the comparator and any other clocked circuit add. Its
  devices are also silent in transient, which makes every eye deterministic.
- The bit error ratio comes from the model alone. The link transient slices 254 bits at each
  corner.
- Only the TIA with its negcap cell is drawn. The other blocks and the wires from the TIA to the
  DAC and the offset stage are schematics with estimated capacitances.
- The offset rows hold 10 fixed-seed mismatch samples at each corner, and the DAC and coverage
  rows 30. They are not a yield figure.
- The mode changes (a search during data and after an EN cycle) run at typ in CI. One run at
  slow_hot is recorded in Mode changes, section Results.
- The chain's peaking row compares the highest gain of the sweep with the gain at 100 MHz. In
  the gain curves of the run printed on the gain figure, the highest gain lies at 10 MHz, the
  low end of the sweep, at every corner, and the gain falls by 1.5 to 2.3 dB from there to 1 GHz
  before its roll-off. The row therefore measures this rise towards low frequencies. The only
  local maximum is a bump of 0.3 dB near 1.3 GHz at slow_cold. No bench sweeps below 10 MHz.
- No bench measures jitter or the horizontal eye, or light above 20 uA pp. Supply rejection is
  shown by a 50 mV step during data at each corner's own supply, not over the whole range.

# cayenne-link

cayenne-link is an inductor-less 2.5 Gb/s optical receiver front end on IHP SG13G2. It takes the
photocurrent of an 850 nm photodiode, with a blocked dummy photodiode on the second input, and
drives a SerDes input with a differential CML signal at 80 dBΩ of conversion gain. A
negative-capacitance cell on the TIA outputs sets the bandwidth without inductors, and a 6-bit
current DAC at the TIA input, set by a StrongARM comparator and a small trim search, replaces the
off-chip offset capacitors.

```
 signal PD ─► INP ─┐                                                          ┌─► OUTP ─► SerDes 100 fF
                   ├─ TIA+negcap ─ offset stage ─ LA1 ─ LA2 ─ LA3 ─ buffer ─┤
 dummy PD  ─► INN ─┘     ▲                                                    └─► OUTN ─► SerDes 100 fF
                         │ DAC sinks k·0.4 uA from INN                              │ rppd low-pass
                         └──────────── trim search (SV) ◄── StrongARM ◄─────────────┘
 pedestal 5·0.4 uA from INP; bias: one cascoded PTAT core with start-up, tail loops in every stage
```

## Results

Every TIA and chain figure below comes from the extracted TIA (C-only extraction of
`build/gds/tia.gds`) inside the schematic chain; blocks other than the TIA are not drawn. The
figures are from the run of `.ci/run` on a clean clone of this project named under "Running it"
(SIGNOFF OPEN for the receiver, SIGNOFF PASS for the TIA). Rows marked "project" are the
project's own rows in `signoff/receiver.toml`; the others are the specification's. Rows over the
range run at 1.08 and 1.32 V and at -40 and 105 C at each corner, and the coverage and trim rows
at the ends of the light range hold mismatch samples as stated. The sign-off command prints
every receiver figure as "schematic", which `signoff/pending` lists as a fault of the tool.

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | Source |
|---|---|---|---|---|---|---|
| TIA transimpedance, dBΩ | ≥ 60 | 61.76 | 61.95 | 62.39 | 61.26 | extracted TIA |
| TIA bandwidth, GHz | ≥ 1.8 (stretch 2.2) | 2.21 | 1.84 | 1.96 | 2.56 | extracted TIA |
| TIA phase margin, lower of DM and CM, deg | ≥ 45 | 84.6 | 99.2 | 76.9 | 77.9 | extracted TIA |
| Conversion gain, dBΩ | ≥ 80 | 82.89 | 82.62 | 81.82 | 82.06 | extracted TIA, schematic chain |
| Gain peaking, dB | ≤ 1.5 | 0.40 | 0.42 | 0.42 | 0.39 | extracted TIA, schematic chain |
| Vertical eye, PRBS7 20 uA pp, mV | ≥ 140 | 231 | 210 | 181 | 224 | extracted TIA, schematic chain, link transient |
| Bit errors in 254 bits | 0 | 0 | 0 | 0 | 0 | extracted TIA, schematic chain, link transient |
| Power, mW | ≤ 30 | 13.6 |  |  |  | extracted TIA, schematic chain, link transient |
| Offset after trim, worst of 10 samples, mV | ≤ 10 | 5.31 | 5.42 | 4.55 | 5.43 | extracted TIA, schematic chain, trim transient |
| Offset before trim, worst of 10 samples, mV | reported | 112 | 107 | 91 | 108 | extracted TIA, schematic chain, trim transient |
| Input-referred noise, uA rms | ≤ 1.0 |  | 0.44 |  |  | extracted TIA, schematic chain, .noise estimate |
| Reference current after a 20 us ramp, uA | ≥ 20 | 38.1 | 45.1 | 24.4 | 33.2 | extracted TIA, schematic chain |
| Conversion gain over the range, lowest, dBΩ | ≥ 80 (project) | 81.39 | 81.82 | 81.82 | 80.51 | extracted TIA, schematic chain |
| TIA bandwidth over the range, lowest, GHz | ≥ 1.8 (project) | 1.99 | 1.84 | 1.84 | 2.13 | extracted TIA |
| One DAC step at the output at 1.32 V, worst of 10 samples, mV | ≤ 6.5 (project) | 7.18 | 6.55 | 6.69 | 7.23 | extracted TIA, schematic chain |
| Largest DAC transition, 3 sigma of 30 samples, steps | ≤ 1.5 (project) | 1.17 | 1.15 | 1.20 | 1.19 | schematic |
| Coverage above 15 uA, mean less 3 sigma of 30 samples, uA | ≥ 0 (project) | 0.57 | -0.42 | 0.72 | 1.56 | extracted TIA, schematic chain |
| Coverage below 5 uA, mean less 3 sigma of 30 samples, uA | ≥ 0 (project) | 1.26 | 1.25 | 1.61 | 1.02 | extracted TIA, schematic chain |
| Offset after trim at 15 uA, worst of 10 samples, mV | ≤ 10 (project) |  | 4.82 |  |  | extracted TIA, schematic chain, trim transient |
| Offset after trim at 5 uA, worst of 10 samples, mV | ≤ 10 (project) |  |  |  | 5.00 | extracted TIA, schematic chain, trim transient |
| Restart after EN over the range, latest, us | ≤ 1 (project) | 0.20 | 0.22 | 0.22 | 0.17 | extracted TIA, schematic chain |
| Tail margin over the range, least, mV | ≥ 50 (project) | 63 | 54 | 54 | 71 | extracted TIA, schematic chain; the negcap tail from a schematic copy |
| Comparator follows ±1 mV over the range | 1 (project) | 1 | 1 | 1 | 1 | schematic |
| Code change of a search during data, steps | ≤ 1 (project) | 3 |  |  |  | extracted TIA, schematic chain, modes transient |
| Code change after an EN cycle in the dark, steps | ≤ 1 (project) | 0 |  |  |  | extracted TIA, schematic chain, modes transient |

The misses (coverage above 15 uA at slow_hot, one DAC step with mismatch, a search during data),
the trim logic's own bench and its flow are listed in `signoff/pending`, which CI prints, with
their best figures and the attempts made. The input-referred offset is recorded in
`doc/offset.rst`, the mode changes in `doc/modes.rst` and the crossings of the ranges in
`doc/crossings.rst`. The model's eye and BER, and its agreement with the transistors, are
recorded in `doc/model.rst`; they were not part of the CI run above.

## TIA layout

![TIA layout](doc/tia_layout.png)

The TIA with its negcap cell covers 2998 µm² (signoff/tia.toml). Its own configuration holds
zero DRC errors in the kit's KLayout deck, an LVS match in Netgen, the C-only extraction and the
TIA's bandwidth alone against 1.8 GHz at the four corners (2.24, 1.86, 1.98 and 2.59 GHz at typ,
slow_hot, slow_cold and fast_cold, from the same CI run). A planted layout fault
(`tests/faults/negcap_gates_uncrossed.patch`) must fail its LVS. In the receiver the wires from
the TIA to the DAC and the offset stage lie outside the layout and keep their estimates in
`cells/rx.sp`.

## Running it

The project needs ngspice 45, Icarus Verilog, KLayout with its Python module, Python 3 (the
packages in requirements.txt, which make installs), the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS
is signed off; SIGNOFF OPEN means that every failing item is on the pending list in
`signoff/pending`.

The main job draws the TIA, builds the trim logic and runs the whole receiver at the typical
corner: power-up, the trim search at 10 uA average light, and 254 bits of PRBS7 at 2.5 Gb/s.

    make link

The tests of the project's own measurement code:

    make test

`make signoff` runs every row at every corner, as CI does (`.ci/run`, which also signs off
`signoff/tia.toml`). A whole `.ci/run` on a clean clone took 2567 s of wall time and 224 CPU
minutes on 8 cores, above the 200 CPU minutes that we aim for; the trim's 60 mismatch
transients take more than half of it. `make crossings` runs the block benches once at the crossings of the ranges,
outside CI, and writes `doc/crossings_table.rst` (see `doc/crossings.rst`).

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one supply for analog and logic |
| INP | in | signal photodiode cathode; photocurrent is drawn out of the pin |
| INN | in | blocked dummy photodiode cathode, and the DAC output |
| OUTP, OUTN | out | CML to the SerDes, 100 fF a side |
| EN | in | receiver enable; low turns the bias and every tail off |
| TRIM_CLK | in | trim and comparator clock, 10 MHz |
| RST_N | in | asynchronous reset of the search, code 0 |
| TRIM_EN | in | a rising edge starts one search; the code is held afterwards |
| TRIM_DONE | out | high once the code is final |
| TRIM_CODE[5:0] | out | the current code |

The analog top level `cells/rx.sp` carries the trim logic's pins as CODE5 to CODE0 (from the
logic) and CMP (to the logic). In the link, trim and modes benches `rtl/trim_sar.sv` runs in
Icarus through ngspice's d_cosim, and its code reaches the DAC switches through kit standard
cells.

## Power-up and trim sequence

1. The supply comes up with EN low and RST_N low, which holds code 0.
2. EN and RST_N rise. Every core and tail restarts within 1 us of EN (at most 0.22 us in the
   restart row over the whole range), and the DAC settles within 0.65 us at slow_hot.
3. With the light held at its average, TRIM_EN rises at least 1 us after EN. The logic samples
   TRIM_EN into one register on a TRIM_CLK edge and starts one edge later, so a search begins
   two clock edges after TRIM_EN.
4. Each rising edge of TRIM_CLK sets one trial bit, the comparator decides on the falling edge,
   and TRIM_DONE rises six clocks after the start. The code is held until the next TRIM_EN edge
   or RST_N.

In the trim and link benches the supply ramps in 200 ns, EN rises at 250 ns, TRIM_EN at 1.25 us,
and the search runs from 1.4 to 2.0 us. A search started while data are received does not land
within one step of a search on the average light (trim_during_data, listed in
`signoff/pending`). With EN low the receiver still draws 0.9 to 2.1 mA over the corners and the
range (startup bench, supply_off_ua). EN turns off the bias and every tail, but the self-biased
TIA core (R_D, the input pair and R_S) has no switch.

## Design notes

- Every block is a hand-written subcircuit in `cells/`, with the reason for each size beside its
  device, and a script in `sizing/` that prints those sizes from the gm/ID tables. The tables in
  `sizing/tables/` are generated by `python3 -m sizing.gmid` from ngspice sweeps at the four
  corners.
- The TIA and its negcap cell are drawn by `layout/tia.py`, a gdstk script that places the kit's
  PCells (generated one at a time in KLayout by `layout/pcell.py`) and wires them. The two halves
  are mirrored about the horizontal axis, the input pair and the negcap pair are interdigitated
  with dummies, and R_F and R_D of both halves are interleaved. `make layout` writes
  `build/gds/tia.gds`, and `make plot` draws `doc/tia_layout.png` from it.
- Magic extracts every finger as its own device, so the negcap tails and their diode use 10 um
  fingers. Finger widths of one mirror must match: the kit's narrow-width terms moved the 8:1
  ratio of 2 um and 10 um fingers by enough to cost 88 mV of tail margin at slow_hot.
- Devices leave `as` and `ad` at zero in the schematics, so the kit's MOS wrapper computes the
  junction areas from `w` and `ng`.
- Inter-block nets in `cells/rx.sp` carry estimated wire capacitances, marked as estimates. The
  TIA's own wiring comes from its extraction.
- The kit draws a 2 nm length mismatch once a device, whatever its width. Matched pairs and the
  TIA's PMOS sources are therefore written as several two-finger devices, the finger groups of
  their layout, and unit cells of the DAC as separate devices.
- One cascoded PTAT core biases everything. Its start-up lifts the core and its cascode gate
  together, so it restarts within 0.22 us of EN. Each chain stage holds its tail with a loop
  against a replica of the stage, and the tail pins take 22 % PTAT/R and 78 % V_GS/R with return
  sinks whose length follows the process. The chain gain stays within 80.5 to 83.0 dBΩ over
  every corner, supply and temperature.
- The DAC has a 40-unit reference on 16 uA and 0.6 um by 16 um units, one switch finger a unit,
  and a 5-unit pedestal on INP that places 5 and 15 uA of light at equal margin.
- The trim and modes benches run at reltol 2e-4, the link bench takes a 1 ns largest step and
  the start-up bench a 100 ns one, to keep CI's time down; doc/failures.rst and the decks give
  the checks behind each. chain_ac, dac_step and
  tia_loop set rshunt = 1e12, without which the operating point with the extracted TIA failed
  at ss, -40 C and 1.32 V.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level `rx.sp` |
| rtl/ | the trim search, `trim_sar.sv` |
| layout/ | the TIA's gdstk script, the PCell generator and the plot script |
| benches/ | ngspice decks, one a figure group, with shared harnesses and the generated PRBS7 stimulus |
| measure/ | PRBS7 stimulus, eye opening and bit errors, TIA loop margin |
| model/ | the receiver model, fitted from block simulations, and its model and agreement benches |
| sizing/ | gm/ID tables of the kit's lv devices and one sizing script a block |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration and table writer of `make crossings` |
| doc/ | design review, design failures, crossings, the layout picture |
| tests/ | pytest tests of the measurement code, with their inputs in tests/cases/ and planted faults in tests/faults/ |

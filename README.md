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
 pedestal 6·0.4 uA from INP; bias: beta-multiplier with start-up, PTAT tails, flat DAC current
```

## Results

RESULTS_TABLE

## Running it

The project needs ngspice 45, Icarus Verilog, Python 3 with numpy and pytest, the IHP SG13G2 kit
under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a `signoff run` whose last
line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the
pending list in `signoff/pending`.

The main job builds the trim logic and runs the whole receiver at the typical corner: power-up,
the trim search at 10 uA average light, and 254 bits of PRBS7 at 2.5 Gb/s.

    make link

The tests of the project's own measurement code:

    make test

`make signoff` runs every row at every corner, as CI does (`.ci/run`).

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
logic) and CMP (to the logic). In the link and trim benches `rtl/trim_sar.sv` runs in Icarus
through ngspice's d_cosim, and its code reaches the DAC switches through kit standard cells.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level `rx.sp` |
| rtl/ | the trim search, `trim_sar.sv` |
| benches/ | ngspice decks, one a figure group, with shared harnesses and the generated PRBS7 stimulus |
| measure/ | PRBS7 stimulus, eye opening and bit errors, TIA loop margin |
| sizing/ | gm/ID tables of the kit's lv devices and one sizing script a block |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures |
| tests/ | pytest tests of the measurement code, with their inputs in tests/cases/ |

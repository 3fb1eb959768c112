* Receiver at a DC supply with the DAC code held by the deck's parameter code,
* 10 uA average light, photodiode capacitances and SerDes loads.

* RECEIVER
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.2
xrx inp inn outp outn en trim_clk cmp cmp_en code5 code4 code3 code2 code1 code0 vdd 0 rx
ren en vdd 1k
cphotodiode inp 0 200f
cdummy inn 0 200f
cserdes_p outp 0 100f
cserdes_n outn 0 100f

.include benches/harness/held_pins.inc

* Link: power-up, trim at the average light, then PRBS7 at 2.5 Gb/s
.include cells/rx.sp
.include benches/harness/trim_logic.inc
.include benches/stimulus/link_prbs7.inc

* SUPPLY RAMP AND SEQUENCE
* TRIM_CLK runs from 100 ns, so the logic sees clock edges while RST_N is low and leaves the
* unknown state; the eleventh and last rising edge at 1.1 us ends the search.
vsupply vdd_source 0 pwl(0 0 200n {vdd})
vreset rst_n_source 0 pwl(0 0 250n 0 250.1n {vdd})
venable trim_en_source 0 pwl(0 0 450n 0 450.1n {vdd})
vclock trim_clk_source 0 pulse(0 {vdd} 100n 100p 100p 50n 100n 11)

.control
save v(outp) v(outn) i(vsupply) v(vdd) v(trim_done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 20p 1305n

* TRIM RESULT
meas tran supply find v(vdd) at=1190n
meas tran done_level find v(trim_done) at=1190n
meas tran bit5 find v(code5) at=1190n
meas tran bit4 find v(code4) at=1190n
meas tran bit3 find v(code3) at=1190n
meas tran bit2 find v(code2) at=1190n
meas tran bit1 find v(code1) at=1190n
meas tran bit0 find v(code0) at=1190n
let half = supply / 2
let code = 32*(bit5 gt half) + 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
let trim_done = done_level gt half
echo "trim_code = $&code"
echo "trim_done = $&trim_done"

* POWER WHILE RECEIVING
let power = -i(vsupply) * v(vdd)
meas tran power_w avg power from=1200n to=1300n
let power_mw = power_w * 1000
echo "power_mw = $&power_mw"

* WAVEFORM FOR THE EYE
let vdiff = v(outp) - v(outn)
wrdata link_out.txt vdiff
.endc
.end

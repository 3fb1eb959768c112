* Link: power-up, trim, then PRBS7 at 2.5 Gb/s, clean and then under a supply step
.include cells/rx.sp
.include benches/harness/trim_logic.inc
.include benches/stimulus/link_prbs7.inc

* SUPPLY RAMP AND SEQUENCE
* The light sits at its average from the start. The supply ramps in 200 ns with EN low, and EN
* rises at 250 ns with RST_N. TRIM_EN follows 1 us after EN. TRIM_CLK runs from 100 ns, so the
* logic sees clock edges while RST_N is low and leaves the unknown state. The first edge to see EN
* high is at 300 ns, the logic waits out the restart until 1.4 us, and the search runs from the
* edge at 1.5 us. Its last decision is at 2.05 us, the code is final at 2.1 us and TRIM_DONE rises
* with the last of the 23 rising edges at 2.3 us. The data follow from 2.2 us.
vsupply vdd_source 0 pwl(0 0 200n {vdd} 2331.6n {vdd} 2332.6n {vdd + supply_step} 2366.6n {vdd + supply_step} 2367.6n {vdd})
venable en_source 0 pwl(0 0 250n 0 250.1n {vdd})
vreset rst_n_source 0 pwl(0 0 250n 0 250.1n {vdd})
vsearch trim_en_source 0 pwl(0 0 1250n 0 1250.1n {vdd})
vclock trim_clk_source 0 pulse(0 {vdd} 100n 1n 1n 49n 100n 23)

* SUPPLY STEP
* The clean pass of 254 bits ends at 2301.6 ns, and the stepped pass runs on to 2403.2 ns. The
* supply steps by 50 mV with 1 ns edges 30 ns into the stepped pass and returns 35 ns later, at
* 2366.6 ns, on the bit of the PRBS7 period after which the eye closed furthest in a run with the
* return 55 ns before the end. 36.6 ns of the pass remain for the recovery. The step goes inward
* so that the supply stays inside 1.08 to 1.32 V, up from 1.08 and 1.2 V and down from 1.32 V.
.param supply_step = {vdd < 1.26 ? 50m : -50m}

.control
* The 1 ns step ceiling holds over the whole 2.3 us run. At typ it gave the same eye, bit errors
* and power as a 100 ps ceiling, which had given a 210.4 mV eye against 212.2 mV with 20 ps.
save v(outp) v(outn) i(vsupply) v(vdd) v(trim_done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 100p 2407n 0 1n

* TRIM RESULT
meas tran supply find v(vdd) at=2390n
meas tran done_level find v(trim_done) at=2390n
meas tran bit5 find v(code5) at=2390n
meas tran bit4 find v(code4) at=2390n
meas tran bit3 find v(code3) at=2390n
meas tran bit2 find v(code2) at=2390n
meas tran bit1 find v(code1) at=2390n
meas tran bit0 find v(code0) at=2390n
let half = supply / 2
let code = 32*(bit5 gt half) + 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
let trim_done = done_level gt half
echo "trim_code = $&code"
echo "trim_done = $&trim_done"

* POWER WHILE RECEIVING
* The power is taken in the clean pass, before the supply step.
let power = -i(vsupply) * v(vdd)
meas tran power_w avg power from=2200n to=2300n
let power_mw = power_w * 1000
echo "power_mw = $&power_mw"

* WAVEFORM FOR THE EYE
let vdiff = v(outp) - v(outn)
wrdata link_out.txt vdiff
.endc
.end

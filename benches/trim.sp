* Trim: power-up dark at code 0, then the search at the average light
.include cells/rx.sp
.include benches/harness/trim_logic.inc

* SUPPLY RAMP AND SEQUENCE
* The supply ramps in 200 ns with EN low, and EN rises at 250 ns with RST_N. TRIM_CLK runs from
* 100 ns, so the logic counts its restart wait from the first edge to see EN high, at 300 ns. The
* comparator fires only inside a search, so the edges before it cost little time. TRIM_EN follows
* 1 us after EN, the search runs from the edge at 1.5 us, its last decision is at 2.05 us, the code
* is final at 2.1 us and TRIM_DONE rises at 2.3 us.
vsupply vdd_source 0 pwl(0 0 200n {vdd})
venable en_source 0 pwl(0 0 250n 0 250.1n {vdd})
vreset rst_n_source 0 pwl(0 0 250n 0 250.1n {vdd})
vsearch trim_en_source 0 pwl(0 0 1250n 0 1250.1n {vdd})
vclock trim_clk_source 0 pulse(0 {vdd} 100n 1n 1n 49n 100n 23)
.param light=10u
ilight inp 0 pwl(0 0 1200n 0 1201n {light})

.control
save v(outp) v(outn) v(vdd) v(trim_done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* The search runs at reltol 2e-4 to save time. At 1e-3 two runs of 60 stopped with the timestep
* too small, and at 5e-4 one, while 2e-4 completed every run. Against 1e-4 the offsets after
* trim moved by under 3 uV at 1e-3, with the same codes. A 5 ns step ceiling in place of 1 ns
* moved them by under 0.1 uV.
option reltol=2e-4
tran 5n 2320n

* BEFORE TRIM, DARK AT CODE 0 AFTER THE RESTART
let vdiff = v(outp) - v(outn)
meas tran before_v avg vdiff from=1150n to=1190n
let offset_before_mv = abs(before_v) * 1000
echo "offset_before_mv = $&offset_before_mv"

* AFTER THE SEARCH
* The code takes its last bit at 2100 ns; the output has settled again by 2160 ns.
meas tran after_v avg vdiff from=2160n to=2195n
let offset_after_mv = abs(after_v) * 1000
echo "offset_after_mv = $&offset_after_mv"

meas tran supply find v(vdd) at=2310n
meas tran done_level find v(trim_done) at=2310n
meas tran bit5 find v(code5) at=2310n
meas tran bit4 find v(code4) at=2310n
meas tran bit3 find v(code3) at=2310n
meas tran bit2 find v(code2) at=2310n
meas tran bit1 find v(code1) at=2310n
meas tran bit0 find v(code0) at=2310n
let half = supply / 2
let code = 32*(bit5 gt half) + 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
let trim_done = done_level gt half
echo "trim_code = $&code"
echo "trim_done = $&trim_done"
.endc
.end

* Mode changes: power-up with the light on, a second search while data runs, and a dark restart
.include cells/rx.sp
.include benches/harness/trim_logic.inc
.include benches/stimulus/modes_prbs7.inc

* SEQUENCE
* The light sits at 10 uA from the start. EN and RST_N rise at 250 ns, TRIM_EN follows 1 us after
* EN, and the logic's restart wait lets the first search start at 1.5 us. Its code is final at
* 2.1 us and TRIM_DONE rises at 2.3 us. PRBS7 data at 20 uA pp run from 2.2 to 3.0 us. TRIM_EN is
* low over the clock edge at 2.2 us, so the logic sees it fall, and the second search runs during
* the data from 2.4 to 3.0 us. At 3.0 us EN falls and the light goes dark, EN rises again at
* 4.0 us in the dark, the light returns at 4.9 us, and a third TRIM_EN at 5.05 us, between clock
* edges and inside the restart wait, starts a search from 5.3 us once the wait ends. TRIM_CLK runs
* from 100 ns to 5.9 us.
vsupply vdd_source 0 pwl(0 0 200n {vdd})
venable en_source 0 pwl(0 0 250n 0 250.1n {vdd} 3000n {vdd} 3000.1n 0 4000n 0 4000.1n {vdd})
vreset rst_n_source 0 pwl(0 0 250n 0 250.1n {vdd})
vsearch trim_en_source 0 pwl(0 0 1250n 0 1250.1n {vdd} 2120n {vdd} 2120.1n 0 2250n 0 2250.1n {vdd}
+ 3020n {vdd} 3020.1n 0 5050n 0 5050.1n {vdd})
vclock trim_clk_source 0 pulse(0 {vdd} 100n 1n 1n 49n 100n 59)
idark inp 0 pwl(0 0 3000n 0 3001n -10u 4900n -10u 4901n 0)

.control
save v(outp) v(outn) v(vdd) v(trim_done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* The bench runs at reltol 2e-4, as the trim bench does.
option reltol=2e-4
tran 1n 6000n

* CODES AT THE END OF EACH SEARCH
* The second search starts at the rising edge at 2.4 us, so the code just after it is its trial
* of the top bit alone.
let half = v(vdd) / 2
let code = 32*(v(code5) gt half) + 16*(v(code4) gt half) + 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)
meas tran code_light_powerup find code at=2190n
meas tran code_second_start find code at=2450n
meas tran code_during_data find code at=3090n
meas tran code_dark_restart find code at=5990n
let data_code_change = abs(code_during_data - code_light_powerup)
let restart_code_change = abs(code_dark_restart - code_light_powerup)
echo "code_light_powerup = $&code_light_powerup"
echo "code_second_start = $&code_second_start"
echo "code_during_data = $&code_during_data"
echo "code_dark_restart = $&code_dark_restart"
echo "data_code_change = $&data_code_change"
echo "restart_code_change = $&restart_code_change"

* OUTPUT OFFSET AFTER THE FIRST AND THE THIRD SEARCH
* The third search is told from a held code by its second trial, 16 or 48, at 5.45 us.
let vdiff = v(outp) - v(outn)
meas tran first_v avg vdiff from=2160n to=2195n
meas tran third_v avg vdiff from=5960n to=5995n
let offset_first_mv = first_v * 1000
let offset_third_mv = third_v * 1000
meas tran code_third_trial find code at=5450n
echo "offset_first_mv = $&offset_first_mv"
echo "offset_third_mv = $&offset_third_mv"
echo "code_third_trial = $&code_third_trial"
.endc
.end

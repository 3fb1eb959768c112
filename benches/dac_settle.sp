* Trim DAC settling after EN rises on a live supply, code 31, as the trim and link benches start
.param vcm=0.7
vsupply vdd 0 pwl(0 0 200n {vdd})
venable en 0 pwl(0 0 250n 0 250.1n {vdd})
xbias vdd 0 en ibp ibn_tia ibn_os ibn_la1 ibn_la2 ibn_la3 ibn_buf iref boost boost bias

* TIA STAND-IN
* The TIA inputs follow the supply ramp up to their common mode, behind about 300 Ohm.
vinp tiap 0 pwl(0 0 200n {vcm})
rinp tiap inp 300
vinn tian 0 pwl(0 0 200n {vcm})
rinn tian inn 300

* CODE 31
* The data inputs come up with the supply through 1 kOhm, the output resistance of a kit cell.
rd5 d5 0 1k
rd4 d4 vdd 1k
rd3 d3 vdd 1k
rd2 d2 vdd 1k
rd1 d1 vdd 1k
rd0 d0 vdd 1k
rdb5 db5 vdd 1k
rdb4 db4 0 1k
rdb3 db3 0 1k
rdb2 db2 0 1k
rdb1 db1 0 1k
rdb0 db0 0 1k
xdac inp inn d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 vdd 0 iref dac

.control
save i(vinn) v(iref)
tran 2n 10u
let sunk_ua = -i(vinn) * 1e6
meas tran final_ua find sunk_ua at=10u
meas tran at_500n_ua find sunk_ua at=750n
meas tran at_1u_ua find sunk_ua at=1250n
* Settled once within a quarter of a step, 0.1 uA, for good, counted from EN
let lower = final_ua - 0.1
meas tran settle when sunk_ua=lower rise=last
let settle_us = settle * 1e6 - 0.25
let error_500n_steps = (at_500n_ua - final_ua) / 0.4
let error_1u_steps = (at_1u_ua - final_ua) / 0.4
echo "final_ua = $&final_ua"
echo "settle_us = $&settle_us"
echo "error_500n_steps = $&error_500n_steps"
echo "error_1u_steps = $&error_1u_steps"
.endc
.end

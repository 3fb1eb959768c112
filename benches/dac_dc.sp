trim DAC static transfer over all 64 codes
* The TIA inputs are stood in for by 0.7 V sources behind 300 Ohm, about the closed-loop input
* resistance. IREF comes from the bias cell itself, because the DAC step over corners follows it.
* The data inputs are levels through 1 kOhm, the output resistance of a kit cell.
.param vcm=0.7
Vdd vdd 0 {vdd}
Xbias vdd 0 vdd ibp ibn_tia ibn_os ibn_la1 ibn_la2 ibn_la3 ibn_buf iref boost boost bias

* TIA STAND-IN
Vinp tiap 0 {vcm}
Rinp tiap inp 300
Vinn tian 0 {vcm}
Rinn tian inn 300

* CODE
* One DC sweep of vcode steps through the codes, and each bit level is taken from it. A sweep
* reuses each solution, where 64 separate operating points took ten times as long.
Vcode code 0 0
Bd0 sd0 0 V = {vdd} * (floor(v(code) + 0.25) - 2 * floor((v(code) + 0.25) / 2))
Bd1 sd1 0 V = {vdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
Bd2 sd2 0 V = {vdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
Bd3 sd3 0 V = {vdd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
Bd4 sd4 0 V = {vdd} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
Bd5 sd5 0 V = {vdd} * (floor((v(code) + 0.25) / 32) - 2 * floor((v(code) + 0.25) / 64))
Bdb0 sdb0 0 V = {vdd} - v(sd0)
Bdb1 sdb1 0 V = {vdd} - v(sd1)
Bdb2 sdb2 0 V = {vdd} - v(sd2)
Bdb3 sdb3 0 V = {vdd} - v(sd3)
Bdb4 sdb4 0 V = {vdd} - v(sd4)
Bdb5 sdb5 0 V = {vdd} - v(sd5)
Rd0 sd0 d0 1k
Rd1 sd1 d1 1k
Rd2 sd2 d2 1k
Rd3 sd3 d3 1k
Rd4 sd4 d4 1k
Rd5 sd5 d5 1k
Rdb0 sdb0 db0 1k
Rdb1 sdb1 db1 1k
Rdb2 sdb2 db2 1k
Rdb3 sdb3 db3 1k
Rdb4 sdb4 db4 1k
Rdb5 sdb5 db5 1k

Xdac inp inn d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 vdd 0 iref dac

.control
save i(Vinn) i(Vinp)
dc Vcode 0 63 1
let sunk = -i(Vinn) * 1e6
let pedestal = -i(Vinp) * 1e6

* TRANSITIONS
* Steps are in units of the nominal step, full scale over 63.
let full_scale_ua = sunk[63] - sunk[0]
let step_ua = full_scale_ua / 63
let lsb_ua = sunk[1] - sunk[0]
let msb_step_ua = sunk[32] - sunk[31]
let code0_ua = sunk[0]
let pedestal_ua = pedestal[0]
let steps = (sunk[1,63] - sunk[0,62]) / step_ua
let max_step_lsb = vecmax(steps)
let min_step_lsb = vecmin(steps)
echo "step_ua = $&step_ua"
echo "full_scale_ua = $&full_scale_ua"
echo "pedestal_ua = $&pedestal_ua"
echo "lsb_ua = $&lsb_ua"
echo "msb_step_ua = $&msb_step_ua"
echo "code0_ua = $&code0_ua"
echo "max_step_lsb = $&max_step_lsb"
echo "min_step_lsb = $&min_step_lsb"
.endc
.end

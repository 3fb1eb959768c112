trim DAC static transfer
* The TIA inputs are stood in for by 0.7 V sources behind 300 Ohm, about the closed-loop input
* resistance. IREF comes from the bias cell itself, because the DAC step over corners follows it.
* The data inputs are DC levels through 1 kOhm, the output resistance of a kit cell.
.param code=0
.param vcm=0.7
Vdd vdd 0 {vdd}
Xbias vdd 0 vdd ibp ibn_tia ibn_os ibn_la1 ibn_la2 ibn_la3 ibn_buf iref bias

* TIA STAND-IN
Vinp tiap 0 {vcm}
Rinp tiap inp 300
Vinn tian 0 {vcm}
Rinn tian inn 300

* CODE
.param b0={code - 2*floor(code/2)}
.param b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16) - 2*floor(code/32)}
.param b5={floor(code/32) - 2*floor(code/64)}
Vd0 sd0 0 {vdd*b0}
Vd1 sd1 0 {vdd*b1}
Vd2 sd2 0 {vdd*b2}
Vd3 sd3 0 {vdd*b3}
Vd4 sd4 0 {vdd*b4}
Vd5 sd5 0 {vdd*b5}
Vdb0 sdb0 0 {vdd*(1-b0)}
Vdb1 sdb1 0 {vdd*(1-b1)}
Vdb2 sdb2 0 {vdd*(1-b2)}
Vdb3 sdb3 0 {vdd*(1-b3)}
Vdb4 sdb4 0 {vdd*(1-b4)}
Vdb5 sdb5 0 {vdd*(1-b5)}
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
foreach value 0 1 31 32 63
  alterparam code=$value
  reset
  op
  let sunk_inn = -i(Vinn)*1e6
  let sunk_inp = -i(Vinp)*1e6
  set inn$value = $&sunk_inn
  set inp$value = $&sunk_inp
end
let full_scale_ua = $inn63 - $inn0
let step_ua = full_scale_ua/63
let lsb_ua = $inn1 - $inn0
let msb_step_ua = $inn32 - $inn31
let code0_ua = $inn0
let pedestal_ua = $inp0
echo "step_ua = $&step_ua"
echo "full_scale_ua = $&full_scale_ua"
echo "pedestal_ua = $&pedestal_ua"
echo "lsb_ua = $&lsb_ua"
echo "msb_step_ua = $&msb_step_ua"
echo "code0_ua = $&code0_ua"
.endc
.end

trim DAC static transfer
* The TIA inputs are stood in for by 0.7 V sources behind 300 Ohm, about the closed-loop input
* resistance. IREF comes from the bias cell itself, because the DAC step over corners follows it.
* The data inputs are DC levels through 1 kOhm, the output resistance of a kit cell.
.param vcm=0.7
Vdd vdd 0 {vdd}
Xbias vdd 0 vdd ibp ibn_tia ibn_os ibn_la1 ibn_la2 ibn_la3 ibn_buf iref bias

* TIA STAND-IN
Vinp tiap 0 {vcm}
Rinp tiap inp 300
Vinn tian 0 {vcm}
Rinn tian inn 300

* CODE
* The control section sets these levels for each code with alter, which needs no reset.
Vd0 sd0 0 0
Vd1 sd1 0 0
Vd2 sd2 0 0
Vd3 sd3 0 0
Vd4 sd4 0 0
Vd5 sd5 0 0
Vdb0 sdb0 0 {vdd}
Vdb1 sdb1 0 {vdd}
Vdb2 sdb2 0 {vdd}
Vdb3 sdb3 0 {vdd}
Vdb4 sdb4 0 {vdd}
Vdb5 sdb5 0 {vdd}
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
save i(Vinn) i(Vinp) v(vdd)

* EVERY CODE
* The sunk currents are kept in a list variable, because each op opens a new plot.
set sunk = ( )
op
let high = v(vdd)
set high = "$&high"
foreach value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let rest = $value
  foreach bit 0 1 2 3 4 5
    let level = $high * (rest - 2 * floor(rest / 2))
    let inverse = $high - level
    alter vd$bit dc = $&level
    alter vdb$bit dc = $&inverse
    let rest = floor(rest / 2)
  end
  op
  let sunk_inn = -i(Vinn)*1e6
  set sunk = ( $sunk $&sunk_inn )
  if $value = 0
    let sunk_inp = -i(Vinp)*1e6
    set pedestal_ua = "$&sunk_inp"
  end
end

* TRANSITIONS
* Steps are in units of the nominal step, full scale over 63.
let full_scale_ua = $sunk[64] - $sunk[1]
let step_ua = full_scale_ua/63
let lsb_ua = $sunk[2] - $sunk[1]
let msb_step_ua = $sunk[33] - $sunk[32]
let code0_ua = $sunk[1]
let pedestal_ua = $pedestal_ua
let max_step_lsb = -1e3
let min_step_lsb = 1e3
let index = 2
while index <= 64
  let previous = index - 1
  let step_lsb = ($sunk[$&index] - $sunk[$&previous]) / step_ua
  if step_lsb > max_step_lsb
    let max_step_lsb = step_lsb
  end
  if step_lsb < min_step_lsb
    let min_step_lsb = step_lsb
  end
  let index = index + 1
end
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

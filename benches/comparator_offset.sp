comparator input offset from a slow ramp
* The differential input ramps from -3 mV to +3 mV over 60 decisions, 0.1 mV a decision, at
* 1.08 V common mode from 100 Ohm. The clock runs at 20 MHz to keep the run short, and the
* 5 ns input filter then lags the ramp by about 10 uV, which is left in the figure.
.param vcm=1.08
.param span=3m
.param tramp=3u
Vdd vdd 0 {vdd}

* CLOCK
Vclk clkin 0 pulse({vdd} 0 25n 100p 100p {25n-100p} 50n)
Xclkinv clk clkin vdd 0 sg13g2_inv_1

* INPUT
Vp sp 0 pwl(0 {vcm-span/2} 50n {vcm-span/2} {50n+tramp} {vcm+span/2})
Vn sn 0 pwl(0 {vcm+span/2} 50n {vcm+span/2} {50n+tramp} {vcm-span/2})
Rp sp inp 100
Rn sn inn 100

Xdut inp inn clk q qb vdd 0 comparator
Xloadq outq q vdd 0 sg13g2_buf_1
Xloadqb outqb qb vdd 0 sg13g2_buf_1

.control
save v(q) v(vdd) v(inp) v(inn)
tran 1n 3.1u
let q_rel = v(q)/v(vdd)
let diff = v(inp) - v(inn)
meas tran tflip when q_rel=0.5 rise=1 td=60n
meas tran vflip find diff at=tflip
let offset_mv = vflip*1e3
echo "offset_mv = $&offset_mv"
.endc
.end

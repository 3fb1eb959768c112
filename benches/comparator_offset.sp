comparator input offset from a slow ramp
* The differential input is held at -20 mV for two decisions, ramps from -3 mV to +3 mV over 60
* decisions (0.1 mV a decision) and ends at +20 mV. It comes from 100 Ohm at the buffer output
* common mode of VDD - 0.12 V. The clock runs at 20 MHz to keep the run short. A flip at the first
* ramp decision or in the +20 mV guard means the offset lies outside the ramp, and the figure
* reads -99 or +99. The 0.2 ns step ceiling avoids a timestep failure on CLK that one typ sample
* met while the latch regenerated.
.param vcm={vdd-0.12}
.param span=3m
.param guard=20m
.param tramp=3u
Vdd vdd 0 {vdd}

* CLOCK
Vclk clkin 0 pulse({vdd} 0 25n 100p 100p {25n-100p} 50n)
Xclkinv clk clkin vdd 0 sg13g2_inv_1

* INPUT
Vp sp 0 pwl(0 {vcm-guard/2} 90n {vcm-guard/2} 100n {vcm-span/2} {100n+tramp} {vcm+span/2} {110n+tramp} {vcm+guard/2})
Vn sn 0 pwl(0 {vcm+guard/2} 90n {vcm+guard/2} 100n {vcm+span/2} {100n+tramp} {vcm-span/2} {110n+tramp} {vcm-guard/2})
Rp sp inp 100
Rn sn inn 100

Xdut inp inn clk q qb vdd 0 comparator
Xloadq outq q vdd 0 sg13g2_buf_1
Xloadqb outqb qb vdd 0 sg13g2_buf_1

.control
save v(q) v(vdd) v(inp) v(inn)
tran 1n 3.3u 0 0.2n
let q_rel = v(q)/v(vdd)
let diff = v(inp) - v(inn)
meas tran tflip when q_rel=0.5 rise=1 td=110n
meas tran vflip find diff at=tflip
let offset_mv = vflip*1e3
if offset_mv le -2.9
  let offset_mv = -99
end
if offset_mv ge 3.0
  let offset_mv = 99
end
echo "offset_mv = $&offset_mv"
.endc
.end

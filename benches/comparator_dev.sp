comparator decision on +1 mV and -1 mV
* The input comes from a 100 Ohm source at VDD - 0.12 V common mode, the buffer output. Q and QB
* each drive a kit buffer, and CLK comes from a kit inverter driven by a 100 ps pulse.
.param vcm={vdd-0.12}
.param step=1m
Vdd vdd 0 {vdd}

* CLOCK
Vclk clkin 0 pulse({vdd} 0 25n 100p 100p {50n-100p} 100n)
Xclkinv clk clkin vdd 0 sg13g2_inv_1

* INPUT
* -1 mV, then +1 mV from 100 ns and -1 mV again from 200 ns, so the decisions at 125 ns and
* 225 ns each flip the latch
Vp sp 0 pwl(0 {vcm-step/2} 100n {vcm-step/2} 100.1n {vcm+step/2} 200n {vcm+step/2} 200.1n {vcm-step/2})
Vn sn 0 pwl(0 {vcm+step/2} 100n {vcm+step/2} 100.1n {vcm-step/2} 200n {vcm-step/2} 200.1n {vcm+step/2})
Rp sp inp 100
Rn sn inn 100

Xdut inp inn clk q qb vdd 0 comparator
Xloadq outq q vdd 0 sg13g2_buf_1
Xloadqb outqb qb vdd 0 sg13g2_buf_1

.control
save v(q) v(qb) v(clk) v(vdd) v(xdut.tail) v(inp) v(inn) v(sp) v(sn)
tran 1n 300n
meas tran qpos find v(q) at=195n
meas tran qbpos find v(qb) at=195n
meas tran qneg find v(q) at=295n
meas tran qbneg find v(qb) at=295n
meas tran supply find v(vdd) at=295n
let q_ok_pos = (qpos gt 0.9*supply) * (qbpos lt 0.1*supply)
let q_ok_neg = (qneg lt 0.1*supply) * (qbneg gt 0.9*supply)
let clk_rel = v(clk)/v(vdd)
let q_rel = v(q)/v(vdd)
let qb_rel = v(qb)/v(vdd)
meas tran tclkpos when clk_rel=0.5 rise=1 td=120n
meas tran tclkneg when clk_rel=0.5 rise=1 td=220n

* RESOLVE TIMES
* A comparator that misses a decision leaves its output still, and its resolve time reads 0.
let tqpos = tclkpos
let tqneg = tclkneg
meas tran tqpos when q_rel=0.5 rise=1 td=120n
meas tran tqneg when qb_rel=0.5 rise=1 td=220n
let resolve_pos_ns = (tqpos - tclkpos)*1e9*q_ok_pos
let resolve_neg_ns = (tqneg - tclkneg)*1e9*q_ok_neg
meas tran tail_v find v(xdut.tail) at=128n

* KICKBACK AT THE INPUT PINS
* The peak is taken over the decision at 125 ns. The residue is what is left of it at the next
* decision, which is what the buffer output carries into that decision.
let kick = (v(inp) - v(inn)) - (v(sp) - v(sn))
let kick_cm = (v(inp) + v(inn) - v(sp) - v(sn))/2
let kick_abs = abs(kick)
meas tran kick_max max kick_abs from=125n to=175n
meas tran kick_cm_min min kick_cm from=125n to=175n
meas tran kick_rest find kick at=224.9n
let kick_peak_mv = kick_max*1e3
let kick_cm_mv = kick_cm_min*1e3
let kick_settled_uv = kick_rest*1e6
let decisions_ok = q_ok_pos * q_ok_neg
echo "q_ok_pos = $&q_ok_pos"
echo "q_ok_neg = $&q_ok_neg"
echo "decisions_ok = $&decisions_ok"
echo "resolve_pos_ns = $&resolve_pos_ns"
echo "resolve_neg_ns = $&resolve_neg_ns"
echo "tail_v = $&tail_v"
echo "kick_peak_mv = $&kick_peak_mv"
echo "kick_cm_mv = $&kick_cm_mv"
echo "kick_settled_uv = $&kick_settled_uv"
.endc
.end

* Loops of the chain, each broken at one node by Tian's probe, DAC at code 31
.include cells/rx.sp
.include benches/harness/held_pins.inc
.param code=31

* RECEIVER WITH ITS LOOPS OPEN
* The surroundings are those of the fixed-code harness. rx_core brings each stage's bias node and
* tail gate out apart, and the TIA sink amplifier's output and its cascode's gate, and the probes
* below join them again.
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.2
xrx inp inn outp outn en trim_clk cmp cmp_en code5 code4 code3 code2 code1 code0 vdd 0
+ ib_os gate_os ib_la1 gate_la1 ib_la2 gate_la2 ib_la3 gate_la3 ib_buf gate_buf boost boost_gate rx_core
ren en vdd 1k
cphotodiode inp 0 200f
cdummy inn 0 200f
cserdes_p outp 0 100f
cserdes_n outn 0 100f
ilight inp 0 dc 10u

* LOOP BREAKS
* A voltage probe in series from each gate to the node that drives it and a current probe into the
* gate; both are zero at DC, so every loop keeps the operating point of the closed chain.
vprobe_os gate_os ib_os dc 0 ac 0
vprobe_la1 gate_la1 ib_la1 dc 0 ac 0
vprobe_la2 gate_la2 ib_la2 dc 0 ac 0
vprobe_la3 gate_la3 ib_la3 dc 0 ac 0
vprobe_buf gate_buf ib_buf dc 0 ac 0
vprobe_sink boost_gate boost dc 0 ac 0
iprobe_os 0 gate_os dc 0 ac 0
iprobe_la1 0 gate_la1 dc 0 ac 0
iprobe_la2 0 gate_la2 dc 0 ac 0
iprobe_la3 0 gate_la3 dc 0 ac 0
iprobe_buf 0 gate_buf dc 0 ac 0
iprobe_sink 0 boost_gate dc 0 ac 0

.control
save v(gate_os) v(ib_os) v(gate_la1) v(ib_la1) v(gate_la2) v(ib_la2) v(gate_la3) v(ib_la3)
+ v(gate_buf) v(ib_buf) v(boost_gate) v(boost)
+ i(vprobe_os) i(vprobe_la1) i(vprobe_la2) i(vprobe_la3) i(vprobe_buf) i(vprobe_sink)
option rshunt=1e12
op

* TIAN'S PROBE ON EACH LOOP
* Two sweeps a loop, the voltage probe and then the current probe, with the other loops closed.
* The sweeps make the plots ac1 to ac12 in this order.
alter vprobe_os acmag = 1
ac dec 10 1e3 1e9
let tv_os = -v(ib_os)/v(gate_os)
alter vprobe_os acmag = 0
alter iprobe_os acmag = 1
ac dec 10 1e3 1e9
let ip_os = i(vprobe_os)
let ti_os = ip_os/(1-ip_os)
alter iprobe_os acmag = 0

alter vprobe_la1 acmag = 1
ac dec 10 1e3 1e9
let tv_la1 = -v(ib_la1)/v(gate_la1)
alter vprobe_la1 acmag = 0
alter iprobe_la1 acmag = 1
ac dec 10 1e3 1e9
let ip_la1 = i(vprobe_la1)
let ti_la1 = ip_la1/(1-ip_la1)
alter iprobe_la1 acmag = 0

alter vprobe_la2 acmag = 1
ac dec 10 1e3 1e9
let tv_la2 = -v(ib_la2)/v(gate_la2)
alter vprobe_la2 acmag = 0
alter iprobe_la2 acmag = 1
ac dec 10 1e3 1e9
let ip_la2 = i(vprobe_la2)
let ti_la2 = ip_la2/(1-ip_la2)
alter iprobe_la2 acmag = 0

alter vprobe_la3 acmag = 1
ac dec 10 1e3 1e9
let tv_la3 = -v(ib_la3)/v(gate_la3)
alter vprobe_la3 acmag = 0
alter iprobe_la3 acmag = 1
ac dec 10 1e3 1e9
let ip_la3 = i(vprobe_la3)
let ti_la3 = ip_la3/(1-ip_la3)
alter iprobe_la3 acmag = 0

alter vprobe_buf acmag = 1
ac dec 10 1e3 1e9
let tv_buf = -v(ib_buf)/v(gate_buf)
alter vprobe_buf acmag = 0
alter iprobe_buf acmag = 1
ac dec 10 1e3 1e9
let ip_buf = i(vprobe_buf)
let ti_buf = ip_buf/(1-ip_buf)
alter iprobe_buf acmag = 0

alter vprobe_sink acmag = 1
ac dec 10 1e3 1e9
let tv_sink = -v(boost)/v(boost_gate)
alter vprobe_sink acmag = 0
alter iprobe_sink acmag = 1
ac dec 10 1e3 1e9
let ip_sink = i(vprobe_sink)
let ti_sink = ip_sink/(1-ip_sink)
alter iprobe_sink acmag = 0

* TIAN COMBINATION
* 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
let t_os = (ac1.tv_os*ac2.ti_os-1)/(ac1.tv_os+ac2.ti_os+2)
let t_os_re = real(t_os)
let t_os_im = imag(t_os)
let t_la1 = (ac3.tv_la1*ac4.ti_la1-1)/(ac3.tv_la1+ac4.ti_la1+2)
let t_la1_re = real(t_la1)
let t_la1_im = imag(t_la1)
let t_la2 = (ac5.tv_la2*ac6.ti_la2-1)/(ac5.tv_la2+ac6.ti_la2+2)
let t_la2_re = real(t_la2)
let t_la2_im = imag(t_la2)
let t_la3 = (ac7.tv_la3*ac8.ti_la3-1)/(ac7.tv_la3+ac8.ti_la3+2)
let t_la3_re = real(t_la3)
let t_la3_im = imag(t_la3)
let t_buf = (ac9.tv_buf*ac10.ti_buf-1)/(ac9.tv_buf+ac10.ti_buf+2)
let t_buf_re = real(t_buf)
let t_buf_im = imag(t_buf)
let t_sink = (ac11.tv_sink*ac12.ti_sink-1)/(ac11.tv_sink+ac12.ti_sink+2)
let t_sink_re = real(t_sink)
let t_sink_im = imag(t_sink)
let freq = real(frequency)
set wr_singlescale
set wr_vecnames
wrdata chain_loop.txt freq t_os_re t_os_im t_la1_re t_la1_im t_la2_re t_la2_im t_la3_re t_la3_im t_buf_re t_buf_im t_sink_re t_sink_im
.endc
.end

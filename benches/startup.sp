* Start-up of the whole receiver under a 20 us supply ramp, then an EN cycle on the live supply
.include cells/rx.sp

* SUPPLY RAMP
vsupply vdd_source 0 pwl(0 0 20u {vdd})
rsupply vdd_source vdd 0.2

* ENABLE
* EN follows the ramp, falls at 25 us for 2 us and rises again with 10 ns edges.
venable en_source 0 pwl(0 0 20u {vdd} 25u {vdd} 25.01u 0 27u 0 27.01u {vdd})
renable en_source en 1k

* POWER-DOWN STIMULUS
* While EN is low TRIM_CLK runs and CMP_EN is held high, as a search left running would hold it,
* so that EN alone must rest the comparator. The light is dark until 26 us and then 15 uA, the
* top of the light range, through the rest of EN low and the restart.
* The clock drives the pin directly. Through 50 Ohm, the run at typ, 105 C and 1.32 V stopped with
* the timestep too small as EN rose at 27 us.
vclock trim_clk 0 pulse(0 {vdd} 25.05u 1n 1n 49n 100n 19)
rcompare cmp_en vdd 1k
ilight inp 0 pwl(0 0 26u 0 26.001u 15u)

* RECEIVER
xrx inp inn outp outn en trim_clk cmp cmp_en code5 code4 code3 code2 code1 code0 vdd 0 rx
cphotodiode inp 0 200f
cdummy inn 0 200f
cserdes_p outp 0 100f
cserdes_n outn 0 100f

* CODE AT ITS RESET STATE
rcode5 code5 0 1k
rcode4 code4 0 1k
rcode3 code3 0 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k

.control
save v(vdd) v(en) i(vsupply) v(inp) v(inn) v(outp) v(outn)
+ v(xrx.xcore.tiap) v(xrx.xcore.tian) v(xrx.xcore.osp) v(xrx.xcore.osn) v(xrx.xcore.la1p) v(xrx.xcore.la1n)
+ v(xrx.xcore.la2p) v(xrx.xcore.la2n) v(xrx.xcore.la3p) v(xrx.xcore.la3n)
+ @n.xrx.xcore.xbias.xmg1.nsg13_lv_nmos[ids] @n.xrx.xcore.xbias.xmgs.nsg13_lv_nmos[ids]
+ @n.xrx.xcore.xbias.xmq.nsg13_lv_pmos[ids] @n.xrx.xcore.xbias.xmrf.nsg13_lv_nmos[ids]
+ @n.xrx.xcore.xoffset.xmt.nsg13_lv_nmos[ids] @n.xrx.xcore.xla1.xmt.nsg13_lv_nmos[ids]
+ @n.xrx.xcore.xla2.xmt.nsg13_lv_nmos[ids] @n.xrx.xcore.xla3.xmt.nsg13_lv_nmos[ids]
+ @n.xrx.xcore.xbuffer.xmt.nsg13_lv_nmos[ids]
+ @n.xrx.xcore.xbias.xmtnq.nsg13_lv_pmos[ids] @n.xrx.xcore.xbias.xmtiac.nsg13_lv_nmos[ids]
+ @n.xrx.xcore.xdac.xmref.nsg13_lv_nmos[ids]
* A 100 ns largest step, against 20 ns, gave the same reference current and restart times to
* 0.1 ns at typ in about half the time.
tran 20n 29u 0 100n

* REFERENCE CURRENT 5 US AFTER THE RAMP
meas tran core_a find @n.xrx.xcore.xbias.xmg1.nsg13_lv_nmos[ids] at=25u
let iref_ua = core_a * 1e6
echo "iref_ua = $&iref_ua"
meas tran supply_a find i(vsupply) at=25u
let supply_ma = -supply_a * 1000
echo "supply_ma = $&supply_ma"

* EN LOW
* The supply current is read in the dark with TRIM_CLK running, averaged over two clock periods.
meas tran supply_off_a avg i(vsupply) from=25.7u to=25.9u
let supply_off_ua = -supply_off_a * 1e6
echo "supply_off_ua = $&supply_off_ua"

* Both outputs rest at VDD through their loads, dark and with 15 uA of light.
let output_drop = v(vdd) - v(outp)
meas tran drop_p max output_drop from=25.5u to=26.99u
let output_drop = v(vdd) - v(outn)
meas tran drop_n max output_drop from=25.5u to=26.99u
let output_rest_mv = 1000 * max(drop_p, drop_n)
echo "output_rest_mv = $&output_rest_mv"

* No signal node leaves the rails with EN low and 15 uA of light. The figure is the furthest
* that any node comes outside VSS or VDD, negative while every node stays inside.
let rail_excursion_mv = -10000
foreach node inp inn outp outn xrx.xcore.tiap xrx.xcore.tian xrx.xcore.osp xrx.xcore.osn xrx.xcore.la1p xrx.xcore.la1n xrx.xcore.la2p xrx.xcore.la2n xrx.xcore.la3p xrx.xcore.la3n
  let above = v($node) - v(vdd)
  meas tran high max above from=26.01u to=26.99u
  meas tran low min v($node) from=26.01u to=26.99u
  let excursion = 1000 * max(high, -low)
  if excursion gt rail_excursion_mv
    let rail_excursion_mv = excursion
  end
end
echo "rail_excursion_mv = $&rail_excursion_mv"

* RESTART AFTER EN RISES
* Each current must come back to 90 % of its value before EN fell. restart_us is the latest of
* the cores (PTAT core, its cascode gates and the V_GS/R branch), restart_outputs_us the latest of
* the chain tails and the TIA and DAC bias currents.
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran enable_at when v(en)=half rise=1 from=26u
let core = abs(@n.xrx.xcore.xbias.xmg1.nsg13_lv_nmos[ids])
let shield = abs(@n.xrx.xcore.xbias.xmgs.nsg13_lv_nmos[ids])
let roof = abs(@n.xrx.xcore.xbias.xmrf.nsg13_lv_nmos[ids])
let flat = abs(@n.xrx.xcore.xbias.xmq.nsg13_lv_pmos[ids])
let offset_tail = abs(@n.xrx.xcore.xoffset.xmt.nsg13_lv_nmos[ids])
let la1_tail = abs(@n.xrx.xcore.xla1.xmt.nsg13_lv_nmos[ids])
let la2_tail = abs(@n.xrx.xcore.xla2.xmt.nsg13_lv_nmos[ids])
let la3_tail = abs(@n.xrx.xcore.xla3.xmt.nsg13_lv_nmos[ids])
let buffer_tail = abs(@n.xrx.xcore.xbuffer.xmt.nsg13_lv_nmos[ids])
let negcap_bias = abs(@n.xrx.xcore.xbias.xmtnq.nsg13_lv_pmos[ids])
let load_bias = abs(@n.xrx.xcore.xbias.xmtiac.nsg13_lv_nmos[ids])
let dac_bias = abs(@n.xrx.xcore.xdac.xmref.nsg13_lv_nmos[ids])
let restart_us = 0
foreach name core shield roof flat
  meas tran before find {$name} at=24.9u
  let target = 0.9 * before
  meas tran back_at when {$name}=target rise=1 from=27u
  let delay_us = (back_at - enable_at) * 1e6
  echo "restart_{$name}_us = $&delay_us"
  if delay_us gt restart_us
    let restart_us = delay_us
  end
end
let restart_outputs_us = 0
foreach name offset_tail la1_tail la2_tail la3_tail buffer_tail negcap_bias load_bias dac_bias
  meas tran before find {$name} at=24.9u
  let target = 0.9 * before
  meas tran back_at when {$name}=target rise=1 from=27u
  let delay_us = (back_at - enable_at) * 1e6
  echo "restart_{$name}_us = $&delay_us"
  if delay_us gt restart_outputs_us
    let restart_outputs_us = delay_us
  end
end
echo "restart_us = $&restart_us"
echo "restart_outputs_us = $&restart_outputs_us"
.endc
.end

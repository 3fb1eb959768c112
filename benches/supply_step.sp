* Chain tail currents through a 50 mV supply step, receiver at a fixed code
.include cells/rx.sp
.include benches/harness/fixed_code.inc
.param code=31
ilight inp 0 dc 10u

* SUPPLY STEP
* 50 mV inward from the corner's supply with 1 ns edges, held for 35 ns, as in the link bench.
.param supply_step = {vdd < 1.26 ? 50m : -50m}
.csparam supply_before = {vdd}
.csparam supply_stepped = {vdd + supply_step}

.control
option rshunt=1e12
alter vsupply pwl = [ 0 $&supply_before 20n $&supply_before 21n $&supply_stepped 56n $&supply_stepped 57n $&supply_before 200n $&supply_before ]
save v(vdd) @n.xrx.xcore.xoffset.xmt.nsg13_lv_nmos[ids] @n.xrx.xcore.xla1.xmt.nsg13_lv_nmos[ids]
+ @n.xrx.xcore.xla2.xmt.nsg13_lv_nmos[ids] @n.xrx.xcore.xla3.xmt.nsg13_lv_nmos[ids]
+ @n.xrx.xcore.xbuffer.xmt.nsg13_lv_nmos[ids]
tran 0.1n 200n 0 0.2n

* TAIL CURRENTS AGAINST THEIR VALUES BEFORE THE STEP
let supply = v(vdd)
let offset = @n.xrx.xcore.xoffset.xmt.nsg13_lv_nmos[ids]
let la1 = @n.xrx.xcore.xla1.xmt.nsg13_lv_nmos[ids]
let la2 = @n.xrx.xcore.xla2.xmt.nsg13_lv_nmos[ids]
let la3 = @n.xrx.xcore.xla3.xmt.nsg13_lv_nmos[ids]
let buffer = @n.xrx.xcore.xbuffer.xmt.nsg13_lv_nmos[ids]
let largest_pct = 0
foreach tail offset la1 la2 la3 buffer
  meas tran before find {$tail} at=19n
  let change = 100 * ({$tail} / before - 1)
  let {$tail}_pct = change
  meas tran high max change from=20n to=200n
  meas tran low min change from=20n to=200n
  if high gt largest_pct
    let largest_pct = high
  end
  if -low gt largest_pct
    let largest_pct = -low
  end
end
echo "tail_step_pct = $&largest_pct"
set wr_singlescale
set wr_vecnames
wrdata supply_step.txt supply offset_pct la1_pct la2_pct la3_pct buffer_pct
.endc
.end

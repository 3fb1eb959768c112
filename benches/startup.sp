* Start-up of the whole receiver under a 20 us supply ramp, dark, logic held in reset
.include cells/rx.sp

* SUPPLY RAMP
vsupply vdd_source 0 pwl(0 0 20u {vdd})
rsupply vdd_source vdd 0.2

* RECEIVER
xrx inp inn outp outn en trim_clk cmp code5 code4 code3 code2 code1 code0 vdd 0 rx
ren en vdd 1k
cphotodiode inp 0 200f
cdummy inn 0 200f
cserdes_p outp 0 100f
cserdes_n outn 0 100f

* LOGIC PINS AT THEIR RESET STATE
rclock trim_clk 0 1k
rcode5 code5 0 1k
rcode4 code4 0 1k
rcode3 code3 0 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k

.control
save v(vdd) i(vsupply) @n.xrx.xbias.xm1.nsg13_lv_nmos[ids] @n.xrx.xbias.xmg1.nsg13_lv_nmos[ids]
tran 20n 25u

* REFERENCE CURRENTS 5 US AFTER THE RAMP
* Each of the two beta-multiplier cores has its own zero-current state, so the lower one counts.
meas tran core_tia find @n.xrx.xbias.xm1.nsg13_lv_nmos[ids] at=25u
meas tran core_chain find @n.xrx.xbias.xmg1.nsg13_lv_nmos[ids] at=25u
let iref_tia_ua = core_tia * 1e6
let iref_chain_ua = core_chain * 1e6
let iref_ua = iref_tia_ua
if iref_chain_ua lt iref_ua
  let iref_ua = iref_chain_ua
end
echo "iref_tia_ua = $&iref_tia_ua"
echo "iref_chain_ua = $&iref_chain_ua"
echo "iref_ua = $&iref_ua"
meas tran supply_a find i(vsupply) at=25u
let supply_ma = -supply_a * 1000
echo "supply_ma = $&supply_ma"
.endc
.end

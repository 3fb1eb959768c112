* Tail margins and pair gm/ID of the whole receiver at 10 uA average light, DAC at code 31
.include cells/rx.sp
.include benches/harness/fixed_code.inc
.param code=31
ilight inp 0 dc 10u

.control
op

* TAIL MARGINS, V_DS - V_DS,SAT
let offset_tail_mv = (v(xrx.xoffset.tail) - @n.xrx.xoffset.xmt.nsg13_lv_nmos[vdss]) * 1000
let la1_tail_mv = (v(xrx.xla1.tail) - @n.xrx.xla1.xmt.nsg13_lv_nmos[vdss]) * 1000
let la2_tail_mv = (v(xrx.xla2.tail) - @n.xrx.xla2.xmt.nsg13_lv_nmos[vdss]) * 1000
let la3_tail_mv = (v(xrx.xla3.tail) - @n.xrx.xla3.xmt.nsg13_lv_nmos[vdss]) * 1000
let buffer_tail_mv = (v(xrx.xbuffer.tail) - @n.xrx.xbuffer.xmt.nsg13_lv_nmos[vdss]) * 1000
let negcap_tail_mv = (v(xrx.xtia.xnc.sn) - @n.xrx.xtia.xnc.xmtn.nsg13_lv_nmos[vdss]) * 1000
let tia_load_mv = (v(vdd) - v(xrx.tian) - abs(@n.xrx.xtia.xmlna.nsg13_lv_pmos[vdss])) * 1000
echo "offset_tail_mv = $&offset_tail_mv"
echo "la1_tail_mv = $&la1_tail_mv"
echo "la2_tail_mv = $&la2_tail_mv"
echo "la3_tail_mv = $&la3_tail_mv"
echo "buffer_tail_mv = $&buffer_tail_mv"
echo "negcap_tail_mv = $&negcap_tail_mv"
echo "tia_load_mv = $&tia_load_mv"

* PAIR GM/ID
let tia_gmid = @n.xrx.xtia.xm2a.nsg13_lv_nmos[gm] / @n.xrx.xtia.xm2a.nsg13_lv_nmos[ids]
let offset_gmid = @n.xrx.xoffset.xm1a.nsg13_lv_nmos[gm] / @n.xrx.xoffset.xm1a.nsg13_lv_nmos[ids]
let la1_gmid = @n.xrx.xla1.xm1a.nsg13_lv_nmos[gm] / @n.xrx.xla1.xm1a.nsg13_lv_nmos[ids]
let la2_gmid = @n.xrx.xla2.xm1a.nsg13_lv_nmos[gm] / @n.xrx.xla2.xm1a.nsg13_lv_nmos[ids]
let la3_gmid = @n.xrx.xla3.xm1a.nsg13_lv_nmos[gm] / @n.xrx.xla3.xm1a.nsg13_lv_nmos[ids]
let buffer_gmid = @n.xrx.xbuffer.xm1a.nsg13_lv_nmos[gm] / @n.xrx.xbuffer.xm1a.nsg13_lv_nmos[ids]
echo "tia_gmid = $&tia_gmid"
echo "offset_gmid = $&offset_gmid"
echo "la1_gmid = $&la1_gmid"
echo "la2_gmid = $&la2_gmid"
echo "la3_gmid = $&la3_gmid"
echo "buffer_gmid = $&buffer_gmid"

* COMMON MODES
let tia_cm = (v(xrx.tiap) + v(xrx.tian)) / 2
let la3_drop = v(vdd) - (v(xrx.la3p) + v(xrx.la3n)) / 2
let output_cm = (v(outp) + v(outn)) / 2
let supply_ma = -i(vsupply) * 1000
echo "tia_cm = $&tia_cm"
echo "la3_drop = $&la3_drop"
echo "output_cm = $&output_cm"
echo "supply_ma = $&supply_ma"
.endc
.end

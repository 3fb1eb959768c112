* Tail margins, bias currents and pair gm/ID of the whole receiver at 10 uA average light, DAC at code 31
.include cells/rx.sp
.include benches/harness/fixed_code.inc
.param code=31
ilight inp 0 dc 10u

* NEGCAP REPLICA
* Devices inside the extracted TIA are renumbered, so the negcap tail's V_DS,sat is read from a
* schematic copy of the cell held at the TIA's output and bias voltages by ideal sources.
ereplica_p replica_outp 0 xrx.xcore.tiap 0 1
ereplica_n replica_outn 0 xrx.xcore.tian 0 1
ereplica_bias replica_ibn 0 xrx.xcore.ibn_tia 0 1
xreplica replica_outp replica_outn 0 replica_ibn negcap

.control
op

* TAIL MARGINS, V_DS - V_DS,SAT
let offset_tail_mv = (v(xrx.xcore.xoffset.tail) - v(xrx.xcore.xoffset.foot) - @n.xrx.xcore.xoffset.xmt.nsg13_lv_nmos[vdss]) * 1000
let la1_tail_mv = (v(xrx.xcore.xla1.tail) - v(xrx.xcore.xla1.foot) - @n.xrx.xcore.xla1.xmt.nsg13_lv_nmos[vdss]) * 1000
let la2_tail_mv = (v(xrx.xcore.xla2.tail) - v(xrx.xcore.xla2.foot) - @n.xrx.xcore.xla2.xmt.nsg13_lv_nmos[vdss]) * 1000
let la3_tail_mv = (v(xrx.xcore.xla3.tail) - v(xrx.xcore.xla3.foot) - @n.xrx.xcore.xla3.xmt.nsg13_lv_nmos[vdss]) * 1000
let buffer_tail_mv = (v(xrx.xcore.xbuffer.tail) - v(xrx.xcore.xbuffer.foot) - @n.xrx.xcore.xbuffer.xmt.nsg13_lv_nmos[vdss]) * 1000
let negcap_tail_mv = (v(xreplica.sn) - @n.xreplica.xmtn.nsg13_lv_nmos[vdss]) * 1000
echo "offset_tail_mv = $&offset_tail_mv"
echo "la1_tail_mv = $&la1_tail_mv"
echo "la2_tail_mv = $&la2_tail_mv"
echo "la3_tail_mv = $&la3_tail_mv"
echo "buffer_tail_mv = $&buffer_tail_mv"
echo "negcap_tail_mv = $&negcap_tail_mv"

* LEAST TAIL MARGIN
let tail_margin_mv = offset_tail_mv
foreach tail la1_tail_mv la2_tail_mv la3_tail_mv buffer_tail_mv negcap_tail_mv
  if $tail lt tail_margin_mv
    let tail_margin_mv = $tail
  end
end
echo "tail_margin_mv = $&tail_margin_mv"

* TAIL REGULATION MARGINS
* The replica of each stage (replica tail and pair) and its return mirror (PMOS mirror and its
* cascode) must stay saturated, so the lower margin of each group is listed. The sink on the tail
* gate is left out: its drain sits at about its own gate voltage, as its diode's does.
let offset_replica_mv = (v(xrx.xcore.xoffset.replica) - v(xrx.xcore.xoffset.replica_foot) - @n.xrx.xcore.xoffset.xmrt.nsg13_lv_nmos[vdss]) * 1000
let pair_mv = (v(xrx.xcore.xoffset.rdrain) - v(xrx.xcore.xoffset.replica) - @n.xrx.xcore.xoffset.xmra.nsg13_lv_nmos[vdss]) * 1000
if pair_mv lt offset_replica_mv
  let offset_replica_mv = pair_mv
end
let offset_return_mv = (v(vdd) - v(xrx.xcore.xoffset.middle) - abs(@n.xrx.xcore.xoffset.xmpm.nsg13_lv_pmos[vdss])) * 1000
let cascode_mv = (v(xrx.xcore.xoffset.middle) - v(xrx.xcore.xoffset.return) - abs(@n.xrx.xcore.xoffset.xmpc.nsg13_lv_pmos[vdss])) * 1000
if cascode_mv lt offset_return_mv
  let offset_return_mv = cascode_mv
end
let la1_replica_mv = (v(xrx.xcore.xla1.replica) - v(xrx.xcore.xla1.replica_foot) - @n.xrx.xcore.xla1.xmrt.nsg13_lv_nmos[vdss]) * 1000
let pair_mv = (v(xrx.xcore.xla1.rdrain) - v(xrx.xcore.xla1.replica) - @n.xrx.xcore.xla1.xmra.nsg13_lv_nmos[vdss]) * 1000
if pair_mv lt la1_replica_mv
  let la1_replica_mv = pair_mv
end
let la1_return_mv = (v(vdd) - v(xrx.xcore.xla1.middle) - abs(@n.xrx.xcore.xla1.xmpm.nsg13_lv_pmos[vdss])) * 1000
let cascode_mv = (v(xrx.xcore.xla1.middle) - v(xrx.xcore.xla1.return) - abs(@n.xrx.xcore.xla1.xmpc.nsg13_lv_pmos[vdss])) * 1000
if cascode_mv lt la1_return_mv
  let la1_return_mv = cascode_mv
end
let la2_replica_mv = (v(xrx.xcore.xla2.replica) - v(xrx.xcore.xla2.replica_foot) - @n.xrx.xcore.xla2.xmrt.nsg13_lv_nmos[vdss]) * 1000
let pair_mv = (v(xrx.xcore.xla2.rdrain) - v(xrx.xcore.xla2.replica) - @n.xrx.xcore.xla2.xmra.nsg13_lv_nmos[vdss]) * 1000
if pair_mv lt la2_replica_mv
  let la2_replica_mv = pair_mv
end
let la2_return_mv = (v(vdd) - v(xrx.xcore.xla2.middle) - abs(@n.xrx.xcore.xla2.xmpm.nsg13_lv_pmos[vdss])) * 1000
let cascode_mv = (v(xrx.xcore.xla2.middle) - v(xrx.xcore.xla2.return) - abs(@n.xrx.xcore.xla2.xmpc.nsg13_lv_pmos[vdss])) * 1000
if cascode_mv lt la2_return_mv
  let la2_return_mv = cascode_mv
end
let la3_replica_mv = (v(xrx.xcore.xla3.replica) - v(xrx.xcore.xla3.replica_foot) - @n.xrx.xcore.xla3.xmrt.nsg13_lv_nmos[vdss]) * 1000
let pair_mv = (v(xrx.xcore.xla3.rdrain) - v(xrx.xcore.xla3.replica) - @n.xrx.xcore.xla3.xmra.nsg13_lv_nmos[vdss]) * 1000
if pair_mv lt la3_replica_mv
  let la3_replica_mv = pair_mv
end
let la3_return_mv = (v(vdd) - v(xrx.xcore.xla3.middle) - abs(@n.xrx.xcore.xla3.xmpm.nsg13_lv_pmos[vdss])) * 1000
let cascode_mv = (v(xrx.xcore.xla3.middle) - v(xrx.xcore.xla3.return) - abs(@n.xrx.xcore.xla3.xmpc.nsg13_lv_pmos[vdss])) * 1000
if cascode_mv lt la3_return_mv
  let la3_return_mv = cascode_mv
end
let buffer_replica_mv = (v(xrx.xcore.xbuffer.replica) - v(xrx.xcore.xbuffer.replica_foot) - @n.xrx.xcore.xbuffer.xmrt.nsg13_lv_nmos[vdss]) * 1000
let pair_mv = (v(xrx.xcore.xbuffer.rdrain) - v(xrx.xcore.xbuffer.replica) - @n.xrx.xcore.xbuffer.xmra.nsg13_lv_nmos[vdss]) * 1000
if pair_mv lt buffer_replica_mv
  let buffer_replica_mv = pair_mv
end
let buffer_return_mv = (v(vdd) - v(xrx.xcore.xbuffer.middle) - abs(@n.xrx.xcore.xbuffer.xmpm.nsg13_lv_pmos[vdss])) * 1000
let cascode_mv = (v(xrx.xcore.xbuffer.middle) - v(xrx.xcore.xbuffer.return) - abs(@n.xrx.xcore.xbuffer.xmpc.nsg13_lv_pmos[vdss])) * 1000
if cascode_mv lt buffer_return_mv
  let buffer_return_mv = cascode_mv
end
echo "offset_replica_mv = $&offset_replica_mv"
echo "offset_return_mv = $&offset_return_mv"
echo "la1_replica_mv = $&la1_replica_mv"
echo "la1_return_mv = $&la1_return_mv"
echo "la2_replica_mv = $&la2_replica_mv"
echo "la2_return_mv = $&la2_return_mv"
echo "la3_replica_mv = $&la3_replica_mv"
echo "la3_return_mv = $&la3_return_mv"
echo "buffer_replica_mv = $&buffer_replica_mv"
echo "buffer_return_mv = $&buffer_return_mv"

* BIAS OUTPUT MARGINS
let chain_source_mv = (v(xrx.xcore.xbias.upperos) - v(xrx.ibn_os) - abs(@n.xrx.xcore.xbias.xmosq.nsg13_lv_pmos[vdss])) * 1000
let tia_sink_mv = (v(xrx.xcore.ibp_tia) - v(xrx.xcore.xbias.tail) - @n.xrx.xcore.xbias.xmtiac.nsg13_lv_nmos[vdss]) * 1000
let core_cascode_mv = (v(xrx.xcore.xbias.mirror) - v(xrx.xcore.xbias.foot2) - @n.xrx.xcore.xbias.xmgc2.nsg13_lv_nmos[vdss]) * 1000
echo "chain_source_mv = $&chain_source_mv"
echo "tia_sink_mv = $&tia_sink_mv"
echo "core_cascode_mv = $&core_cascode_mv"

* PAIR GM/ID
let offset_gmid = @n.xrx.xcore.xoffset.xm1a.nsg13_lv_nmos[gm] / @n.xrx.xcore.xoffset.xm1a.nsg13_lv_nmos[ids]
let la1_gmid = @n.xrx.xcore.xla1.xm1a.nsg13_lv_nmos[gm] / @n.xrx.xcore.xla1.xm1a.nsg13_lv_nmos[ids]
let la2_gmid = @n.xrx.xcore.xla2.xm1a.nsg13_lv_nmos[gm] / @n.xrx.xcore.xla2.xm1a.nsg13_lv_nmos[ids]
let la3_gmid = @n.xrx.xcore.xla3.xm1a.nsg13_lv_nmos[gm] / @n.xrx.xcore.xla3.xm1a.nsg13_lv_nmos[ids]
let buffer_gmid = @n.xrx.xcore.xbuffer.xm1a.nsg13_lv_nmos[gm] / @n.xrx.xcore.xbuffer.xm1a.nsg13_lv_nmos[ids]
echo "offset_gmid = $&offset_gmid"
echo "la1_gmid = $&la1_gmid"
echo "la2_gmid = $&la2_gmid"
echo "la3_gmid = $&la3_gmid"
echo "buffer_gmid = $&buffer_gmid"

* TAIL AND BIAS CURRENTS
let offset_tail_ua = @n.xrx.xcore.xoffset.xmt.nsg13_lv_nmos[ids] * 1e6
let la1_tail_ua = @n.xrx.xcore.xla1.xmt.nsg13_lv_nmos[ids] * 1e6
let la2_tail_ua = @n.xrx.xcore.xla2.xmt.nsg13_lv_nmos[ids] * 1e6
let la3_tail_ua = @n.xrx.xcore.xla3.xmt.nsg13_lv_nmos[ids] * 1e6
let buffer_tail_ua = @n.xrx.xcore.xbuffer.xmt.nsg13_lv_nmos[ids] * 1e6
let ibn_tia_ua = abs(@n.xrx.xcore.xbias.xmtnq.nsg13_lv_pmos[ids]) * 1e6
let ibp_tia_ua = @n.xrx.xcore.xbias.xmtiac.nsg13_lv_nmos[ids] * 1e6
let iref_dac_ua = @n.xrx.xcore.xdac.xmref.nsg13_lv_nmos[ids] * 1e6
echo "offset_tail_ua = $&offset_tail_ua"
echo "la1_tail_ua = $&la1_tail_ua"
echo "la2_tail_ua = $&la2_tail_ua"
echo "la3_tail_ua = $&la3_tail_ua"
echo "buffer_tail_ua = $&buffer_tail_ua"
echo "ibn_tia_ua = $&ibn_tia_ua"
echo "ibp_tia_ua = $&ibp_tia_ua"
echo "iref_dac_ua = $&iref_dac_ua"

* COMMON MODES
let tia_cm = (v(xrx.xcore.tiap) + v(xrx.xcore.tian)) / 2
let la3_drop = v(vdd) - (v(xrx.xcore.la3p) + v(xrx.xcore.la3n)) / 2
let output_cm = (v(outp) + v(outn)) / 2
let supply_ma = -i(vsupply) * 1000
echo "tia_cm = $&tia_cm"
echo "la3_drop = $&la3_drop"
echo "output_cm = $&output_cm"
echo "supply_ma = $&supply_ma"
.endc
.end

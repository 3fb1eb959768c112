* TIA operating point of the pair, loads and negcap tails with the real bias, DAC and offset stage

* The listing reads devices by their schematic names, which the extracted TIA renumbers, so it
* runs with --schematic.

.include benches/harness/tia_frontend.inc

* PHOTODIODES
ilight inp 0 dc 10u
cphotodiode inp 0 200f
cdummy inn 0 200f

* GAIN PROBE
* Zero-volt sources between gate and R_F end carry the DM drive for the gain A
VPP inp fbp dc 0 ac 0.5
VPN inn fbn dc 0 ac -0.5

xtia inp inn fbp fbn tiap tian vdd 0 ibp_tia ibn_tia en tia

.control
op
let ibias = abs(@n.xtia.xmb.nsg13_lv_pmos[ids])*1e6
let id_pair = 4 * @n.xtia.xm2a.nsg13_lv_nmos[ids]
let gm_pair = 4 * @n.xtia.xm2a.nsg13_lv_nmos[gm]
let gmid_pair = gm_pair/id_pair
let id_load = 3 * abs(@n.xtia.xmlna.nsg13_lv_pmos[ids])
let id_supply = 2 * abs(@n.xtia.xmcna.nsg13_lv_pmos[ids])
let id_negcap = 2 * @n.xtia.xnc.xmna.nsg13_lv_nmos[ids]
let id_rd = id_pair + id_negcap - id_load - id_supply
let pair_margin = v(tian) - v(xtia.s) - @n.xtia.xm2a.nsg13_lv_nmos[vdss]
let load_margin = v(vdd) - v(tian) - abs(@n.xtia.xmlna.nsg13_lv_pmos[vdss])
let supply_margin = v(vdd) - v(tian) - abs(@n.xtia.xmcna.nsg13_lv_pmos[vdss])
let tail_margin = v(xtia.xnc.sn) - @n.xtia.xnc.xmtn.nsg13_lv_nmos[vdss]
let tia_supply = 2*(id_pair + id_negcap)*1e3
echo "ibias_ua = $&ibias"
let id_pair_ma = id_pair*1e3
echo "id_pair_ma = $&id_pair_ma"
let id_rd_ma = id_rd*1e3
echo "id_rd_ma = $&id_rd_ma"
echo "gmid_pair = $&gmid_pair"
echo "vcm_in = $&v(inn)"
echo "vcm_out = $&v(tian)"
echo "vs_pair = $&v(xtia.s)"
echo "pair_margin = $&pair_margin"
echo "load_margin = $&load_margin"
echo "supply_margin = $&supply_margin"
let negcap_id_ma = id_negcap*1e3
echo "negcap_id_ma = $&negcap_id_ma"
echo "negcap_tail_margin = $&tail_margin"
echo "tia_supply_ma = $&tia_supply"

* DC GAIN OF THE PAIR
* No current flows in R_F at low frequency, so the drive sees the unloaded gain
ac lin 1 1e6 1e6
let a_pair = real(-(v(fbp)-v(fbn))/(v(inp)-v(inn)))
echo "a_pair = $&a_pair"
.endc
.end

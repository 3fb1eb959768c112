TIA operating point of the pair, loads and negcap tails

* SUPPLY
VDD VDD 0 {vdd}
VSS VSS 0 0

* BIAS STAND-IN
* Ideal PTAT/R sources stand in for the bias cell, as in tia_ac
VREF REF 0 1
XRREF REF 0 0 rppd w=1u l=6u
VMB IBP IBPM 0
BIBP IBPM VSS I = 40u*(temper+273.15)/298.15*1611*abs(i(VREF))
BIBN VDD IBN I = 40u*(temper+273.15)/298.15*1611*abs(i(VREF))

* PHOTODIODES
IPD INP VSS dc 10u
CPDP INP VSS 200f
CPDN INN VSS 200f

* GAIN PROBE
* Zero-volt sources between gate and R_F end carry the DM drive for the gain A
VPP INP FBP dc 0 ac 0.5
VPN INN FBN dc 0 ac -0.5

XTIA INP INN FBP FBN OUTP OUTN VDD VSS IBP IBN tia

.control
op
let ibias = i(VMB)*1e6
let id_pair = @n.xtia.xm2.nsg13_lv_nmos[ids]
let gm_pair = @n.xtia.xm2.nsg13_lv_nmos[gm]
let gmid_pair = gm_pair/id_pair
let id_load = abs(@n.xtia.xmln.nsg13_lv_pmos[ids])
let id_supply = abs(@n.xtia.xmcn.nsg13_lv_pmos[ids])
let id_negcap = @n.xtia.xnc.xmn.nsg13_lv_nmos[ids]
let id_rd = id_pair + id_negcap - id_load - id_supply
let pair_margin = v(OUTN) - v(XTIA.S) - @n.xtia.xm2.nsg13_lv_nmos[vdss]
let load_margin = v(VDD) - v(OUTN) - abs(@n.xtia.xmln.nsg13_lv_pmos[vdss])
let supply_margin = v(VDD) - v(OUTN) - abs(@n.xtia.xmcn.nsg13_lv_pmos[vdss])
let tail_margin = v(XTIA.XNC.SN) - @n.xtia.xnc.xmtn.nsg13_lv_nmos[vdss]
let i_vdd = -i(VDD)*1e3
echo "ibias_ua = $&ibias"
let id_pair_ma = id_pair*1e3
echo "id_pair_ma = $&id_pair_ma"
let id_rd_ma = id_rd*1e3
echo "id_rd_ma = $&id_rd_ma"
echo "gmid_pair = $&gmid_pair"
echo "vcm_in = $&v(INN)"
echo "vcm_out = $&v(OUTN)"
echo "vs_pair = $&v(XTIA.S)"
echo "pair_margin = $&pair_margin"
echo "load_margin = $&load_margin"
echo "supply_margin = $&supply_margin"
let negcap_id_ma = id_negcap*1e3
echo "negcap_id_ma = $&negcap_id_ma"
echo "negcap_tail_margin = $&tail_margin"
echo "i_vdd_ma = $&i_vdd"

* DC GAIN OF THE PAIR
* No current flows in R_F at low frequency, so the drive sees the unloaded gain
ac lin 1 1e6 1e6
let a_pair = real(-(v(FBP)-v(FBN))/(v(INP)-v(INN)))
echo "a_pair = $&a_pair"
.endc
.end

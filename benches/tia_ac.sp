TIA transimpedance and bandwidth with both photodiodes, DAC and offset-stage loads

* SUPPLY
VDD VDD 0 {vdd}
VSS VSS 0 0

* BIAS STAND-IN
* Ideal PTAT/R sources stand in for the bias cell until it lands: 40 uA at 25 C,
* scaled by T/298.15 K and by the rppd corner through a reference resistor.
VREF REF 0 1
XRREF REF 0 0 rppd w=1u l=6u
BIBP IBP VSS I = 40u*(temper+273.15)/298.15*1611*abs(i(VREF))
BIBN VDD IBN I = 40u*(temper+273.15)/298.15*1611*abs(i(VREF))

* PHOTODIODES
* Signal photodiode on INP with 10 uA average and the AC drive, dark dummy on INN
IPD INP VSS dc 10u ac 1
CPDP INP VSS 200f
CPDN INN VSS 200f

* DAC INPUT ESTIMATE
CDACP INP VSS 20f
CDACN INN VSS 20f

* OFFSET STAGE INPUT
* 54 to 58 fF per side over the corners from an .ac of a 50/0.2 um pair at
* 1 mA a side (W*L = 10 um2, gm/ID 9.7, gain 1.25), rounded up for wiring
COSP OUTP VSS 60f
COSN OUTN VSS 60f

XTIA INP INN INP INN OUTP OUTN VDD VSS IBP IBN tia

.control
save v(OUTP) v(OUTN) v(INP) v(INN)
op
echo "vcm_in = $&v(INP)"
echo "vcm_out = $&v(OUTP)"
ac dec 40 10e6 20e9
let zt = db(v(OUTP)-v(OUTN))
meas ac zt_mid find zt at=100e6
let zt_3db = zt_mid - 3
meas ac bw_hz when zt=zt_3db fall=1 from=100e6
meas ac zt_peak max zt from=100e6
let bw_ghz = bw_hz/1e9
let peak_db = zt_peak - zt_mid
echo "zt_dbohm = $&zt_mid"
echo "bw_ghz = $&bw_ghz"
echo "peaking_db = $&peak_db"
.endc
.end

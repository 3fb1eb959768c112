TIA input admittance per input at 1 GHz in differential mode

* SUPPLY
VDD VDD 0 {vdd}
VSS VSS 0 0

* BIAS STAND-IN
* Ideal PTAT/R sources stand in for the bias cell, as in tia_ac
VREF REF 0 1
XRREF REF 0 0 rppd w=1u l=6u
BIBP IBP VSS I = 40u*(temper+273.15)/298.15*1611*abs(i(VREF))
BIBN VDD IBN I = 40u*(temper+273.15)/298.15*1611*abs(i(VREF))

* OFFSET STAGE INPUT
COSP OUTP VSS 60f
COSN OUTN VSS 60f

* FIXTURE
* The R_F ends are tied to the gates for DC through 1 H and held at AC ground by 1 F,
* so the drive sees C_gs, the Miller C_gd and the pair's own wiring, without the photodiode.
LFP FBP INP 1
LFN FBN INN 1
CFP FBP VSS 1
CFN FBN VSS 1
IDP 0 INP dc 5u ac 1
IDN 0 INN dc -5u ac -1

XTIA INP INN FBP FBN OUTP OUTN VDD VSS IBP IBN tia

.control
save v(INP) v(INN)
ac lin 1 1e9 1e9
let y_in = 2/(v(INP)-v(INN))
let cin = imag(y_in)/(2*pi*1e9)*1e15
let gin = real(y_in)*1e3
let ct_eff = cin + 220
echo "cin_ff = $&cin"
echo "gin_ms = $&gin"
echo "ct_eff_ff = $&ct_eff"
.endc
.end

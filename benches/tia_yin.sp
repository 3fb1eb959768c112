* TIA input admittance per input at 1 GHz in differential mode, with the real bias, DAC and offset stage

.include benches/harness/tia_frontend.inc

* LIGHT
ilight inp 0 dc 10u

* FIXTURE
* The R_F ends are tied to the gates for DC through 1 H and held at AC ground by 1 F,
* so the drive sees C_gs, the Miller C_gd, the DAC and the wiring, without the photodiode.
LFP fbp inp 1
LFN fbn inn 1
CFP fbp 0 1
CFN fbn 0 1
IDP 0 inp dc 0 ac 1
IDN 0 inn dc 0 ac -1

xtia inp inn fbp fbn tiap tian vdd 0 ibp_tia ibn_tia en tia

.control
save v(inp) v(inn)
ac lin 1 1e9 1e9
let y_in = 2/(v(inp)-v(inn))
let cin = imag(y_in)/(2*pi*1e9)*1e15
let gin = real(y_in)*1e3
let ct_eff = cin + 200
echo "cin_ff = $&cin"
echo "gin_ms = $&gin"
echo "ct_eff_ff = $&ct_eff"
.endc
.end

TIA loop gain in differential and common mode by Tian's probe at FBP and FBN

.include benches/harness/tia_frontend.inc

* PHOTODIODES
ilight inp 0 dc 10u
cphotodiode inp 0 200f
cdummy inn 0 200f

* LOOP BREAK
* Voltage probes in series from the gate (INP, INN) to the R_F end (FBP, FBN),
* current probes into the gate side; both are zero at DC, so the bias is that of the closed loop.
VPP INP FBP dc 0 ac 0
VPN INN FBN dc 0 ac 0
IPP 0 INP dc 0 ac 0
IPN 0 INN dc 0 ac 0

xtia inp inn fbp fbn tiap tian vdd 0 ibp_tia ibn_tia en tia

.control
save v(INP) v(INN) v(FBP) v(FBN) i(VPP) i(VPN)

* The operating point with the extracted TIA converged only by the transient fallback at
* slow_cold. 1 TOhm from every node to ground lets it converge directly.
option rshunt=1e12
op

* DIFFERENTIAL MODE
alter VPP acmag = 1
alter VPN acmag = -1
ac dec 40 1e6 100e9
let tv_dm = -(v(FBP)-v(FBN))/(v(INP)-v(INN))
alter VPP acmag = 0
alter VPN acmag = 0
alter IPP acmag = 1
alter IPN acmag = -1
ac dec 40 1e6 100e9
let ip_dm = (i(VPP)-i(VPN))/2
let ti_dm = ip_dm/(1-ip_dm)

* COMMON MODE
alter IPP acmag = 0
alter IPN acmag = 0
alter VPP acmag = 1
alter VPN acmag = 1
ac dec 40 1e6 100e9
let tv_cm = -(v(FBP)+v(FBN))/(v(INP)+v(INN))
alter VPP acmag = 0
alter VPN acmag = 0
alter IPP acmag = 1
alter IPN acmag = 1
ac dec 40 1e6 100e9
let ip_cm = (i(VPP)+i(VPN))/2
let ti_cm = ip_cm/(1-ip_cm)

* TIAN COMBINATION
* 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
let t_dm = (ac1.tv_dm*ac2.ti_dm-1)/(ac1.tv_dm+ac2.ti_dm+2)
let t_cm = (ac3.tv_cm*ti_cm-1)/(ac3.tv_cm+ti_cm+2)
let freq = real(frequency)
let t_dm_re = real(t_dm)
let t_dm_im = imag(t_dm)
let t_cm_re = real(t_cm)
let t_cm_im = imag(t_cm)
set wr_singlescale
set wr_vecnames
wrdata tia_loop.txt freq t_dm_re t_dm_im t_cm_re t_cm_im
.endc
.end

* TIA transimpedance and bandwidth with both photodiodes, the DAC and the offset stage
.include benches/harness/tia_frontend.inc

* PHOTODIODES
* Signal photodiode on INP at 10 uA average with the AC drive, blocked dummy on INN
ilight inp 0 dc 10u ac 1
cphotodiode inp 0 200f
cdummy inn 0 200f

xtia inp inn inp inn tiap tian vdd 0 ibp_tia ibn_tia en tia

.control
save v(tiap) v(tian) v(inp) v(inn)
op
echo "vcm_in = $&v(inn)"
echo "vcm_out = $&v(tian)"

ac dec 40 10meg 20g
let zt = db(v(tiap) - v(tian))
meas ac zt_dbohm find zt at=100meg
let corner_dbohm = zt_dbohm - 3
meas ac bw_hz when zt=corner_dbohm fall=1 from=100meg
meas ac peak_dbohm max zt from=100meg
let bw_ghz = bw_hz / 1e9
let peaking_db = peak_dbohm - zt_dbohm
echo "bw_ghz = $&bw_ghz"
echo "peaking_db = $&peaking_db"
.endc
.end

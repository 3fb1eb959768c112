* TIA bandwidth alone, with the photodiodes, the DAC and the offset stage that load it in the receiver
.include cells/bias.sp
.include cells/dac.sp
.include cells/offset_stage.sp
.include cells/la1.sp

* SUPPLY AND BIAS
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.2
ren en vdd 1k
xbias vdd 0 en ibp_tia ibn_tia ibn_os ibn_la1 ibn_la2 ibn_la3 ibn_buf iref_dac boost boost bias

* PHOTODIODES
* Signal photodiode on INP at 10 uA average with the AC drive, blocked dummy on INN
ilight inp 0 dc 10u ac 1
cphotodiode inp 0 200f
cdummy inn 0 200f

* TIA
* The feedback pins are joined to the inputs as in cells/rx.sp. Its wiring comes from the extraction,
* so the estimated wire loads of its nets are left out.
xtia inp inn inp inn tiap tian vdd 0 ibp_tia ibn_tia en tia

* DAC AT CODE 31
rd5 d5 0 1k
rd4 d4 vdd 1k
rd3 d3 vdd 1k
rd2 d2 vdd 1k
rd1 d1 vdd 1k
rd0 d0 vdd 1k
rdb5 db5 vdd 1k
rdb4 db4 0 1k
rdb3 db3 0 1k
rdb2 db2 0 1k
rdb1 db1 0 1k
rdb0 db0 0 1k
xdac inp inn d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 vdd 0 iref_dac dac

* OFFSET STAGE LOAD
xoffset tiap tian osp osn vdd 0 ibn_os ibn_os en offset_stage
xla1 osp osn la1p la1n vdd 0 ibn_la1 ibn_la1 en la1
cwire_osp osp 0 3f
cwire_osn osn 0 3f

.control
save v(tiap) v(tian)
op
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

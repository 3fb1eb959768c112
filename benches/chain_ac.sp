* Whole-chain conversion gain, peaking and stage poles, DAC at code 31, 10 uA average light
.include cells/rx.sp
.include benches/harness/fixed_code.inc
.param code=31
ilight inp 0 dc 10u ac 1

.control
save v(outp) v(outn) v(xrx.xcore.tiap) v(xrx.xcore.tian) v(xrx.xcore.osp) v(xrx.xcore.osn) v(xrx.xcore.la1p) v(xrx.xcore.la1n) v(xrx.xcore.la2p) v(xrx.xcore.la2n) v(xrx.xcore.la3p) v(xrx.xcore.la3n)

* The operating point with the extracted TIA failed at ss, -40 C and 1.32 V, where gmin and
* source stepping both gave up. 1 TOhm from every node to ground lets it converge.
option rshunt=1e12

* CONVERSION GAIN
ac dec 40 10meg 30g
let zt = db(v(outp) - v(outn))
meas ac gain_dbohm find zt at=100meg
meas ac peak_dbohm max zt
let peaking_db = peak_dbohm - gain_dbohm
echo "peaking_db = $&peaking_db"
let corner_dbohm = gain_dbohm - 3
meas ac bw when zt=corner_dbohm fall=last
let bw_ghz = bw / 1e9
echo "bw_ghz = $&bw_ghz"

* GAIN CURVE FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata chain_gain.txt zt

* STAGE GAINS AT 100 MHZ
let tia_dbohm = db(v(xrx.xcore.tiap) - v(xrx.xcore.tian))
let offset_db = db(v(xrx.xcore.osp) - v(xrx.xcore.osn)) - tia_dbohm
let la1_db = db(v(xrx.xcore.la1p) - v(xrx.xcore.la1n)) - db(v(xrx.xcore.osp) - v(xrx.xcore.osn))
let la2_db = db(v(xrx.xcore.la2p) - v(xrx.xcore.la2n)) - db(v(xrx.xcore.la1p) - v(xrx.xcore.la1n))
let la3_db = db(v(xrx.xcore.la3p) - v(xrx.xcore.la3n)) - db(v(xrx.xcore.la2p) - v(xrx.xcore.la2n))
let buffer_db = zt - db(v(xrx.xcore.la3p) - v(xrx.xcore.la3n))
meas ac stage_tia_dbohm find tia_dbohm at=100meg
meas ac stage_offset_db find offset_db at=100meg
meas ac stage_la1_db find la1_db at=100meg
meas ac stage_la2_db find la2_db at=100meg
meas ac stage_la3_db find la3_db at=100meg
meas ac stage_buffer_db find buffer_db at=100meg

* STAGE POLES, EACH STAGE LOADED BY THE NEXT
let offset_corner = stage_offset_db - 3
let la1_corner = stage_la1_db - 3
let la2_corner = stage_la2_db - 3
let la3_corner = stage_la3_db - 3
let buffer_corner = stage_buffer_db - 3
meas ac offset_pole when offset_db=offset_corner fall=1 from=100meg
meas ac la1_pole when la1_db=la1_corner fall=1 from=100meg
meas ac la2_pole when la2_db=la2_corner fall=1 from=100meg
meas ac la3_pole when la3_db=la3_corner fall=1 from=100meg
meas ac buffer_pole when buffer_db=buffer_corner fall=1 from=100meg
let pole_offset_ghz = offset_pole / 1e9
let pole_la1_ghz = la1_pole / 1e9
let pole_la2_ghz = la2_pole / 1e9
let pole_la3_ghz = la3_pole / 1e9
let pole_buffer_ghz = buffer_pole / 1e9
echo "pole_offset_ghz = $&pole_offset_ghz"
echo "pole_la1_ghz = $&pole_la1_ghz"
echo "pole_la2_ghz = $&pole_la2_ghz"
echo "pole_la3_ghz = $&pole_la3_ghz"
echo "pole_buffer_ghz = $&pole_buffer_ghz"
.endc
.end

* Whole-chain conversion gain and peaking, DAC at code 31, 10 uA average light
.include cells/rx.sp
.include benches/harness/fixed_code.inc
.param code=31
ilight inp 0 dc 10u ac 1

.control
save v(outp) v(outn)

* ONE DAC STEP AT THE OUTPUT
op
let offset_31 = v(outp) - v(outn)
alterparam code=32
reset
op
let offset_32 = v(outp) - v(outn)
let lsb_mv = abs(offset_31 - offset_32) * 1000
echo "lsb_mv = $&lsb_mv"
alterparam code=31
reset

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
.endc
.end

* Input-referred offset current and one DAC step at the output, code 31, 10 uA average light
.include cells/rx.sp
.include benches/harness/fixed_code.inc
.param code=31
.param light=10u
ilight inp 0 dc {light}

.control
save v(outp) v(outn)

* ONE DAC STEP AT THE OUTPUT
* A control variable carries the first offset across the new plot that the second op opens.
op
let offset_31 = v(outp) - v(outn)
set offset_31 = "$&offset_31"
alterparam code=32
reset
op
let offset_32 = v(outp) - v(outn)
let lsb_mv = abs($offset_31 - offset_32) * 1000
let output_offset_mv = $offset_31 * 1000
echo "output_offset_mv = $&output_offset_mv"
echo "lsb_mv = $&lsb_mv"

* INPUT-REFERRED OFFSET
* The light at which the output changes sign at code 31, found by a sweep, so that an offset
* large enough to limit the chain still reads true. A positive offset needs a higher code.
alterparam code=31
reset
dc ilight 0 25u 0.5u
let vdiff = v(outp) - v(outn)
meas dc light_zero when vdiff=0 cross=1
let input_offset_ua = (10e-6 - light_zero) * 1e6
let input_offset_steps = input_offset_ua / 0.4
echo "input_offset_ua = $&input_offset_ua"
echo "input_offset_steps = $&input_offset_steps"
.endc
.end

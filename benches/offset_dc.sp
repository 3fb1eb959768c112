* Input-referred offset current, code 31, 10 uA average light
.include cells/rx.sp
.include benches/harness/fixed_code.inc
.param code=31
ilight inp 0 dc 10u

.control
save v(outp) v(outn)

* LIGHT SWEEP
* The light at which the output changes sign at code 31, found by a sweep, so that an offset
* large enough to limit the chain still reads true. A positive offset needs a higher code.
dc ilight 0 25u 0.5u
let vdiff = v(outp) - v(outn)
meas dc light_zero when vdiff=0 cross=1
let input_offset_ua = (10e-6 - light_zero) * 1e6
let input_offset_steps = input_offset_ua / 0.4
echo "input_offset_ua = $&input_offset_ua"
echo "input_offset_steps = $&input_offset_steps"
.endc
.end

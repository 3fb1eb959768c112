* Input-referred offset current and one DAC step at the output, 10 uA average light
.include cells/rx.sp
.include benches/harness/fixed_code.inc
.param code=31
.param light=10u
* The mean offset moves with the pedestal and the step, so --at light=... can centre the samples
* on code 31, where the output stays in the chain's linear range.
ilight inp 0 dc {light}

.control
save v(outp) v(outn)

* The offset is referred to the input through one DAC step, measured at the same code.
op
let offset_31 = v(outp) - v(outn)
set offset_31 = "$&offset_31"
alterparam code=32
reset
op
let offset_32 = v(outp) - v(outn)
let step = $offset_31 - offset_32
let input_offset_steps = $offset_31 / step
let input_offset_ua = 0.4 * input_offset_steps
let output_offset_mv = $offset_31 * 1000
echo "input_offset_steps = $&input_offset_steps"
echo "input_offset_ua = $&input_offset_ua"
let lsb_mv = abs(step) * 1000
echo "output_offset_mv = $&output_offset_mv"
echo "lsb_mv = $&lsb_mv"
.endc
.end

* DAC coverage at the ends of the light range: the light at which the output changes sign
.include cells/rx.sp
.include benches/harness/fixed_code.inc
.param code=63
ilight inp 0 dc 10u

.control
save v(outp) v(outn)

* TOP END, CODE 63
* The output changes sign where the light and pedestal on INP balance the DAC and the offset.
* The search can correct any light below that point. Each sweep covers only its end of the light
* range, margins from -10 to +15 uA, about four sigma of the offset each way, to save time; a
* sign change outside it fails the measure and the run.
dc ilight 5u 30u 1u
let vdiff = v(outp) - v(outn)
meas dc light_top when vdiff=0 cross=1
let margin_high_ua = (light_top - 15e-6) * 1e6
echo "margin_high_ua = $&margin_high_ua"

* BOTTOM END, CODE 0
* The search can correct any light above the sign change at code 0.
* The code pins are set to 0 by their sources, which saves the reset and the new operating point
* that alterparam would need.
foreach bit 5 4 3 2 1 0
  alter vcode{$bit} dc = 0
end
dc ilight -10u 15u 1u
let vdiff = v(outp) - v(outn)
meas dc light_bottom when vdiff=0 cross=1
let margin_low_ua = (5e-6 - light_bottom) * 1e6
echo "margin_low_ua = $&margin_low_ua"
.endc
.end

* Offset of the stages after the TIA, referred to the offset stage input, and that input's capacitance
.param vcm=0.75
.param vid=0

* SUPPLY AND BIAS
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.2
ren en vdd 1k
xbias vdd 0 en ibp_tia ibn_tia ibn_os ibn_la1 ibn_la2 ibn_la3 ibn_buf iref_dac boost boost bias

* TIA BIAS PINS
* The TIA is left out, so its two bias pins get resistive loads at about their own voltages.
rbias_p ibp_tia vdd 10k
rbias_n ibn_tia 0 10k

* TIA STAND-IN
* A DC source at the TIA output common mode, behind the TIA's output resistance
vdrive_p drive_p 0 dc {vcm + vid / 2} ac 0.5
vdrive_n drive_n 0 dc {vcm - vid / 2} ac -0.5
rdrive_p drive_p tiap 300
rdrive_n drive_n tian 300

* CHAIN
xoffset tiap tian osp osn vdd 0 ibn_os ibn_os en offset_stage
xla1 osp osn la1p la1n vdd 0 ibn_la1 ibn_la1 en la1
xla2 la1p la1n la2p la2n vdd 0 ibn_la2 ibn_la2 en la_stage
xla3 la2p la2n la3p la3n vdd 0 ibn_la3 ibn_la3 en la_stage
xbuffer la3p la3n outp outn vdd 0 ibn_buf ibn_buf en buffer
xcomparator outp outn vdd cmp_q cmp_qb vdd 0 comparator
cserdes_p outp 0 100f
cserdes_n outn 0 100f

* ESTIMATED WIRE LOADS
* Estimated, not extracted, as in cells/rx.sp
cwire_tiap tiap 0 3f
cwire_tian tian 0 3f
cwire_osp osp 0 3f
cwire_osn osn 0 3f
cwire_la1p la1p 0 3f
cwire_la1n la1n 0 3f
cwire_la2p la2p 0 3f
cwire_la2n la2n 0 3f
cwire_la3p la3p 0 3f
cwire_la3n la3n 0 3f
cwire_outp outp 0 6f
cwire_outn outn 0 6f

.control
save v(outp) v(outn) v(tiap) v(drive_p)

* INPUT OFFSET
* Two Newton steps on the input voltage that nulls the output, with the slope from a 1 mV step
op
let out_zero = v(outp) - v(outn)
set out_zero = "$&out_zero"
alterparam vid=1m
reset
op
let slope = (v(outp) - v(outn) - $out_zero) / 1m
set slope = "$&slope"
let guess = -$out_zero / $slope
set guess = "$&guess"
alterparam vid=$guess
reset
op
let guess = $guess - (v(outp) - v(outn)) / $slope
set guess = "$&guess"
alterparam vid=$guess
reset
op
let residual_mv = (v(outp) - v(outn)) * 1000
let input_offset_mv = -$guess * 1000
let gain_db = db($slope)
echo "input_offset_mv = $&input_offset_mv"
echo "residual_mv = $&residual_mv"
echo "gain_db = $&gain_db"

* INPUT CAPACITANCE
* Differential drive at 1 GHz, per side, Miller term of the crossed drains included
alterparam vid=0
reset
ac lin 1 1g 1g
let y_side = (v(drive_p) - v(tiap)) / 300 / v(tiap)
let cin_ff = imag(y_side) / (2 * pi * 1e9) * 1e15
echo "cin_ff = $&cin_ff"
.endc
.end

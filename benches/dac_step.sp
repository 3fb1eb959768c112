* One DAC step at the output, codes 31 and 32, 10 uA average light
.include cells/rx.sp
.include benches/harness/fixed_code.inc
.param code=31
.csparam supply_level = {vdd}
ilight inp 0 dc 10u

.control
save v(outp) v(outn)

* The operating point with the extracted TIA failed at ss, -40 C and 1.32 V, where gmin and
* source stepping both gave up. 1 TOhm from every node to ground lets it converge.
option rshunt=1e12

* CODE 31
* A control variable carries the first offset across the new plot that the second op opens.
op
let offset_31 = v(outp) - v(outn)
set offset_31 = "$&offset_31"

* CODE 32
* The code pins are set by their sources, which saves the reset that alterparam would need.
alter vcode5 dc = $&supply_level
foreach bit 4 3 2 1 0
  alter vcode{$bit} dc = 0
end
op
let offset_32 = v(outp) - v(outn)
let lsb_mv = abs($offset_31 - offset_32) * 1000
let output_offset_mv = $offset_31 * 1000
echo "output_offset_mv = $&output_offset_mv"
echo "lsb_mv = $&lsb_mv"
.endc
.end

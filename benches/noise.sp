* Input-referred noise current of the whole chain, an estimate from .noise
.include cells/rx.sp
.include benches/harness/fixed_code.inc
.param code=31
ilight inp 0 dc 10u ac 1

.control
* MIDBAND GAIN
ac lin 1 100meg 100meg
let gain = abs(v(outp) - v(outn))
set gain = "$&gain"

* OUTPUT NOISE FROM 1 MHZ TO 20 GHZ
noise v(outp, outn) ilight dec 20 1meg 20g
setplot noise2
let inoise_ua = onoise_total / $gain * 1e6
echo "inoise_ua = $&inoise_ua"

* NOISE DENSITY FOR THE DATASHEET
* density_midband is the output noise over the midband gain, the curve that inoise_ua
* integrates. inoise_spectrum refers the same noise through the gain at each frequency.
setplot noise1
let density_midband = onoise_spectrum / $gain
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt density_midband inoise_spectrum
.endc
.end

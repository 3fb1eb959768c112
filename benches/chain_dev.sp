chain_dev: offset stage, LA1, LA2, LA3 and buffer in series
.param vcm = 0.7
.param amp = 2m

* SUPPLY
VDD vdd 0 {vdd}

* BIAS STAND-IN
* Each IB pin gets an ideal source standing in for the bias cell. It follows T/R of rppd
* like the bias's PTAT/R output, 40 uA at typ, so the tails and the I*R drops move with
* the corner as planned. The sense resistor carries 362.45 uA at typ.
XRSENSE sense 0 0 rppd w=2u l=4u
VSENSE sense 0 0.2
BOS vdd ib_os I = 40u*(temper+273.15)/298.15*(-i(VSENSE))/362.45u
BLA1 vdd ib_la1 I = 40u*(temper+273.15)/298.15*(-i(VSENSE))/362.45u
BLA2 vdd ib_la2 I = 40u*(temper+273.15)/298.15*(-i(VSENSE))/362.45u
BLA3 vdd ib_la3 I = 40u*(temper+273.15)/298.15*(-i(VSENSE))/362.45u
BBUF vdd ib_buf I = 40u*(temper+273.15)/298.15*(-i(VSENSE))/362.45u

* SOURCE
* The TIA output stands in as a source at its 0.7 V common mode behind about 600 Ohm
* a side (its output impedance). data is a PRBS7 at 2.5 Gb/s with 50 ps edges.
VDATA data 0 PWL(
+ 0.000n -0.5 2.000n -0.5 4.400n -0.5 4.450n 0.5 4.800n 0.5 4.850n -0.5
+ 6.800n -0.5 6.850n 0.5 7.600n 0.5 7.650n -0.5 9.200n -0.5 9.250n 0.5
+ 9.600n 0.5 9.650n -0.5 10.000n -0.5 10.050n 0.5 10.400n 0.5 10.450n -0.5
+ 11.600n -0.5 11.650n 0.5 13.200n 0.5 13.250n -0.5 14.000n -0.5 14.050n 0.5
+ 14.400n 0.5 14.450n -0.5 15.600n -0.5 15.650n 0.5 16.000n 0.5 16.050n -0.5
+ 16.400n -0.5 16.450n 0.5 17.200n 0.5 17.250n -0.5 18.000n -0.5 18.050n 0.5
+ 19.200n 0.5 19.250n -0.5 19.600n -0.5 19.650n 0.5 20.000n 0.5 20.050n -0.5
+ 20.400n -0.5 20.450n 0.5 20.800n 0.5 20.850n -0.5 21.600n -0.5 21.650n 0.5
+ 23.600n 0.5 23.650n -0.5 24.000n -0.5 24.050n 0.5 24.400n 0.5 24.450n -0.5
+ 26.000n -0.5 26.050n 0.5 27.200n 0.5 27.250n -0.5 28.400n -0.5 28.450n 0.5
+ 28.800n 0.5 28.850n -0.5 29.600n -0.5 29.650n 0.5 30.000n 0.5 30.050n -0.5
+ 30.800n -0.5 30.850n 0.5 31.600n 0.5 31.650n -0.5 32.000n -0.5 32.050n 0.5
+ 32.800n 0.5 32.850n -0.5 33.200n -0.5 33.250n 0.5 33.600n 0.5 33.650n -0.5
+ 34.000n -0.5 34.050n 0.5 34.800n 0.5 34.850n -0.5 35.200n -0.5 35.250n 0.5
+ 36.800n 0.5 36.850n -0.5 37.200n -0.5 37.250n 0.5 38.000n 0.5 38.050n -0.5
+ 39.200n -0.5 39.250n 0.5 40.000n 0.5 40.050n -0.5 40.400n -0.5 40.450n 0.5
+ 40.800n 0.5 40.850n -0.5 41.600n -0.5 41.650n 0.5 42.000n 0.5 42.050n -0.5
+ 42.400n -0.5 42.450n 0.5 43.600n 0.5 43.650n -0.5 44.000n -0.5 44.050n 0.5
+ 45.200n 0.5 45.250n -0.5 46.000n -0.5 46.050n 0.5 46.800n 0.5 46.850n -0.5
+ 47.600n -0.5 47.650n 0.5 48.000n 0.5 48.050n -0.5 48.400n -0.5 48.450n 0.5
+ 48.800n 0.5 48.850n -0.5 49.200n -0.5 49.250n 0.5 49.600n 0.5 49.650n -0.5
+ 50.000n -0.5 50.050n 0.5 )
VCM cm 0 {vcm}
ESP sp_dc cm data 0 {amp/2}
ESN sn_dc cm data 0 {-amp/2}
VACP sp sp_dc dc 0 ac 0.5
VACN sn sn_dc dc 0 ac -0.5
RSP sp inp 600
RSN sn inn 600

* CHAIN
XOS inp inn o1p o1n vdd 0 ib_os offset_stage
XLA1 o1p o1n o2p o2n vdd 0 ib_la1 la1
XLA2 o2p o2n o3p o3n vdd 0 ib_la2 la_stage
XLA3 o3p o3n o4p o4n vdd 0 ib_la3 la_stage
XBUF o4p o4n outp outn vdd 0 ib_buf buffer

* LOAD
* SerDes input of 100 fF a side, plus about 10 fF for the comparator's rppd low-pass tap
CSP outp 0 100f
CSN outn 0 100f
CTP outp 0 10f
CTN outn 0 10f

.control
save inp inn o1p o1n o2p o2n o3p o3n o4p o4n outp outn vdd#branch

* OPERATING POINT
op
let out_cm = (v(outp) + v(outn))/2
let os_cm = (v(o1p) + v(o1n))/2
let la1_cm = (v(o2p) + v(o2n))/2
let la2_cm = (v(o3p) + v(o3n))/2
let la3_cm = (v(o4p) + v(o4n))/2
echo "out_cm_v = $&out_cm"
echo "os_cm_v = $&os_cm"
echo "la1_cm_v = $&la1_cm"
echo "la2_cm_v = $&la2_cm"
echo "la3_cm_v = $&la3_cm"
let margin_os = @n.xos.xmt.nsg13_lv_nmos[vds] - @n.xos.xmt.nsg13_lv_nmos[vdss]
let margin_la1 = @n.xla1.xmt.nsg13_lv_nmos[vds] - @n.xla1.xmt.nsg13_lv_nmos[vdss]
let margin_la2 = @n.xla2.xmt.nsg13_lv_nmos[vds] - @n.xla2.xmt.nsg13_lv_nmos[vdss]
let margin_la3 = @n.xla3.xmt.nsg13_lv_nmos[vds] - @n.xla3.xmt.nsg13_lv_nmos[vdss]
let margin_buf = @n.xbuf.xmt.nsg13_lv_nmos[vds] - @n.xbuf.xmt.nsg13_lv_nmos[vdss]
echo "tail_margin_os_v = $&margin_os"
echo "tail_margin_la1_v = $&margin_la1"
echo "tail_margin_la2_v = $&margin_la2"
echo "tail_margin_la3_v = $&margin_la3"
echo "tail_margin_buf_v = $&margin_buf"
let gmid_os = @n.xos.xm1.nsg13_lv_nmos[gm] / @n.xos.xm1.nsg13_lv_nmos[ids]
let gmid_la1 = @n.xla1.xm1.nsg13_lv_nmos[gm] / @n.xla1.xm1.nsg13_lv_nmos[ids]
let gmid_la2 = @n.xla2.xm1.nsg13_lv_nmos[gm] / @n.xla2.xm1.nsg13_lv_nmos[ids]
let gmid_la3 = @n.xla3.xm1.nsg13_lv_nmos[gm] / @n.xla3.xm1.nsg13_lv_nmos[ids]
let gmid_buf = @n.xbuf.xm1.nsg13_lv_nmos[gm] / @n.xbuf.xm1.nsg13_lv_nmos[ids]
echo "gmid_os = $&gmid_os"
echo "gmid_la1 = $&gmid_la1"
echo "gmid_la2 = $&gmid_la2"
echo "gmid_la3 = $&gmid_la3"
echo "gmid_buf = $&gmid_buf"
let tail_os = 2000 * @n.xos.xm1.nsg13_lv_nmos[ids]
let tail_la1 = 2000 * @n.xla1.xm1.nsg13_lv_nmos[ids]
let tail_la2 = 2000 * @n.xla2.xm1.nsg13_lv_nmos[ids]
let tail_la3 = 2000 * @n.xla3.xm1.nsg13_lv_nmos[ids]
let tail_buf = 2000 * @n.xbuf.xm1.nsg13_lv_nmos[ids]
let supply_ma = -1000 * vdd#branch
echo "tail_os_ma = $&tail_os"
echo "tail_la1_ma = $&tail_la1"
echo "tail_la2_ma = $&tail_la2"
echo "tail_la3_ma = $&tail_la3"
echo "tail_buf_ma = $&tail_buf"
echo "supply_ma = $&supply_ma"

* SMALL SIGNAL
ac dec 40 10meg 100g
let d0 = v(inp) - v(inn)
let d1 = v(o1p) - v(o1n)
let d2 = v(o2p) - v(o2n)
let d3 = v(o3p) - v(o3n)
let d4 = v(o4p) - v(o4n)
let d5 = v(outp) - v(outn)
let os_db = db(d1/d0)
let la1_db = db(d2/d1)
let la2_db = db(d3/d2)
let la3_db = db(d4/d3)
let buf_db = db(d5/d4)
let total_db = db(d5/d0)
meas ac gain_os_db find os_db at=100meg
meas ac gain_la1_db find la1_db at=100meg
meas ac gain_la2_db find la2_db at=100meg
meas ac gain_la3_db find la3_db at=100meg
meas ac gain_buf_db find buf_db at=100meg
meas ac gain_db find total_db at=100meg
let edge_total = gain_db - 3
let edge_os = gain_os_db - 3
let edge_la1 = gain_la1_db - 3
let edge_la2 = gain_la2_db - 3
let edge_la3 = gain_la3_db - 3
let edge_buf = gain_buf_db - 3
meas ac bw_hz when total_db = edge_total fall=1
meas ac pole_os_hz when os_db = edge_os fall=1
meas ac pole_la1_hz when la1_db = edge_la1 fall=1
meas ac pole_la2_hz when la2_db = edge_la2 fall=1
meas ac pole_la3_hz when la3_db = edge_la3 fall=1
meas ac pole_buf_hz when buf_db = edge_buf fall=1
let bw = bw_hz / 1e9
let pole_os = pole_os_hz / 1e9
let pole_la1 = pole_la1_hz / 1e9
let pole_la2 = pole_la2_hz / 1e9
let pole_la3 = pole_la3_hz / 1e9
let pole_buf = pole_buf_hz / 1e9
echo "bw_ghz = $&bw"
echo "pole_os_ghz = $&pole_os"
echo "pole_la1_ghz = $&pole_la1"
echo "pole_la2_ghz = $&pole_la2"
echo "pole_la3_ghz = $&pole_la3"
echo "pole_buf_ghz = $&pole_buf"

* LARGE SIGNAL
* Each amplitude runs the PRBS7 once. The eye is the lowest one minus the highest zero over
* bits 10 to 126, at the best of 32 sampling phases spread over two bit times.
setplot const
compose bitvec values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1
foreach amplitude 2m 200m
  alterparam amp = $amplitude
  reset
  tran 5p 54n 0 10p
  let din = v(inp) - v(inn)
  let dout = v(outp) - v(outn)
  meas tran delay trig din val=0 rise=3 targ dout val=0 rise=3
  meas tran out_max max dout from=6n to=54n
  meas tran out_min min dout from=6n to=54n
  let swing = (out_max - out_min) * 1000
  let delay_ps = delay * 1e12
  set swing = "$&swing"
  set delay_ps = "$&delay_ps"

  * the linearized plot holds dout on a 5 ps grid from t = 0
  linearize dout
  let eye = -1e3
  let phase = 0
  while phase < 800e-12
    let k = 10
    let low1 = 10
    let high0 = -10
    while k < 127
      let index = floor((2e-9 + k * 400e-12 + phase) / 5e-12)
      let sample = dout[index]
      if bitvec[k] > 0.5
        if sample < low1
          let low1 = sample
        end
      else
        if sample > high0
          let high0 = sample
        end
      end
      let k = k + 1
    end
    if (low1 - high0) * 1000 > eye
      let eye = (low1 - high0) * 1000
    end
    let phase = phase + 25e-12
  end
  if $amplitude = 2m
    echo "eye_2mv_mv = $&eye"
    echo "swing_2mv_mv = $swing"
    echo "delay_2mv_ps = $delay_ps"
  else
    echo "eye_200mv_mv = $&eye"
    echo "swing_200mv_mv = $swing"
    echo "delay_200mv_ps = $delay_ps"
  end
end
.endc
.end

Bias alone under a slow supply ramp, loaded by diodes of the blocks' size
* Each IBN output is loaded by an NMOS diode of the size of the stage's return sink XMS and
* IBP_TIA by a PMOS diode. The whole receiver replaces these loads in the integrated start-up bench.
.param tramp=20u
Vsupply supply 0 pwl(0 0 {tramp} {vdd})
Rsupply supply vdd 10
Ren vdd en 10k
Xbias vdd 0 en ibp ibn_tia ibn_os ibn_la1 ibn_la2 ibn_la3 ibn_buf iref_dac boost boost bias

* LOADS
XDP ibp ibp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
Vtiameter ibn_tia tiadiode 0
XDTIA tiadiode tiadiode 0 0 sg13_lv_nmos w=4u l=0.5u
XDOS ibn_os ibn_os 0 0 sg13_lv_nmos w=90.3u l=4u ng=6
Vmeter ibn_la1 meter 0
XDLA1 meter meter 0 0 sg13_lv_nmos w=58u l=4u ng=4
XDLA2 ibn_la2 ibn_la2 0 0 sg13_lv_nmos w=57.9u l=4u ng=4
XDLA3 ibn_la3 ibn_la3 0 0 sg13_lv_nmos w=57.9u l=4u ng=4
XDBUF ibn_buf ibn_buf 0 0 sg13_lv_nmos w=90.8u l=4u ng=6
Vdacmeter iref_dac dacdiode 0
XDDAC dacdiode dacdiode 0 0 sg13_lv_nmos w=8u l=4u ng=8

.control
save vdd i(Vmeter) i(Vtiameter) i(Vdacmeter) i(Vsupply)
tran 20n 25u
meas tran iref_a find i(Vmeter) at=25u
meas tran itia_a find i(Vtiameter) at=25u
meas tran idac_a find i(Vdacmeter) at=25u
meas tran isupply_a find i(Vsupply) at=25u
let iref_ua = iref_a*1e6
let itia_ua = itia_a*1e6
let idac_ua = idac_a*1e6
let isupply_ua = -isupply_a*1e6
echo "iref_ua = $&iref_ua"
echo "itia_ua = $&itia_ua"
echo "idac_ua = $&idac_ua"
echo "isupply_ua = $&isupply_ua"
.endc
.end

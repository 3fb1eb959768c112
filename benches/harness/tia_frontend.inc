* TIA surroundings: bias, the DAC at code 31 with its pedestal, and the offset stage as load
* (itself loaded by LA1). The deck places the TIA, the photodiodes and its own probes.

* SUPPLY AND BIAS
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.2
ren en vdd 1k
xbias vdd 0 en ibp_tia ibn_tia ibn_os ibn_la1 ibn_la2 ibn_la3 ibn_buf iref_dac boost boost bias

* DAC AT CODE 31
* The code is held by the deck through 1 kOhm; in the receiver kit cells drive these pins.
rd5 d5 0 1k
rd4 d4 vdd 1k
rd3 d3 vdd 1k
rd2 d2 vdd 1k
rd1 d1 vdd 1k
rd0 d0 vdd 1k
rdb5 db5 vdd 1k
rdb4 db4 0 1k
rdb3 db3 0 1k
rdb2 db2 0 1k
rdb1 db1 0 1k
rdb0 db0 0 1k
xdac inp inn d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 vdd 0 iref_dac dac

* OFFSET STAGE LOAD
xoffset tiap tian osp osn vdd 0 ibn_os ibn_os en offset_stage
xla1 osp osn la1p la1n vdd 0 ibn_la1 ibn_la1 en la1

* ESTIMATED WIRE LOADS
* Estimated, not extracted, as in cells/rx.sp
cwire_inp inp 0 2f
cwire_inn inn 0 2f
cwire_tiap tiap 0 3f
cwire_tian tian 0 3f
cwire_osp osp 0 3f
cwire_osn osn 0 3f

* LAYOUT ALLOWANCE
* Zero by default. The pre-layout check runs with 10 fF on each input and 15 fF on each output.
.param input_allowance=0 output_allowance=0
callow_inp inp 0 {input_allowance}
callow_inn inn 0 {input_allowance}
callow_tiap tiap 0 {output_allowance}
callow_tian tian 0 {output_allowance}

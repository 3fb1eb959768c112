* Receiver top level, joining the blocks. It is not a listed cell.
.subckt rx INP INN OUTP OUTN EN TRIM_CLK CMP CMP_EN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD VSS

* LOOPS CLOSED
* Each stage's tail gate is joined to its bias node here, and the TIA sink's cascode gate to its
* amplifier, as the TIA's feedback pins are joined to its inputs, so that the chain_loop bench
* can break every loop of the chain at one node.
xcore INP INN OUTP OUTN EN TRIM_CLK CMP CMP_EN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD VSS
+ ibn_os ibn_os ibn_la1 ibn_la1 ibn_la2 ibn_la2 ibn_la3 ibn_la3 ibn_buf ibn_buf boost boost rx_core
.ends rx

.subckt rx_core INP INN OUTP OUTN EN TRIM_CLK CMP CMP_EN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD VSS
+ ibn_os gate_os ibn_la1 gate_la1 ibn_la2 gate_la2 ibn_la3 gate_la3 ibn_buf gate_buf boost boost_gate

* BIAS
xbias VDD VSS EN ibp_tia ibn_tia ibn_os ibn_la1 ibn_la2 ibn_la3 ibn_buf iref_dac boost boost_gate bias

* TIA, FEEDBACK PINS JOINED TO THE INPUTS
xtia INP INN INP INN tiap tian VDD VSS ibp_tia ibn_tia EN tia

* OFFSET DAC
* The code comes from the trim logic through kit cells, which also give the complements.
xdrive5 d5 CODE5 VDD VSS sg13g2_buf_1
xdrive4 d4 CODE4 VDD VSS sg13g2_buf_1
xdrive3 d3 CODE3 VDD VSS sg13g2_buf_1
xdrive2 d2 CODE2 VDD VSS sg13g2_buf_1
xdrive1 d1 CODE1 VDD VSS sg13g2_buf_1
xdrive0 d0 CODE0 VDD VSS sg13g2_buf_1
xinvert5 db5 d5 VDD VSS sg13g2_inv_1
xinvert4 db4 d4 VDD VSS sg13g2_inv_1
xinvert3 db3 d3 VDD VSS sg13g2_inv_1
xinvert2 db2 d2 VDD VSS sg13g2_inv_1
xinvert1 db1 d1 VDD VSS sg13g2_inv_1
xinvert0 db0 d0 VDD VSS sg13g2_inv_1
xdac INP INN d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 VDD VSS iref_dac dac

* SIGNAL CHAIN
xoffset tiap tian osp osn VDD VSS ibn_os gate_os EN offset_stage
xla1 osp osn la1p la1n VDD VSS ibn_la1 gate_la1 EN la1
xla2 la1p la1n la2p la2n VDD VSS ibn_la2 gate_la2 EN la_stage
xla3 la2p la2n la3p la3n VDD VSS ibn_la3 gate_la3 EN la_stage
xbuffer la3p la3n OUTP OUTN VDD VSS ibn_buf gate_buf EN buffer

* OFFSET COMPARATOR
* It fires while TRIM_CLK is low, half a clock after the search has set a trial bit, and only
* while EN and the search's CMP_EN are high. Otherwise it rests in reset with its tail off.
xgate clock_block EN CMP_EN VDD VSS sg13g2_nand2_1
xclock clk_cmp TRIM_CLK clock_block VDD VSS sg13g2_nor2_1
xcomparator OUTP OUTN clk_cmp cmp_q cmp_qb VDD VSS comparator
xcmpout CMP cmp_q VDD VSS sg13g2_buf_1

* ESTIMATED WIRE LOADS
* Estimated for a compact placement, not extracted: 20 um between the TIA's inputs and the DAC,
* about 30 um between stages and 60 um from the buffer to the SerDes pins, at 0.1 fF/um.
cwire_inp INP VSS 2f
cwire_inn INN VSS 2f
cwire_tiap tiap VSS 3f
cwire_tian tian VSS 3f
cwire_osp osp VSS 3f
cwire_osn osn VSS 3f
cwire_la1p la1p VSS 3f
cwire_la1n la1n VSS 3f
cwire_la2p la2p VSS 3f
cwire_la2n la2n VSS 3f
cwire_la3p la3p VSS 3f
cwire_la3n la3n VSS 3f
cwire_outp OUTP VSS 6f
cwire_outn OUTN VSS 6f
.ends rx_core

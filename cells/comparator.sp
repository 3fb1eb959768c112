.subckt comparator INP INN CLK Q QB VDD VSS

* INPUT LOW-PASS
* The MIM capacitors hold the gates against the tail's 1 V drop at each decision, which the
* pair's own 0.5 pF would otherwise pass to the inputs as a 0.6 V kick. tau is about 5 ns.
XRP INP FILTP VSS rppd w=1u l=7.5u
XRN INN FILTN VSS rppd w=1u l=7.5u
XCP FILTP VSS cap_cmim w=36.5u l=36.5u
XCN FILTN VSS cap_cmim w=36.5u l=36.5u

* STRONGARM
XMTAIL TAIL CLK VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XM1 X1 FILTP TAIL VSS sg13_lv_nmos w=24u l=3u ng=4
XM2 X2 FILTN TAIL VSS sg13_lv_nmos w=24u l=3u ng=4
XM3 FALLP FALLN X1 VSS sg13_lv_nmos w=4u l=0.13u
XM4 FALLN FALLP X2 VSS sg13_lv_nmos w=4u l=0.13u
XM5 FALLP FALLN VDD VDD sg13_lv_pmos w=4u l=0.13u
XM6 FALLN FALLP VDD VDD sg13_lv_pmos w=4u l=0.13u

* RESET
XMR1 X1 CLK VDD VDD sg13_lv_pmos w=2u l=0.13u
XMR2 X2 CLK VDD VDD sg13_lv_pmos w=2u l=0.13u
XMR3 FALLP CLK VDD VDD sg13_lv_pmos w=2u l=0.13u
XMR4 FALLN CLK VDD VDD sg13_lv_pmos w=2u l=0.13u

* OUTPUT INVERTERS
* Inverters keep the latch nodes' load the same in either state of the SR latch, which would
* otherwise give a state-dependent offset of several mV
XMIP SETQ FALLP VDD VDD sg13_lv_pmos w=1u l=0.13u
XMIN SETQ FALLP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMJP SETQB FALLN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMJN SETQB FALLN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* NOR SR LATCH
* Both set inputs rest low during reset, so Q holds
XMQP1 STACKQ SETQB VDD VDD sg13_lv_pmos w=2u l=0.13u
XMQP2 Q QB STACKQ VDD sg13_lv_pmos w=2u l=0.13u
XMQN1 Q SETQB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMQN2 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMBP1 STACKB SETQ VDD VDD sg13_lv_pmos w=2u l=0.13u
XMBP2 QB Q STACKB VDD sg13_lv_pmos w=2u l=0.13u
XMBN1 QB SETQ VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMBN2 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends

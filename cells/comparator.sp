.subckt comparator INP INN CLK Q QB VDD VSS

* INPUT LOW-PASS
* The MIM capacitors hold the gates against the channel charge that the pair draws at each
* decision. tau is 5.5 ns at typ and 6.6 ns at slow_cold with the pair's gate.
XRP INP FILTP VSS rppd w=1u l=7.5u
XRN INN FILTN VSS rppd w=1u l=7.5u
XCP FILTP VSS cap_cmim w=36.5u l=36.5u
XCN FILTN VSS cap_cmim w=36.5u l=36.5u

* STRONGARM
* The tail limits the current to about 0.28 mA at typ, so the pair evaluates at gm/ID 11 rather
* than with the whole input common mode as overdrive. A hard tail left the preamp gain near 1 and the
* latch mismatch set the offset.
XMTAIL TAIL CLK VSS VSS sg13_lv_nmos w=2u l=1u
XM1 X1 FILTP TAIL VSS sg13_lv_nmos w=60u l=2u ng=4  ; WL 120 um2, dVT 0.50 mV
XM2 X2 FILTN TAIL VSS sg13_lv_nmos w=60u l=2u ng=4
XM3 FALLP FALLN X1 VSS sg13_lv_nmos w=24u l=1u ng=4  ; dVT 1.1 mV, divided by a preamp gain of about 4
XM4 FALLN FALLP X2 VSS sg13_lv_nmos w=24u l=1u ng=4
XM5 FALLP FALLN VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XM6 FALLN FALLP VDD VDD sg13_lv_pmos w=8u l=1u ng=2

* INTEGRATION CAPACITORS
* The pair's channel charge leaves partly through its drains when the tail switches on. On the
* bare drain nodes this lifted X1 and X2 above VDD and gave a differential kick of the wrong sign.
* 0.6 pF each keeps the kick to a few mV and lets the pair integrate before M3 and M4 turn on.
XCX1 X1 VSS cap_cmim w=20u l=20u
XCX2 X2 VSS cap_cmim w=20u l=20u

* RESET
XMR1 X1 CLK VDD VDD sg13_lv_pmos w=2u l=0.3u
XMR2 X2 CLK VDD VDD sg13_lv_pmos w=2u l=0.3u
XMR3 FALLP CLK VDD VDD sg13_lv_pmos w=1u l=0.3u
XMR4 FALLN CLK VDD VDD sg13_lv_pmos w=1u l=0.3u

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

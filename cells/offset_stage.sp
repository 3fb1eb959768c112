.subckt offset_stage INP INN OUTP OUTN VDD VSS IB

* LOADS
XRP VDD OUTP VSS rppd w=4u l=1.46u  ; 112 Ohm, I*R/2 = 0.11 V at typ
XRN VDD OUTN VSS rppd w=4u l=1.46u

* PAIR
* Drains are crossed so that OUTP follows INP. L = 0.3 um sits at a lower V_T than the
* shortest devices, which keeps the tail out of triode on the 0.7 V TIA common mode.
XM1 OUTN INP TAIL VSS sg13_lv_nmos w=110u l=0.3u ng=11  ; gm/ID 12 at typ, WL = 33 um2
XM2 OUTP INN TAIL VSS sg13_lv_nmos w=110u l=0.3u ng=11

* TAIL
XMT TAIL IB VSS VSS sg13_lv_nmos w=2400u l=2u ng=200  ; x50, 2 mA, 2 um long so the ratio holds as V_DS moves
XMD IB IB VSS VSS sg13_lv_nmos w=48u l=2u ng=4
.ends

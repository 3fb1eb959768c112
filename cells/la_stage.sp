.subckt la_stage INP INN OUTP OUTN VDD VSS IB

* LOADS
XRP VDD OUTP VSS rppd w=4u l=5.47u  ; 372 Ohm, I*R/2 = 0.19 V at typ, gain 5.3 dB; 22 um2 for matching
XRN VDD OUTN VSS rppd w=4u l=5.47u

* PAIR
* Each side is two two-finger devices, the finger groups of the interdigitated layout.
* The kit draws length mismatch once a device, so one wide device would carry the whole 2 nm spread.
* Drains are crossed so that OUTP follows INP. The pair is kept narrow because its
* gate overlap (about 0.45 fF/um each side) and the Miller term set the stage's pole.
XM1A OUTN INP TAIL VSS sg13_lv_nmos w=15u l=0.13u ng=2  ; gm/ID 11 at typ, WL = 3.9 um2
XM1B OUTN INP TAIL VSS sg13_lv_nmos w=15u l=0.13u ng=2
XM2A OUTP INN TAIL VSS sg13_lv_nmos w=15u l=0.13u ng=2
XM2B OUTP INN TAIL VSS sg13_lv_nmos w=15u l=0.13u ng=2

* TAIL
XMT TAIL IB VSS VSS sg13_lv_nmos w=800u l=2u ng=100  ; x25, 1 mA, 2 um long, 66 mV above V_DS,sat at slow_hot
XMD IB IB VSS VSS sg13_lv_nmos w=32u l=2u ng=4
.ends

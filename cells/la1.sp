.subckt la1 INP INN OUTP OUTN VDD VSS IB

* LOADS
XRP VDD OUTP VSS rppd w=2u l=1.19u  ; 188 Ohm, I*R/2 = 0.19 V at typ
XRN VDD OUTN VSS rppd w=2u l=1.19u

* PAIR
* Each side is four two-finger devices, the finger groups of the interdigitated layout.
* The kit draws length mismatch once a device, so one wide device would carry the whole 2 nm spread.
* Drains are crossed so that OUTP follows INP.
XM1A OUTN INP TAIL VSS sg13_lv_nmos w=17.5u l=0.13u ng=2  ; gm/ID 12 at typ, WL = 9.1 um2 for offset
XM1B OUTN INP TAIL VSS sg13_lv_nmos w=17.5u l=0.13u ng=2
XM1C OUTN INP TAIL VSS sg13_lv_nmos w=17.5u l=0.13u ng=2
XM1D OUTN INP TAIL VSS sg13_lv_nmos w=17.5u l=0.13u ng=2
XM2A OUTP INN TAIL VSS sg13_lv_nmos w=17.5u l=0.13u ng=2
XM2B OUTP INN TAIL VSS sg13_lv_nmos w=17.5u l=0.13u ng=2
XM2C OUTP INN TAIL VSS sg13_lv_nmos w=17.5u l=0.13u ng=2
XM2D OUTP INN TAIL VSS sg13_lv_nmos w=17.5u l=0.13u ng=2

* TAIL
XMT TAIL IB VSS VSS sg13_lv_nmos w=1600u l=2u ng=200  ; x50, 2 mA, 2 um long so the ratio holds as V_DS moves
XMD IB IB VSS VSS sg13_lv_nmos w=32u l=2u ng=4
.ends

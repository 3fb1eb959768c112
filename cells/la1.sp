.subckt la1 INP INN OUTP OUTN VDD VSS IB

* LOADS
XRP VDD OUTP VSS rppd w=6u l=4.08u  ; 188 Ohm, I*R/2 = 0.20 V at typ, 0.23 V at slow_hot; 24 um2 for matching
XRN VDD OUTN VSS rppd w=6u l=4.08u

* PAIR
* Each side is four two-finger devices, the finger groups of the interdigitated layout.
* The kit draws length mismatch once a device, so one wide device would carry the whole 2 nm spread.
* Drains are crossed so that OUTP follows INP. L = 0.2 um rather than 0.13 um, because at
* 0.13 um the length spread alone is about 1.9 mV of V_GS a device; at 0.2 um the pair has
* 12 um2 a side for about the input capacitance that 70 um by 0.13 um had.
XM1A OUTN INP TAIL VSS sg13_lv_nmos w=15u l=0.2u ng=2  ; gm/ID 10.2 at typ, WL = 12 um2 a side
XM1B OUTN INP TAIL VSS sg13_lv_nmos w=15u l=0.2u ng=2
XM1C OUTN INP TAIL VSS sg13_lv_nmos w=15u l=0.2u ng=2
XM1D OUTN INP TAIL VSS sg13_lv_nmos w=15u l=0.2u ng=2
XM2A OUTP INN TAIL VSS sg13_lv_nmos w=15u l=0.2u ng=2
XM2B OUTP INN TAIL VSS sg13_lv_nmos w=15u l=0.2u ng=2
XM2C OUTP INN TAIL VSS sg13_lv_nmos w=15u l=0.2u ng=2
XM2D OUTP INN TAIL VSS sg13_lv_nmos w=15u l=0.2u ng=2

* TAIL
XMT TAIL IB VSS VSS sg13_lv_nmos w=1600u l=2u ng=200  ; x50, 2 mA, 2 um long so the ratio holds as V_DS moves
XMD IB IB VSS VSS sg13_lv_nmos w=32u l=2u ng=4
.ends

.subckt buffer INP INN OUTP OUTN VDD VSS IB

* LOADS
XRP VDD OUTP VSS rppd w=4u l=1.43u  ; 110 Ohm, I*R/2 = 0.11 V, output CM near VDD - 0.11 V
XRN VDD OUTN VSS rppd w=4u l=1.43u

* PAIR
* Each side is four two-finger devices, the finger groups of the interdigitated layout.
* The kit draws length mismatch once a device, so one wide device would carry the whole 2 nm spread.
* Drains are crossed so that OUTP follows INP. L = 0.15 um lowers V_GS against the
* shortest length, which the tail needs at slow_hot on the LA3 output common mode.
XM1A OUTN INP TAIL VSS sg13_lv_nmos w=11u l=0.15u ng=2  ; gm/ID 9.5 at typ, gain about 0 dB at typ
XM1B OUTN INP TAIL VSS sg13_lv_nmos w=11u l=0.15u ng=2
XM1C OUTN INP TAIL VSS sg13_lv_nmos w=11u l=0.15u ng=2
XM1D OUTN INP TAIL VSS sg13_lv_nmos w=11u l=0.15u ng=2
XM2A OUTP INN TAIL VSS sg13_lv_nmos w=11u l=0.15u ng=2
XM2B OUTP INN TAIL VSS sg13_lv_nmos w=11u l=0.15u ng=2
XM2C OUTP INN TAIL VSS sg13_lv_nmos w=11u l=0.15u ng=2
XM2D OUTP INN TAIL VSS sg13_lv_nmos w=11u l=0.15u ng=2

* TAIL
XMT TAIL IB VSS VSS sg13_lv_nmos w=2400u l=2u ng=200  ; x50, 2 mA, 2 um long so the ratio holds as V_DS moves
XMD IB IB VSS VSS sg13_lv_nmos w=48u l=2u ng=4
.ends

.subckt offset_stage INP INN OUTP OUTN VDD VSS IB

* LOADS
* rppd mismatch goes as about 1.6 %/sqrt(WL in um2), so the loads are wide and long. At
* 4u by 1.85u they gave about 0.8 mV at the input; at 12u by 5.83u about 0.25 mV.
XRP VDD OUTP VSS rppd w=12u l=5.83u  ; 132 Ohm, I*R/2 = 0.13 V at typ, gain 1.8 dB at typ
XRN VDD OUTN VSS rppd w=12u l=5.83u

* PAIR
* Each side is two two-finger devices, the finger groups of the interdigitated layout.
* The kit draws length mismatch once a device, so one wide device would carry the whole 2 nm spread.
* Drains are crossed so that OUTP follows INP. The pair is the TIA's load, so its area stays
* near the 10 um2 that offset needs; each gate adds about 60 fF to a TIA output.
XM1A OUTN INP TAIL VSS sg13_lv_nmos w=25u l=0.2u ng=2  ; gm/ID 10 at typ, 8.2 at slow_hot, WL = 10 um2
XM1B OUTN INP TAIL VSS sg13_lv_nmos w=25u l=0.2u ng=2
XM2A OUTP INN TAIL VSS sg13_lv_nmos w=25u l=0.2u ng=2
XM2B OUTP INN TAIL VSS sg13_lv_nmos w=25u l=0.2u ng=2

* TAIL
XMT TAIL IB VSS VSS sg13_lv_nmos w=2400u l=2u ng=200  ; x50, 2 mA, 2 um long so the ratio holds as V_DS moves
XMD IB IB VSS VSS sg13_lv_nmos w=48u l=2u ng=4
.ends

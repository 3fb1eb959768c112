.subckt offset_stage INP INN OUTP OUTN VDD VSS IB

* LOADS
XRP VDD OUTP VSS rppd w=4u l=1.85u  ; 140 Ohm, I*R/2 = 0.14 V at typ
XRN VDD OUTN VSS rppd w=4u l=1.85u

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
* The mirror's main branch sits at the tail's own V_DS. A replica of the pair at the pair's
* current density, its gates on the inputs, holds the branch drain one pair V_GS below the
* input common mode, as the pair holds the tail. A 2 um tail alone moves 10 % over the supply.
* The diode side is a level shift and a fifth of the current, so it keeps a fifth of that error.
XMT TAIL GATE VSS VSS sg13_lv_nmos w=2500u l=2u ng=250  ; x62.5 of the 32 uA branch, 2 mA
XMD BRANCH GATE VSS VSS sg13_lv_nmos w=40u l=2u ng=4  ; 32 uA
XMDS GATE GATE VSS VSS sg13_lv_nmos w=10u l=2u ng=1  ; 8 uA
XMS IB IB GATE VSS sg13_lv_nmos w=2u l=1u  ; 0.4 to 0.48 V above GATE, so the replica stays in saturation
XMRP IB INP BRANCH VSS sg13_lv_nmos w=0.8u l=0.2u
XMRN IB INN BRANCH VSS sg13_lv_nmos w=0.8u l=0.2u
.ends

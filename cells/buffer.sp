.subckt buffer INP INN OUTP OUTN VDD VSS IB

* LOADS
XRP VDD OUTP VSS rppd w=4u l=1.43u  ; 110 Ohm, I*R/2 = 0.11 V, output CM near VDD - 0.11 V
XRN VDD OUTN VSS rppd w=4u l=1.43u

* PAIR
* Each side is two two-finger devices, the finger groups of the interdigitated layout.
* The kit draws length mismatch once a device, so one wide device would carry the whole 2 nm spread.
* Drains are crossed so that OUTP follows INP. L = 0.15 um lowers V_GS against the
* shortest length, which the tail needs at slow_hot on the LA3 output common mode.
XM1A OUTN INP TAIL VSS sg13_lv_nmos w=22u l=0.15u ng=2  ; gm/ID 10 at typ, gain about 0.5 dB at typ
XM1B OUTN INP TAIL VSS sg13_lv_nmos w=22u l=0.15u ng=2
XM2A OUTP INN TAIL VSS sg13_lv_nmos w=22u l=0.15u ng=2
XM2B OUTP INN TAIL VSS sg13_lv_nmos w=22u l=0.15u ng=2

* TAIL
* The mirror's main branch sits at the tail's own V_DS. A replica of the pair at the pair's
* current density, its gates on the inputs, holds the branch drain one pair V_GS below the
* input common mode, as the pair holds the tail. A 2 um tail alone moves 10 % over the supply.
* The diode side is a level shift and a fifth of the current, so it keeps a fifth of that error.
XMT TAIL GATE VSS VSS sg13_lv_nmos w=2500u l=2u ng=250  ; x62.5 of the 32 uA branch, 2 mA
XMD BRANCH GATE VSS VSS sg13_lv_nmos w=40u l=2u ng=4  ; 32 uA
XMDS GATE GATE VSS VSS sg13_lv_nmos w=10u l=2u ng=1  ; 8 uA
XMS IB IB GATE VSS sg13_lv_nmos w=2u l=1u  ; 0.4 to 0.48 V above GATE, so the replica stays in saturation
XMRP IB INP BRANCH VSS sg13_lv_nmos w=0.7u l=0.15u
XMRN IB INN BRANCH VSS sg13_lv_nmos w=0.7u l=0.15u
.ends

.subckt la1 INP INN OUTP OUTN VDD VSS IB

* LOADS
XRP VDD OUTP VSS rppd w=6u l=4.36u  ; about 190 Ohm, gain 5.8 dB at typ; 26 um2 for matching
XRN VDD OUTN VSS rppd w=6u l=4.36u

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
* A loop sets the tail gate instead of a diode. A scaled replica of the pair and tail sits at the
* tail's own V_DS, and its current returns onto the sink XMS, which takes the bias current from IB.
* The tail keeps its ratio while the stage common modes follow the supply.
XMT TAIL IB VSS VSS sg13_lv_nmos w=1600u l=1u ng=200  ; x100 the replica tail, 2 mA; 1 um is enough, the replica sets its V_DS
XMRT REPLICA IB VSS VSS sg13_lv_nmos w=16u l=1u ng=2  ; replica tail, 20 uA
XMRA RDRAIN INP REPLICA VSS sg13_lv_nmos w=1.55u l=0.13u  ; replica pair, 2.2x wider a uA than the pair to offset its lower V_DS
XMRB RDRAIN INN REPLICA VSS sg13_lv_nmos w=1.55u l=0.13u
XMPR RDRAIN RDRAIN VDD VDD sg13_lv_pmos w=80u l=2u ng=8  ; low V_SG, which leaves the replica pair its V_DS
XMPM MIDDLE RDRAIN VDD VDD sg13_lv_pmos w=80u l=2u ng=8
XMPC RETURN SHIFTED MIDDLE VDD sg13_lv_pmos w=40u l=0.5u ng=4  ; holds XMPM near the V_SD of XMPR at every supply
XMF VDD RDRAIN SHIFTED VSS sg13_lv_nmos w=2u l=0.5u  ; cascode gate one V_GS below RDRAIN
XMFS SHIFTED IB VSS VSS sg13_lv_nmos w=1.6u l=1u  ; biased from the tail gate, so it also clears SHIFTED when the tail runs high
XMD RETURN RETURN VSS VSS sg13_lv_nmos w=16u l=1u ng=2  ; returned replica current at the tail's density
XMS IB RETURN VSS VSS sg13_lv_nmos w=58u l=4u ng=4  ; 2x XMD; 4 um against 1 um, so the tail rises at fast and falls at slow corners
.ends

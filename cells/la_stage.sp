.subckt la_stage INP INN OUTP OUTN VDD VSS IB

* LOADS
XRP VDD OUTP VSS rppd w=4u l=5.83u  ; about 372 Ohm, gain 6.0 dB at typ; 23 um2 for matching
XRN VDD OUTN VSS rppd w=4u l=5.83u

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
* A loop sets the tail gate instead of a diode. A scaled replica of the pair and tail sits at the
* tail's own V_DS, and its current returns onto the sink XMS, which takes the bias current from IB.
* The tail keeps its ratio while the stage common modes follow the supply.
XMT TAIL IB VSS VSS sg13_lv_nmos w=800u l=1u ng=100  ; x50 the replica tail, 1 mA; 1 um is enough, the replica sets its V_DS
XMRT REPLICA IB VSS VSS sg13_lv_nmos w=16u l=1u ng=2  ; replica tail, 20 uA
XMRA RDRAIN INP REPLICA VSS sg13_lv_nmos w=1.3u l=0.13u  ; replica pair, 2.2x wider a uA than the pair to offset its lower V_DS
XMRB RDRAIN INN REPLICA VSS sg13_lv_nmos w=1.3u l=0.13u
XMPR RDRAIN RDRAIN VDD VDD sg13_lv_pmos w=80u l=2u ng=8  ; low V_SG, which leaves the replica pair its V_DS
XMPM MIDDLE RDRAIN VDD VDD sg13_lv_pmos w=80u l=2u ng=8
XMPC RETURN SHIFTED MIDDLE VDD sg13_lv_pmos w=40u l=0.5u ng=4  ; holds XMPM near the V_SD of XMPR at every supply
XMF VDD RDRAIN SHIFTED VSS sg13_lv_nmos w=2u l=0.5u  ; cascode gate one V_GS below RDRAIN
XMFS SHIFTED IB VSS VSS sg13_lv_nmos w=1.6u l=1u  ; biased from the tail gate, so it also clears SHIFTED when the tail runs high
XMD RETURN RETURN VSS VSS sg13_lv_nmos w=16u l=1u ng=2  ; returned replica current at the tail's density
XMS IB RETURN VSS VSS sg13_lv_nmos w=57.9u l=4u ng=4  ; 2x XMD; 4 um against 1 um, so the tail rises at fast and falls at slow corners
.ends

.subckt offset_stage INP INN OUTP OUTN VDD VSS IB

* LOADS
* rppd mismatch goes as about 1.6 %/sqrt(WL in um2), so the loads are wide and long. At
* 4u by 1.85u they gave about 0.8 mV at the input; at 12u by 5.83u about 0.25 mV.
XRP VDD OUTP VSS rppd w=12u l=6.76u  ; about 142 Ohm, gain 3.4 dB at typ
XRN VDD OUTN VSS rppd w=12u l=6.76u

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
* A loop sets the tail gate instead of a diode. A scaled replica of the pair and tail sits at the
* tail's own V_DS, and its current returns onto the sink XMS, which takes the bias current from IB.
* The tail keeps its ratio while the stage common modes follow the supply.
XMT TAIL IB VSS VSS sg13_lv_nmos w=2400u l=1u ng=200  ; x100 the replica tail, 2 mA; 1 um is enough, the replica sets its V_DS
XMRT REPLICA IB VSS VSS sg13_lv_nmos w=24u l=1u ng=2  ; replica tail, 20 uA
XMRA RDRAIN INP REPLICA VSS sg13_lv_nmos w=1.1u l=0.2u  ; replica pair, 2.2x wider a uA than the pair to offset its lower V_DS
XMRB RDRAIN INN REPLICA VSS sg13_lv_nmos w=1.1u l=0.2u
XMPR RDRAIN RDRAIN VDD VDD sg13_lv_pmos w=80u l=2u ng=8  ; low V_SG, which leaves the replica pair its V_DS
XMPM MIDDLE RDRAIN VDD VDD sg13_lv_pmos w=80u l=2u ng=8
XMPC RETURN SHIFTED MIDDLE VDD sg13_lv_pmos w=40u l=0.5u ng=4  ; holds XMPM near the V_SD of XMPR at every supply
XMF VDD RDRAIN SHIFTED VSS sg13_lv_nmos w=2u l=0.5u  ; cascode gate one V_GS below RDRAIN
XMFS SHIFTED IB VSS VSS sg13_lv_nmos w=2.4u l=1u  ; biased from the tail gate, so it also clears SHIFTED when the tail runs high
XMD RETURN RETURN VSS VSS sg13_lv_nmos w=24u l=1u ng=2  ; returned replica current at the tail's density
XMS IB RETURN VSS VSS sg13_lv_nmos w=90.3u l=4u ng=6  ; 2x XMD; 4 um against 1 um, so the tail rises at fast and falls at slow corners
.ends

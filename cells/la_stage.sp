.subckt la_stage INP INN OUTP OUTN VDD VSS IB GATE EN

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
* The tail gate is held by a slow loop against a replica of the pair and tail at the tail's own
* V_DS, as the chain's tail note describes. Every stage shares the scheme and these ratios.
XMT TAIL GATE FOOT VSS sg13_lv_nmos w=800u l=1u ng=100  ; x50 the replica tail, 1 mA; its gate capacitance keeps GATE still when TAIL steps with the supply
XMTF FOOT EN VSS VSS sg13_lv_nmos w=800u l=0.13u ng=40  ; EN footer, 1 mV at slow_hot; off, it stacks under the tail and cuts the leakage
XMRT REPLICA GATE REPLICA_FOOT VSS sg13_lv_nmos w=16u l=1u ng=2  ; replica tail, 20 uA
XMRTF REPLICA_FOOT EN VSS VSS sg13_lv_nmos w=16u l=0.13u ng=2  ; footer at the replica's current density
XMRA RDRAIN INP REPLICA VSS sg13_lv_nmos w=1.3u l=0.13u  ; replica pair, 2.2x wider a uA than the pair to offset its lower V_DS
XMRB RDRAIN INN REPLICA VSS sg13_lv_nmos w=1.3u l=0.13u
XMPR RDRAIN RDRAIN VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2  ; low V_SG for the replica pair's V_DS, and small, so its pole lies far above the loop's crossover
XMPM MIDDLE RDRAIN VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2
XMPC RETURN SHIFTED MIDDLE VDD sg13_lv_pmos w=40u l=0.5u ng=4  ; holds XMPM near the V_SD of XMPR at every supply
XMF VDD RDRAIN SHIFTED VSS sg13_lv_nmos w=2u l=0.5u  ; cascode gate one V_GS below RDRAIN
XMFS SHIFTED GATE VSS VSS sg13_lv_nmos w=1.6u l=1u  ; biased from the tail gate, so it also clears SHIFTED when the tail runs high
XMD RETURN RETURN VSS VSS sg13_lv_nmos w=16u l=1u ng=2  ; returned replica current at the tail's density
XMS IB RETURN VSS VSS sg13_lv_nmos w=14.8u l=4u ng=1  ; XMD/2, so a 10 uA bias pin holds a 20 uA replica and the loop crosses over at a few MHz; 4 um against 1 um, so the tail rises at fast and falls at slow corners
.ends

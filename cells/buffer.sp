.subckt buffer INP INN OUTP OUTN VDD VSS IB GATE EN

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
* The tail gate is held by a slow loop against a replica of the pair and tail at the tail's own
* V_DS, as the chain's tail note describes. Every stage shares the scheme and these ratios.
XMT TAIL GATE FOOT VSS sg13_lv_nmos w=2400u l=1u ng=200  ; x100 the replica tail, 2 mA; its gate capacitance keeps GATE still when TAIL steps with the supply
XMTF FOOT EN VSS VSS sg13_lv_nmos w=800u l=0.13u ng=40  ; EN footer, 2 mV at slow_hot; off, it stacks under the tail and cuts the leakage
XMRT REPLICA GATE REPLICA_FOOT VSS sg13_lv_nmos w=24u l=1u ng=2  ; replica tail, 20 uA
XMRTF REPLICA_FOOT EN VSS VSS sg13_lv_nmos w=8u l=0.13u  ; footer at the replica's current density
XMRA RDRAIN INP REPLICA VSS sg13_lv_nmos w=0.95u l=0.15u  ; replica pair, 2.2x wider a uA than the pair to offset its lower V_DS
XMRB RDRAIN INN REPLICA VSS sg13_lv_nmos w=0.95u l=0.15u
XMPR RDRAIN RDRAIN VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2  ; low V_SG for the replica pair's V_DS, and small, so its pole lies far above the loop's crossover
XMPM MIDDLE RDRAIN VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2
XMPC RETURN SHIFTED MIDDLE VDD sg13_lv_pmos w=40u l=0.5u ng=4  ; holds XMPM near the V_SD of XMPR at every supply
XMF VDD RDRAIN SHIFTED VSS sg13_lv_nmos w=2u l=0.5u  ; cascode gate one V_GS below RDRAIN
XMFS SHIFTED GATE VSS VSS sg13_lv_nmos w=2.4u l=1u  ; biased from the tail gate, so it also clears SHIFTED when the tail runs high
XMD RETURN RETURN VSS VSS sg13_lv_nmos w=16u l=1u ng=2  ; returned replica current at the tail's density
XMS IB RETURN VSS VSS sg13_lv_nmos w=14.97u l=4u ng=1  ; XMD/2, so a 10 uA bias pin holds a 20 uA replica and the loop crosses over at a few MHz; 4 um against 1 um, so the tail rises at fast and falls at slow corners
.ends

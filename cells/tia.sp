.subckt tia INP INN FBP FBN OUTP OUTN VDD VSS IBP IBN

* INPUT PAIR
* Each side is four two-finger devices, the finger groups of the interdigitated layout.
* The kit draws length mismatch once a device, so one wide device would carry the whole 2 nm spread.
XM1A OUTP INP S VSS sg13_lv_nmos w=9u l=0.13u ng=2      $ 36 um a side, gm/ID 10 to 14, A = 4.0 at slow_hot
XM1B OUTP INP S VSS sg13_lv_nmos w=9u l=0.13u ng=2
XM1C OUTP INP S VSS sg13_lv_nmos w=9u l=0.13u ng=2
XM1D OUTP INP S VSS sg13_lv_nmos w=9u l=0.13u ng=2
XM2A OUTN INN S VSS sg13_lv_nmos w=9u l=0.13u ng=2
XM2B OUTN INN S VSS sg13_lv_nmos w=9u l=0.13u ng=2
XM2C OUTN INN S VSS sg13_lv_nmos w=9u l=0.13u ng=2
XM2D OUTN INN S VSS sg13_lv_nmos w=9u l=0.13u ng=2
XRS S VSS VSS rppd w=5u l=2.8u                          $ about 160 ohm, holds the CM at 0.78 V at slow_hot

* FEEDBACK
XRFP OUTP FBP VSS rppd w=1u l=6u                        $ 1.6 kohm at typ, Z_T 62 dBohm
XRFN OUTN FBN VSS rppd w=1u l=6u

* LOADS
* R_D is low on purpose. Its fixed conductance keeps the gain from rising at the cold corners,
* where the negcap would otherwise peak the response.
XRDP VDD OUTP VSS rppd w=1u l=6u                        $ 1.6 kohm, carries 0.16 to 0.35 mA
XRDN VDD OUTN VSS rppd w=1u l=6u
XMB IBP IBP VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMLPA OUTP IBP VDD VDD sg13_lv_pmos w=11u l=0.13u ng=4  $ 11 units of 3 um in three devices; short L keeps V_SD,sat low at slow_hot
XMLPB OUTP IBP VDD VDD sg13_lv_pmos w=11u l=0.13u ng=4
XMLPC OUTP IBP VDD VDD sg13_lv_pmos w=11u l=0.13u ng=4
XMLNA OUTN IBP VDD VDD sg13_lv_pmos w=11u l=0.13u ng=4
XMLNB OUTN IBP VDD VDD sg13_lv_pmos w=11u l=0.13u ng=4
XMLNC OUTN IBP VDD VDD sg13_lv_pmos w=11u l=0.13u ng=4

* NEGCAP SUPPLY
* These sources match the negcap tails, so R_D carries only the pair current
XMCPA OUTP IBP VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4  $ 8 units in two devices
XMCPB OUTP IBP VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4
XMCNA OUTN IBP VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4
XMCNB OUTN IBP VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4
XNC OUTP OUTN VSS IBN negcap
.ends tia

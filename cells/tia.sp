.subckt tia INP INN FBP FBN OUTP OUTN VDD VSS IBP IBN

* INPUT PAIR
XM1 OUTP INP S VSS sg13_lv_nmos w=36u l=0.13u ng=9      $ gm/ID 10 to 14, A = 4.0 at slow_hot
XM2 OUTN INN S VSS sg13_lv_nmos w=36u l=0.13u ng=9
XRS S VSS VSS rppd w=5u l=2.8u                          $ about 160 ohm, holds the CM at 0.78 V at slow_hot

* FEEDBACK
XRFP OUTP FBP VSS rppd w=1u l=6u                        $ 1.6 kohm at typ, Z_T 62 dBohm
XRFN OUTN FBN VSS rppd w=1u l=6u

* LOADS
* R_D is low on purpose. Its fixed conductance keeps the gain from rising at the cold corners,
* where the negcap would otherwise peak the response.
XRDP VDD OUTP VSS rppd w=1u l=6u                        $ 1.6 kohm, carries 0.17 to 0.35 mA
XRDN VDD OUTN VSS rppd w=1u l=6u
XMB IBP IBP VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMLP OUTP IBP VDD VDD sg13_lv_pmos w=33u l=0.13u ng=11  $ 11 units of 3 um; short L keeps V_SD,sat low at slow_hot
XMLN OUTN IBP VDD VDD sg13_lv_pmos w=33u l=0.13u ng=11

* NEGCAP SUPPLY
* These sources match the negcap tails, so R_D carries only the pair current
XMCP OUTP IBP VDD VDD sg13_lv_pmos w=24u l=0.13u ng=8   $ 8 units
XMCN OUTN IBP VDD VDD sg13_lv_pmos w=24u l=0.13u ng=8
XNC OUTP OUTN VSS IBN negcap
.ends tia

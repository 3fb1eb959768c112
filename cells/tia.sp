.subckt tia INP INN FBP FBN OUTP OUTN VDD VSS IBP IBN EN

* INPUT PAIR
* Each side is four two-finger devices, the finger groups of the interdigitated layout.
* The kit draws length mismatch once a device, so one wide device would carry the whole 2 nm spread.
* L = 0.2 um gives 7.2 um2 a side, which takes the pair's offset from 2.5 to 1.8 uA at the input.
XM1A OUTP INP S VSS sg13_lv_nmos w=9u l=0.2u ng=2       $ 36 um a side, gm/ID 9 to 13
XM1B OUTP INP S VSS sg13_lv_nmos w=9u l=0.2u ng=2
XM1C OUTP INP S VSS sg13_lv_nmos w=9u l=0.2u ng=2
XM1D OUTP INP S VSS sg13_lv_nmos w=9u l=0.2u ng=2
XM2A OUTN INN S VSS sg13_lv_nmos w=9u l=0.2u ng=2
XM2B OUTN INN S VSS sg13_lv_nmos w=9u l=0.2u ng=2
XM2C OUTN INN S VSS sg13_lv_nmos w=9u l=0.2u ng=2
XM2D OUTN INN S VSS sg13_lv_nmos w=9u l=0.2u ng=2
XRS S FOOT VSS rppd w=5u l=2.67u                        $ 153 ohm, with the switch the 160 ohm that lifts the CM for the offset stage

* ENABLE SWITCH
* EN low opens the self-biased path through R_D, the pair and R_S. The switch sits below R_S so that
* its gate sees the whole supply, and it carries only common-mode current.
XMENA FOOT EN VSS VSS sg13_lv_nmos w=48u l=0.13u ng=8   $ 96 um in all for 6 ohm at typ, within 2 ohm of the cut in R_S at every corner
XMENB FOOT EN VSS VSS sg13_lv_nmos w=48u l=0.13u ng=8   $ one finger group in each half of the mirrored layout

* FEEDBACK
XRFP OUTP FBP VSS rppd w=1u l=6.4u                      $ 1.73 kohm at typ
XRFN OUTN FBN VSS rppd w=1u l=6.4u

* LOADS
* R_D is low on purpose. It carries most of the pair current without a saturation margin, and
* its fixed conductance sets the gain at about 3 at every corner, so the negcap can cancel more
* of the output capacitance before the response peaks. It is 40 um2 because its current
* mismatch otherwise gave 0.86 uA at the input.
XRDP VDD OUTP VSS rppd w=4u l=10u                       $ 680 ohm, carries 0.3 to 0.5 mA
XRDN VDD OUTN VSS rppd w=4u l=10u
XMB IBP IBP VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMLPA OUTP IBP VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2   $ 5 units of 3 um in three devices
XMLPB OUTP IBP VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2
XMLPC OUTP IBP VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2
XMLNA OUTN IBP VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2
XMLNB OUTN IBP VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2
XMLNC OUTN IBP VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2

* NEGCAP SUPPLY
* These sources match the negcap tails, so R_D carries only the pair current
XMCPA OUTP IBP VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4  $ 8 units in two devices
XMCPB OUTP IBP VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4
XMCNA OUTN IBP VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4
XMCNB OUTN IBP VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4
XNC OUTP OUTN VSS IBN negcap
.ends tia

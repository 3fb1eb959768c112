.subckt bias VDD VSS EN IBP_TIA IBN_TIA IBN_OS IBN_LA1 IBN_LA2 IBN_LA3 IBN_BUF IREF_DAC

* BETA MULTIPLIER
XM1 N N VSS VSS sg13_lv_nmos w=40u l=1u ng=8
XM2 P N SOURCE VSS sg13_lv_nmos w=320u l=1u ng=64
XRS SOURCE VSS VSS rppd w=2u l=17.5u
XMP1 N P VDD VDD sg13_lv_pmos w=40u l=1u ng=8
XMP2 P P VDD VDD sg13_lv_pmos w=40u l=1u ng=8

* START-UP
XMS1 START ENB VDD VDD sg13_lv_pmos w=0.15u l=10u
XMS2 P START N VSS sg13_lv_nmos w=1u l=0.5u
XMS3 START N VSS VSS sg13_lv_nmos w=5u l=1u

* ENABLE
XMINVP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMINVN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMOFFP P EN VDD VDD sg13_lv_pmos w=2u l=0.13u
XMOFFN N ENB VSS VSS sg13_lv_nmos w=2u l=0.13u
XMOFFK SINK ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMOFFC CASCODE ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMOFFS START ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMOFFQ FLAT EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMOFFA FOLLOW ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

* PTAT OUTPUT
XMTIAN IBN_TIA P VDD VDD sg13_lv_pmos w=40u l=1u ng=8

* CASCODED CORE FOR THE CHAIN
* A second beta multiplier, K = 8 in weak inversion like the first, with cascodes so that
* M1 and M2 sit at the same V_DS. Without them the DIBL term of the first core makes its
* current 0.63x typ at slow_cold and 0.96x at fast_cold, far from a clean PTAT/R.
XMG1 FOOT1 BASE VSS VSS sg13_lv_nmos w=40u l=1u ng=8
XMG2 FOOT2 BASE DEGEN VSS sg13_lv_nmos w=320u l=1u ng=64
XRG DEGEN VSS VSS rppd w=2u l=17.5u  ; 37 uA typ
XMGC1 BASE SHIELD FOOT1 VSS sg13_lv_nmos w=5u l=0.5u  ; V_DS of M1 and M2 0.15 to 0.29 V
XMGC2 MIRROR SHIELD FOOT2 VSS sg13_lv_nmos w=40u l=0.5u ng=8
XMGP1 BASE MIRROR VDD VDD sg13_lv_pmos w=40u l=1u ng=4
XMGP2 MIRROR MIRROR VDD VDD sg13_lv_pmos w=40u l=1u ng=4

* CASCODE GATE
* V_GS of a replica plus an I*R on rppd
XMGPS SHIELD MIRROR VDD VDD sg13_lv_pmos w=20u l=1u ng=2
XRGS SHIELD SHIFTED VSS rppd w=0.5u l=24u
XMGS SHIFTED SHIFTED VSS VSS sg13_lv_nmos w=2.5u l=0.5u

* CHAIN CORE START-UP
XMGS1 KICK ENB VDD VDD sg13_lv_pmos w=0.15u l=10u
XMGS2 MIRROR KICK BASE VSS sg13_lv_nmos w=1u l=0.5u
XMGS3 KICK BASE VSS VSS sg13_lv_nmos w=5u l=1u

* CHAIN CORE ENABLE
XMGOFFP MIRROR EN VDD VDD sg13_lv_pmos w=2u l=0.13u
XMGOFFN BASE ENB VSS VSS sg13_lv_nmos w=2u l=0.13u
XMGOFFC SHIELD ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMGOFFK KICK ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* CHAIN OUTPUTS
* Each tail current is 78 % cascoded PTAT/R and 22 % V_GS/R, about T^0.75/R. Pairs in
* moderate inversion keep gm*R_L flat on that, within 0.7 dB over the corners.
XMOS IBN_OS MIRROR VDD VDD sg13_lv_pmos w=33.4u l=1u ng=4
XMOSF IBN_OS FLAT VDD VDD sg13_lv_pmos w=9.5u l=1u ng=2
XMLA1 IBN_LA1 MIRROR VDD VDD sg13_lv_pmos w=33.4u l=1u ng=4
XMLA1F IBN_LA1 FLAT VDD VDD sg13_lv_pmos w=9.5u l=1u ng=2
XMLA2 IBN_LA2 MIRROR VDD VDD sg13_lv_pmos w=33.4u l=1u ng=4
XMLA2F IBN_LA2 FLAT VDD VDD sg13_lv_pmos w=9.5u l=1u ng=2
XMLA3 IBN_LA3 MIRROR VDD VDD sg13_lv_pmos w=33.4u l=1u ng=4
XMLA3F IBN_LA3 FLAT VDD VDD sg13_lv_pmos w=9.5u l=1u ng=2
XMBUF IBN_BUF MIRROR VDD VDD sg13_lv_pmos w=33.4u l=1u ng=4
XMBUFF IBN_BUF FLAT VDD VDD sg13_lv_pmos w=9.5u l=1u ng=2

* CASCODED SINK FOR IBP_TIA
XMPS SINK P VDD VDD sg13_lv_pmos w=10u l=1u ng=2
XMRC SINK CASCODE SHIFT VSS sg13_lv_nmos w=10u l=1u ng=2
XMREF SHIFT SINK VSS VSS sg13_lv_nmos w=10u l=1u ng=2
XMPC CASCODE P VDD VDD sg13_lv_pmos w=5u l=1u
XRC CASCODE CASCODED VSS rppd w=0.5u l=64u
XMVC CASCODED CASCODED VSS VSS sg13_lv_nmos w=5u l=1u
XMTIAC IBP_TIA CASCODE TAIL VSS sg13_lv_nmos w=40u l=1u ng=8
XMTIAP TAIL SINK VSS VSS sg13_lv_nmos w=40u l=1u ng=8

* VGS OVER R BRANCH
XMPB FOLLOW P VDD VDD sg13_lv_pmos w=5u l=1u
XMA FOLLOW VGS VSS VSS sg13_lv_nmos w=5u l=1u
XMF FLAT FOLLOW VGS VSS sg13_lv_nmos w=10u l=1u ng=2
XR2 VGS VSS VSS rppd w=0.5u l=76u
XMQ FLAT FLAT VDD VDD sg13_lv_pmos w=8u l=1u ng=2

* DAC REFERENCE
XMDQ IREF_DAC FLAT VDD VDD sg13_lv_pmos w=2.28u l=1u
XMDP IREF_DAC P VDD VDD sg13_lv_pmos w=0.81u l=1u
.ends

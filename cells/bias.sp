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

* PTAT OUTPUTS
XMTIAN IBN_TIA P VDD VDD sg13_lv_pmos w=40u l=1u ng=8
XMOS IBN_OS P VDD VDD sg13_lv_pmos w=40u l=1u ng=8
XMLA1 IBN_LA1 P VDD VDD sg13_lv_pmos w=40u l=1u ng=8
XMLA2 IBN_LA2 P VDD VDD sg13_lv_pmos w=40u l=1u ng=8
XMLA3 IBN_LA3 P VDD VDD sg13_lv_pmos w=40u l=1u ng=8
XMBUF IBN_BUF P VDD VDD sg13_lv_pmos w=40u l=1u ng=8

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

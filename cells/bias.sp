.subckt bias VDD VSS EN IBP_TIA IBN_TIA IBN_OS IBN_LA1 IBN_LA2 IBN_LA3 IBN_BUF IREF_DAC BOOST BOOST_GATE

* ENABLE
XMINVP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMINVN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* PTAT CORE
* K = 8 beta multiplier in weak inversion. M1 is a plain diode; the cascode on M2 takes the
* supply swing of MIRROR, and the PMOS cascodes hold the mirror ratio, so the current does not
* follow VDD.
XMG1 BASE BASE VSS VSS sg13_lv_nmos w=40u l=1u ng=8  ; 38 uA typ, 24 uA at slow_cold
XMG2 FOOT2 BASE DEGEN VSS sg13_lv_nmos w=320u l=1u ng=64
XRG DEGEN VSS VSS rppd w=2u l=15u
XMGC2 MIRROR SHIELD FOOT2 VSS sg13_lv_nmos w=32u l=2u ng=4  ; 2 um for its gain, 43 mV above V_DS,sat at slow_hot
XMGP1 UPPER1 MIRROR VDD VDD sg13_lv_pmos w=40u l=1u ng=4
XMGQ1 BASE ROOF UPPER1 VDD sg13_lv_pmos w=40u l=0.5u ng=4  ; cascodes at 1 uA/um, as on every output
XMGP2 UPPER2 MIRROR VDD VDD sg13_lv_pmos w=40u l=1u ng=4
XMGQ2 MIRROR ROOF UPPER2 VDD sg13_lv_pmos w=40u l=0.5u ng=4

* CASCODE GATES
* SHIELD is V_GS plus a PTAT drop, which keeps M2 above V_DS,sat from -40 to 105 C. Its small
* supply-fed share stops the core from resting with the NMOS cascode off.
XMGPS UPPERS MIRROR VDD VDD sg13_lv_pmos w=20u l=1u ng=2
XMGQS SHIELD ROOF UPPERS VDD sg13_lv_pmos w=20u l=0.5u ng=2
XMSA SHIELD ENB VDD VDD sg13_lv_pmos w=0.15u l=10u  ; under 1 uA
XRGS SHIELD SHIFTED VSS rppd w=0.5u l=16u
XMGS SHIFTED SHIFTED VSS VSS sg13_lv_nmos w=2.5u l=0.5u
* ROOF follows MIRROR one V_GS down, so the PMOS mains keep 0.2 to 0.34 V across them at any
* current and the cascodes never starve the core on its way up.
XMRF VDD MIRROR ROOF VSS sg13_lv_nmos w=10u l=0.5u
XMRS ROOF BASE VSS VSS sg13_lv_nmos w=5u l=1u  ; M1/8, the follower's bias
XMRL ROOF EN VSS VSS sg13_lv_nmos w=0.15u l=10u  ; keeps the follower alive while the core is off

* START-UP
* KICK lifts BASE and SHIELD together until a copy of M1 conducts, so the core leaves its zero
* state within 0.2 us of EN rising on a live supply.
XMGS1 KICK ENB VDD VDD sg13_lv_pmos w=0.15u l=10u
XMGS2 VDD KICK BASE VSS sg13_lv_nmos w=1u l=0.5u
XMGS3 KICK BASE VSS VSS sg13_lv_nmos w=5u l=1u
XMGS4 VDD KICK SHIELD VSS sg13_lv_nmos w=1u l=0.5u

* VGS OVER R BRANCH
XMPB UPPERB MIRROR VDD VDD sg13_lv_pmos w=5u l=1u
XMQB FOLLOW ROOF UPPERB VDD sg13_lv_pmos w=5u l=0.5u
XMA FOLLOW VGS VSS VSS sg13_lv_nmos w=5u l=1u
XMF FLAT FOLLOW VGS VSS sg13_lv_nmos w=10u l=1u ng=2
XR2 VGS VSS VSS rppd w=0.5u l=76u  ; 7.3 uA typ
XMQ UPPERF FLAT VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XMQF FLAT ROOF UPPERF VDD sg13_lv_pmos w=8u l=0.5u

* ENABLE SWITCHES
XMOFFP MIRROR EN VDD VDD sg13_lv_pmos w=2u l=0.13u
XMOFFN BASE ENB VSS VSS sg13_lv_nmos w=2u l=0.13u
XMOFFS SHIELD ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMOFFK KICK ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMOFFQ FLAT EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMOFFA FOLLOW ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMOFFT SINK ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMOFFC CASCODE ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMOFFB BOOST_GATE ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

* TIA OUTPUTS
XMTN UPPERN MIRROR VDD VDD sg13_lv_pmos w=32.8u l=1u ng=8  ; 40 uA typ, 80 % PTAT/R
XMTNF UPPERN FLAT VDD VDD sg13_lv_pmos w=8.8u l=1u ng=2
XMTNQ IBN_TIA ROOF UPPERN VDD sg13_lv_pmos w=40u l=0.5u ng=4
XMPS UPPERP MIRROR VDD VDD sg13_lv_pmos w=8.3u l=1u ng=2  ; 10 uA into the 4:1 sink, 80 % PTAT/R
XMPSF UPPERP FLAT VDD VDD sg13_lv_pmos w=2.2u l=1u
XMPSQ SINK ROOF UPPERP VDD sg13_lv_pmos w=10u l=0.5u ng=2
XMRC SINK CASCODE SHIFT VSS sg13_lv_nmos w=10u l=1u ng=2
XMREF SHIFT SINK VSS VSS sg13_lv_nmos w=10u l=1u ng=2
XMTIAC IBP_TIA BOOST_GATE TAIL VSS sg13_lv_nmos w=40u l=1u ng=8
XMTIAP TAIL SINK VSS VSS sg13_lv_nmos w=40u l=1u ng=8
XMPC CASCODE MIRROR VDD VDD sg13_lv_pmos w=5u l=0.5u
XRC CASCODE CASCODED VSS rppd w=0.5u l=40u
XMVC CASCODED CASCODED VSS VSS sg13_lv_nmos w=5u l=1u
* The TIA's diode on IBP_TIA follows VDD, so a plain cascode let the sink move 1 % over the
* supply. This amplifier holds TAIL at the reference's SHIFT. Its output BOOST drives the cascode's
* gate BOOST_GATE, which the receiver joins to it, so that chain_loop can break the loop there.
XMBT BSOURCE MIRROR VDD VDD sg13_lv_pmos w=2u l=0.5u  ; 2 uA
XMBA BOOST TAIL BSOURCE BSOURCE sg13_lv_pmos w=1u l=1u
XMBB BDIODE SHIFT BSOURCE BSOURCE sg13_lv_pmos w=1u l=1u
XMBD BDIODE BDIODE VSS VSS sg13_lv_nmos w=2u l=1u
XMBM BOOST BDIODE VSS VSS sg13_lv_nmos w=2u l=1u

* DAC REFERENCE
* 80 % V_GS/R and 20 % PTAT/R, flat from -40 to 105 C. The 16 uA charges the DAC's unit gates,
* about 8 pF, within 0.6 us of EN rising.
XMDQ UPPERD FLAT VDD VDD sg13_lv_pmos w=13.4u l=1u ng=5
XMDP UPPERD MIRROR VDD VDD sg13_lv_pmos w=3.15u l=1u
XMDR IREF_DAC ROOF UPPERD VDD sg13_lv_pmos w=16u l=0.5u ng=2  ; 16 uA typ

* CHAIN OUTPUTS
* Each pin takes 22 % PTAT/R and 78 % V_GS/R, the mix that holds the chain gain over process and
* temperature with the tail loops of the stages. 10.6 uA typ, a quarter of the core's outputs,
* sets each tail loop's crossover at a few MHz. EN low pulls the tail gates down.
XMOS UPPEROS MIRROR VDD VDD sg13_lv_pmos w=2.3175u l=1u
XMOSF UPPEROS FLAT VDD VDD sg13_lv_pmos w=9.27u l=1u ng=2
XMOSQ IBN_OS ROOF UPPEROS VDD sg13_lv_pmos w=10u l=0.5u
XMOSOFF IBN_OS ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMLA1 UPPERLA1 MIRROR VDD VDD sg13_lv_pmos w=2.3175u l=1u
XMLA1F UPPERLA1 FLAT VDD VDD sg13_lv_pmos w=9.27u l=1u ng=2
XMLA1Q IBN_LA1 ROOF UPPERLA1 VDD sg13_lv_pmos w=10u l=0.5u
XMLA1OFF IBN_LA1 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMLA2 UPPERLA2 MIRROR VDD VDD sg13_lv_pmos w=2.3175u l=1u
XMLA2F UPPERLA2 FLAT VDD VDD sg13_lv_pmos w=9.27u l=1u ng=2
XMLA2Q IBN_LA2 ROOF UPPERLA2 VDD sg13_lv_pmos w=10u l=0.5u
XMLA2OFF IBN_LA2 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMLA3 UPPERLA3 MIRROR VDD VDD sg13_lv_pmos w=2.3175u l=1u
XMLA3F UPPERLA3 FLAT VDD VDD sg13_lv_pmos w=9.27u l=1u ng=2
XMLA3Q IBN_LA3 ROOF UPPERLA3 VDD sg13_lv_pmos w=10u l=0.5u
XMLA3OFF IBN_LA3 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMBUF UPPERBUF MIRROR VDD VDD sg13_lv_pmos w=2.3175u l=1u
XMBUFF UPPERBUF FLAT VDD VDD sg13_lv_pmos w=9.27u l=1u ng=2
XMBUFQ IBN_BUF ROOF UPPERBUF VDD sg13_lv_pmos w=10u l=0.5u
XMBUFOFF IBN_BUF ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends

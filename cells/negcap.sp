.subckt negcap OUTP OUTN VSS IBN

* TAIL MIRROR
XMD IBN IBN VSS VSS sg13_lv_nmos w=20u l=0.5u ng=10
XMTP SP IBN VSS VSS sg13_lv_nmos w=160u l=0.5u ng=80    $ 8 units, 0.3 mA; gm/ID 13 for a low V_DS,sat
XMTN SN IBN VSS VSS sg13_lv_nmos w=160u l=0.5u ng=80

* CROSS-COUPLED PAIR
* Two two-finger devices a side, interdigitated in the layout
XMPA OUTP OUTN SP VSS sg13_lv_nmos w=10u l=0.2u ng=2    $ L = 0.2 um, half the C_gs of 0.3 um for 50 mV more V_GS
XMPB OUTP OUTN SP VSS sg13_lv_nmos w=10u l=0.2u ng=2
XMNA OUTN OUTP SN VSS sg13_lv_nmos w=10u l=0.2u ng=2
XMNB OUTN OUTP SN VSS sg13_lv_nmos w=10u l=0.2u ng=2

XC1 SP SN cap_cmim w=9.5u l=9.5u                        $ 138 fF typ, 152 fF at cap wcs
.ends negcap

.subckt negcap OUTP OUTN VSS IBN

* TAIL MIRROR
XMD IBN IBN VSS VSS sg13_lv_nmos w=30u l=0.5u ng=3      $ 10 um fingers, as the tails have, so that the 8:1 ratio holds
XMTP SP IBN VSS VSS sg13_lv_nmos w=240u l=0.5u ng=24    $ 55 mV above V_DS,sat at slow_hot; 10 um fingers keep the extracted netlist short
XMTN SN IBN VSS VSS sg13_lv_nmos w=240u l=0.5u ng=24

* CROSS-COUPLED PAIR
* Two two-finger devices a side, interdigitated in the layout
XMPA OUTP OUTN SP VSS sg13_lv_nmos w=10u l=0.2u ng=2    $ L = 0.2 um, half the C_gs of 0.3 um for 50 mV more V_GS
XMPB OUTP OUTN SP VSS sg13_lv_nmos w=10u l=0.2u ng=2
XMNA OUTN OUTP SN VSS sg13_lv_nmos w=10u l=0.2u ng=2
XMNB OUTN OUTP SN VSS sg13_lv_nmos w=10u l=0.2u ng=2

XC1 SP SN cap_cmim w=8.5u l=8.5u                      $ 110 fF typ, 121 fF at cap wcs; 9 um gave 2.4 dB of peaking at slow_cold and 1.32 V
.ends negcap

.subckt negcap OUTP OUTN VSS IBN

* TAIL MIRROR
XMD IBN IBN VSS VSS sg13_lv_nmos w=16u l=0.5u ng=8
XMTP SP IBN VSS VSS sg13_lv_nmos w=128u l=0.5u ng=64    $ 8 units, 0.3 mA; gm/ID 13 for a low V_DS,sat
XMTN SN IBN VSS VSS sg13_lv_nmos w=128u l=0.5u ng=64

* CROSS-COUPLED PAIR
XMP OUTP OUTN SP VSS sg13_lv_nmos w=20u l=0.2u ng=4     $ L = 0.2 um, half the C_gs of 0.3 um for 50 mV more V_GS
XMN OUTN OUTP SN VSS sg13_lv_nmos w=20u l=0.2u ng=4

XC1 SP SN cap_cmim w=7u l=7u                            $ 75 fF typ, 83 fF at cap wcs; more peaks the TIA at -40 C and 1.32 V
.ends negcap

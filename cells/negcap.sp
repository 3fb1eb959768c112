.subckt negcap OUTP OUTN VSS IBN

* TAIL MIRROR
XMD IBN IBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4
XMTP SP IBN VSS VSS sg13_lv_nmos w=64u l=0.5u ng=32     $ 8 units, 0.3 mA; wide for a low V_DS,sat
XMTN SN IBN VSS VSS sg13_lv_nmos w=64u l=0.5u ng=32

* CROSS-COUPLED PAIR
XMP OUTP OUTN SP VSS sg13_lv_nmos w=20u l=0.3u ng=4     $ L = 0.3 um for a V_GS below the TIA pair's, tail headroom
XMN OUTN OUTP SN VSS sg13_lv_nmos w=20u l=0.3u ng=4

XC1 SP SN cap_cmim w=6u l=6u                            $ 55 fF typ, 61 fF at cap wcs
.ends negcap

.include coil.spice

* OUTP and OUTN are the tank nodes, brought out for AC and probing only.
.subckt dco VDD VSS EN CLK IREF VTH C5 C4 C3 C2 C1 C0 F62 F61 F60 F59 F58 F57 F56 F55 F54 F53 F52 F51 F50
+ F49 F48 F47 F46 F45 F44 F43 F42 F41 F40 F39 F38 F37 F36 F35 F34 F33 F32 F31 F30 F29 F28 F27 F26
+ F25 F24 F23 F22 F21 F20 F19 F18 F17 F16 F15 F14 F13 F12 F11 F10 F9 F8 F7 F6 F5 F4 F3 F2 F1 F0 D3
+ D2 D1 D0 ABOVE BUFP BUFN OUTP OUTN

* TANK
xcoil OUTP OUTN VDD coil
xcore OUTP OUTN TAIL VG VSS core
xcoarse OUTP OUTN C5 C4 C3 C2 C1 C0 VDD VSS coarse_bank
xfine OUTP OUTN F62 F61 F60 F59 F58 F57 F56 F55 F54 F53 F52 F51 F50 F49 F48 F47 F46 F45 F44 F43 F42 F41 F40 F39
+ F38 F37 F36 F35 F34 F33 F32 F31 F30 F29 F28 F27 F26 F25 F24 F23 F22 F21 F20 F19 F18 F17 F16 F15
+ F14 F13 F12 F11 F10 F9 F8 F7 F6 F5 F4 F3 F2 F1 F0 VDD VSS fine_array

* TAIL AND BIAS
xdac TAIL NB D3 D2 D1 D0 VDD VSS tail_dac
xbias IREF EN C5 C4 C3 NB VG IBD VDD VSS bias

* AMPLITUDE DETECTION
xpeak OUTP OUTN VTH IBD PK REF VDD VSS peak_det
xcmp PK REF CLK EN ABOVE VDD VSS comparator

* OUTPUT BUFFERS
xbufp OUTP BUFP EN VDD VSS buffer
xbufn OUTN BUFN EN VDD VSS buffer

* WIRE LOADS BETWEEN BLOCKS
* The drawn core, tail DAC and fine array bring their own wiring, TAIL included.
* tank: bank and coil feed lines, about 300 um a side
cw_outp OUTP VSS 150f
cw_outn OUTN VSS 150f
cw_tank OUTP OUTN 10f
* bias lines to the DAC, core and detector
cw_nb NB VSS 20f
cw_vg VG VSS 20f
cw_ibd IBD VSS 10f
* detector to comparator
cw_pk PK VSS 5f
cw_ref REF VSS 5f
.ends dco

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -160 0 1 {name=p1 lab=OUTP}
C {iopin.sym} 0 -120 0 1 {name=p2 lab=OUTN}
C {ipin.sym} 0 -80 0 0 {name=p3 lab=F}
C {iopin.sym} 0 -40 0 1 {name=p4 lab=VDD}
C {iopin.sym} 0 0 0 1 {name=p5 lab=VSS}
T {SERIES CAPACITORS} 180 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 260 -180 0 0 {name=CP model=cap_cmim w=1.64e-6 l=1.64e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -210 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} 260 -150 0 1 {name=l2 lab=SWP}
T {1.64u square, 4.3 fF: sets the 2.15 fF on state} 340 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 -40 0 0 {name=CN model=cap_cmim w=1.64e-6 l=1.64e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -70 0 1 {name=l3 lab=OUTN}
C {lab_pin.sym} 260 -10 0 1 {name=l4 lab=SWN}
T {matched to CP} 340 -50 0 0 0.2 0.2 {}
T {SWITCH NODE CAPACITORS} 180 60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 260 160 0 0 {name=CGP model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 130 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 260 190 0 1 {name=l6 lab=SWP}
T {2.0u square, 6.3 fF: most of the node, for a 0.61 fF step that follows the MIM corner} 340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 300 0 0 {name=CGN model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 260 330 0 1 {name=l8 lab=SWN}
T {matched to CGP} 340 290 0 0 0.2 0.2 {}
T {Top plates on VSS, so each switch node is one Metal5 plate under its two MIMs} 180 360 0 0 0.2 0.2 {}
T {SWITCH} 180 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 500 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 470 0 1 {name=l9 lab=SWP}
C {lab_pin.sym} 240 500 0 0 {name=l10 lab=F}
C {lab_pin.sym} 280 530 0 1 {name=l11 lab=SWN}
C {lab_pin.sym} 280 500 0 1 {name=l12 lab=VSS}
T {2u/0.13u: Q near 90 on, 1.4 fF of junction} 340 490 0 0 0.2 0.2 {}
T {NODE BIAS} 180 600 0 0 0.3 0.3 {}
T {Split each bias resistor into short pieces. The kit puts half of a piece's capacitance
at each end, which holds only while its RC is below 1/omega. A long piece is seen
at 2.4 GHz only near the node and would be simulated with too much capacitance.} 180 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 780 0 0 {name=RP1 w=0.5e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 750 0 1 {name=l13 lab=SWP}
C {lab_pin.sym} 260 810 0 1 {name=l14 lab=BIASP}
T {0.5 x 30u, 15.6 kohm: omega RC 0.7 at typical, so the end model holds} 340 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 880 0 0 {name=RP2 w=0.5e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 850 0 1 {name=l17 lab=BIASP}
C {lab_pin.sym} 260 910 0 1 {name=l18 lab=VSS}
T {60u in all: near the least loss that an rppd line gives the off node} 340 870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 980 0 0 {name=RN1 w=0.5e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 950 0 1 {name=l15 lab=SWN}
C {lab_pin.sym} 260 1010 0 1 {name=l16 lab=BIASN}
T {matched to RP1} 340 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 1080 0 0 {name=RN2 w=0.5e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1050 0 1 {name=l19 lab=BIASN}
C {lab_pin.sym} 260 1110 0 1 {name=l20 lab=VSS}
T {matched to RP2} 340 1070 0 0 0.2 0.2 {}
T {VDD is not used, since the nodes sit at VSS in both states} 180 1160 0 0 0.2 0.2 {}

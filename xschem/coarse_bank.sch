v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 1 {name=p1 lab=OUTP}
C {iopin.sym} 0 -360 0 1 {name=p2 lab=OUTN}
C {ipin.sym} 0 -320 0 0 {name=p3 lab=C5}
C {ipin.sym} 0 -280 0 0 {name=p4 lab=C4}
C {ipin.sym} 0 -240 0 0 {name=p5 lab=C3}
C {ipin.sym} 0 -200 0 0 {name=p6 lab=C2}
C {ipin.sym} 0 -160 0 0 {name=p7 lab=C1}
C {ipin.sym} 0 -120 0 0 {name=p8 lab=C0}
C {iopin.sym} 0 -80 0 1 {name=p9 lab=VDD}
C {iopin.sym} 0 -40 0 1 {name=p10 lab=VSS}
T {FIXED CAPACITANCE} 120 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 200 -440 0 0 {name=C_fix1 model=cap_cmim w=9.5e-6 l=9.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -470 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} 200 -410 0 1 {name=l2 lab=OUTN}
T {9.5u square, 137 fF: with C_fix2 sets the top of the band, trimmed with the drawn blocks} 280 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=C_fix2 model=cap_cmim w=9.5e-6 l=9.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -330 0 1 {name=l3 lab=OUTN}
C {lab_pin.sym} 200 -270 0 1 {name=l4 lab=OUTP}
T {matched to C_fix1, reversed so each side sees one bottom plate} 280 -310 0 0 0.2 0.2 {}
T {BIT 5} 1120 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -460 0 0 {name=CSP5 model=cap_cmim w=43.84e-6 l=43.84e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -490 0 1 {name=l5 lab=OUTP}
C {lab_pin.sym} 1200 -430 0 1 {name=l6 lab=SWP5}
T {43.84u square, 2890 fF: 32x bit 0} 1280 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -340 0 0 {name=CSN5 model=cap_cmim w=43.84e-6 l=43.84e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -370 0 1 {name=l7 lab=OUTN}
C {lab_pin.sym} 1200 -310 0 1 {name=l8 lab=SWN5}
T {matched to CSP5} 1280 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -220 0 0 {name=CGP5 model=cap_cmim w=37.255e-6 l=37.255e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -250 0 1 {name=l9 lab=SWP5}
C {lab_pin.sym} 1200 -190 0 1 {name=l10 lab=VSS}
T {37.255u square, 2088 fF: 32x bit 0 less switch and rppd} 1280 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -100 0 0 {name=CGN5 model=cap_cmim w=37.255e-6 l=37.255e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 1 {name=l11 lab=SWN5}
C {lab_pin.sym} 1200 -70 0 1 {name=l12 lab=VSS}
T {matched to CGP5} 1280 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 40 0 0 {name=MS5 l=0.13u w=2112u ng=384 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 10 0 1 {name=l13 lab=SWP5}
C {lab_pin.sym} 1180 40 0 0 {name=l14 lab=G5}
C {lab_pin.sym} 1220 70 0 1 {name=l15 lab=SWN5}
C {lab_pin.sym} 1220 40 0 1 {name=l16 lab=VSS}
T {2112u/0.13u ng=384: 32x bit 0} 1280 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 180 0 0 {name=RP5 w=0.5e-6 l=16e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 150 0 1 {name=l17 lab=CB5}
C {lab_pin.sym} 1200 210 0 1 {name=l18 lab=SWP5}
T {16u, 8 kohm: about 50 ns with its node} 1280 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RN5 w=0.5e-6 l=16e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 1 {name=l19 lab=CB5}
C {lab_pin.sym} 1200 330 0 1 {name=l20 lab=SWN5}
T {matched to RP5} 1280 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 440 0 0 {name=MIP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 410 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1180 440 0 0 {name=l22 lab=C5}
C {lab_pin.sym} 1220 470 0 1 {name=l23 lab=CB5}
C {lab_pin.sym} 1220 440 0 1 {name=l24 lab=VDD}
T {2u/0.13u: drives only the rppd ends} 1280 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 560 0 0 {name=MIN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l25 lab=CB5}
C {lab_pin.sym} 1180 560 0 0 {name=l26 lab=C5}
C {lab_pin.sym} 1220 590 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1220 560 0 1 {name=l28 lab=VSS}
T {1u/0.13u: drives only the rppd ends} 1280 550 0 0 0.2 0.2 {}
T {BIT 4} 2220 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2300 -460 0 0 {name=CSP4 model=cap_cmim w=30.99e-6 l=30.99e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -490 0 1 {name=l29 lab=OUTP}
C {lab_pin.sym} 2300 -430 0 1 {name=l30 lab=SWP4}
T {30.99u square, 1446 fF: 16x bit 0} 2380 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 -340 0 0 {name=CSN4 model=cap_cmim w=30.99e-6 l=30.99e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -370 0 1 {name=l31 lab=OUTN}
C {lab_pin.sym} 2300 -310 0 1 {name=l32 lab=SWN4}
T {matched to CSP4} 2380 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 -220 0 0 {name=CGP4 model=cap_cmim w=26.32e-6 l=26.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -250 0 1 {name=l33 lab=SWP4}
C {lab_pin.sym} 2300 -190 0 1 {name=l34 lab=VSS}
T {26.32u square, 1043 fF: 16x bit 0 less switch and rppd} 2380 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 -100 0 0 {name=CGN4 model=cap_cmim w=26.32e-6 l=26.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -130 0 1 {name=l35 lab=SWN4}
C {lab_pin.sym} 2300 -70 0 1 {name=l36 lab=VSS}
T {matched to CGP4} 2380 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 40 0 0 {name=MS4 l=0.13u w=1056u ng=192 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 10 0 1 {name=l37 lab=SWP4}
C {lab_pin.sym} 2280 40 0 0 {name=l38 lab=G4}
C {lab_pin.sym} 2320 70 0 1 {name=l39 lab=SWN4}
C {lab_pin.sym} 2320 40 0 1 {name=l40 lab=VSS}
T {1056u/0.13u ng=192: 16x bit 0} 2380 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 180 0 0 {name=RP4 w=0.5e-6 l=32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 150 0 1 {name=l41 lab=CB4}
C {lab_pin.sym} 2300 210 0 1 {name=l42 lab=SWP4}
T {32u, 17 kohm: about 50 ns with its node} 2380 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 300 0 0 {name=RN4 w=0.5e-6 l=32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 270 0 1 {name=l43 lab=CB4}
C {lab_pin.sym} 2300 330 0 1 {name=l44 lab=SWN4}
T {matched to RP4} 2380 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 440 0 0 {name=MIP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 410 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 2280 440 0 0 {name=l46 lab=C4}
C {lab_pin.sym} 2320 470 0 1 {name=l47 lab=CB4}
C {lab_pin.sym} 2320 440 0 1 {name=l48 lab=VDD}
T {2u/0.13u: drives only the rppd ends} 2380 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 560 0 0 {name=MIN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 530 0 1 {name=l49 lab=CB4}
C {lab_pin.sym} 2280 560 0 0 {name=l50 lab=C4}
C {lab_pin.sym} 2320 590 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 2320 560 0 1 {name=l52 lab=VSS}
T {1u/0.13u: drives only the rppd ends} 2380 550 0 0 0.2 0.2 {}
T {BIT 3} 3320 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3400 -460 0 0 {name=CSP3 model=cap_cmim w=21.905e-6 l=21.905e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 -490 0 1 {name=l53 lab=OUTP}
C {lab_pin.sym} 3400 -430 0 1 {name=l54 lab=SWP3}
T {21.905u square, 723 fF: 8x bit 0} 3480 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 -340 0 0 {name=CSN3 model=cap_cmim w=21.905e-6 l=21.905e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 -370 0 1 {name=l55 lab=OUTN}
C {lab_pin.sym} 3400 -310 0 1 {name=l56 lab=SWN3}
T {matched to CSP3} 3480 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 -220 0 0 {name=CGP3 model=cap_cmim w=18.57e-6 l=18.57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 -250 0 1 {name=l57 lab=SWP3}
C {lab_pin.sym} 3400 -190 0 1 {name=l58 lab=VSS}
T {18.57u square, 520 fF: 8x bit 0 less switch and rppd} 3480 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 -100 0 0 {name=CGN3 model=cap_cmim w=18.57e-6 l=18.57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 -130 0 1 {name=l59 lab=SWN3}
C {lab_pin.sym} 3400 -70 0 1 {name=l60 lab=VSS}
T {matched to CGP3} 3480 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 40 0 0 {name=MS3 l=0.13u w=528u ng=96 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 10 0 1 {name=l61 lab=SWP3}
C {lab_pin.sym} 3380 40 0 0 {name=l62 lab=G3}
C {lab_pin.sym} 3420 70 0 1 {name=l63 lab=SWN3}
C {lab_pin.sym} 3420 40 0 1 {name=l64 lab=VSS}
T {528u/0.13u ng=96: 8x bit 0} 3480 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3400 180 0 0 {name=RP3 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 150 0 1 {name=l65 lab=CB3}
C {lab_pin.sym} 3400 210 0 1 {name=l66 lab=SWP3}
T {64u, 33 kohm: about 50 ns with its node} 3480 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3400 300 0 0 {name=RN3 w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 270 0 1 {name=l67 lab=CB3}
C {lab_pin.sym} 3400 330 0 1 {name=l68 lab=SWN3}
T {matched to RP3} 3480 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 440 0 0 {name=MIP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 410 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 3380 440 0 0 {name=l70 lab=C3}
C {lab_pin.sym} 3420 470 0 1 {name=l71 lab=CB3}
C {lab_pin.sym} 3420 440 0 1 {name=l72 lab=VDD}
T {2u/0.13u: drives only the rppd ends} 3480 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 560 0 0 {name=MIN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 530 0 1 {name=l73 lab=CB3}
C {lab_pin.sym} 3380 560 0 0 {name=l74 lab=C3}
C {lab_pin.sym} 3420 590 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 3420 560 0 1 {name=l76 lab=VSS}
T {1u/0.13u: drives only the rppd ends} 3480 550 0 0 0.2 0.2 {}
T {BIT 2} 4420 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 4500 -460 0 0 {name=CSP2 model=cap_cmim w=15.485e-6 l=15.485e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4500 -490 0 1 {name=l77 lab=OUTP}
C {lab_pin.sym} 4500 -430 0 1 {name=l78 lab=SWP2}
T {15.485u square, 362 fF: 4x bit 0} 4580 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4500 -340 0 0 {name=CSN2 model=cap_cmim w=15.485e-6 l=15.485e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4500 -370 0 1 {name=l79 lab=OUTN}
C {lab_pin.sym} 4500 -310 0 1 {name=l80 lab=SWN2}
T {matched to CSP2} 4580 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4500 -220 0 0 {name=CGP2 model=cap_cmim w=13.045e-6 l=13.045e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4500 -250 0 1 {name=l81 lab=SWP2}
C {lab_pin.sym} 4500 -190 0 1 {name=l82 lab=VSS}
T {13.045u square, 257 fF: 4x bit 0 less switch and rppd} 4580 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4500 -100 0 0 {name=CGN2 model=cap_cmim w=13.045e-6 l=13.045e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4500 -130 0 1 {name=l83 lab=SWN2}
C {lab_pin.sym} 4500 -70 0 1 {name=l84 lab=VSS}
T {matched to CGP2} 4580 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 40 0 0 {name=MS2 l=0.13u w=264u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 10 0 1 {name=l85 lab=SWP2}
C {lab_pin.sym} 4480 40 0 0 {name=l86 lab=G2}
C {lab_pin.sym} 4520 70 0 1 {name=l87 lab=SWN2}
C {lab_pin.sym} 4520 40 0 1 {name=l88 lab=VSS}
T {264u/0.13u ng=48: 4x bit 0} 4580 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4500 180 0 0 {name=RP2 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4500 150 0 1 {name=l89 lab=CB2}
C {lab_pin.sym} 4500 210 0 1 {name=l90 lab=SWP2}
T {100u, 52 kohm: capped here, as bit 0} 4580 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4500 300 0 0 {name=RN2 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4500 270 0 1 {name=l91 lab=CB2}
C {lab_pin.sym} 4500 330 0 1 {name=l92 lab=SWN2}
T {matched to RP2} 4580 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 440 0 0 {name=MIP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 410 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 4480 440 0 0 {name=l94 lab=C2}
C {lab_pin.sym} 4520 470 0 1 {name=l95 lab=CB2}
C {lab_pin.sym} 4520 440 0 1 {name=l96 lab=VDD}
T {2u/0.13u: drives only the rppd ends} 4580 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 560 0 0 {name=MIN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 530 0 1 {name=l97 lab=CB2}
C {lab_pin.sym} 4480 560 0 0 {name=l98 lab=C2}
C {lab_pin.sym} 4520 590 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 4520 560 0 1 {name=l100 lab=VSS}
T {1u/0.13u: drives only the rppd ends} 4580 550 0 0 0.2 0.2 {}
T {BIT 1} 5520 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 5600 -460 0 0 {name=CSP1 model=cap_cmim w=10.945e-6 l=10.945e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5600 -490 0 1 {name=l101 lab=OUTP}
C {lab_pin.sym} 5600 -430 0 1 {name=l102 lab=SWP1}
T {10.945u square, 181 fF: 2x bit 0} 5680 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5600 -340 0 0 {name=CSN1 model=cap_cmim w=10.945e-6 l=10.945e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5600 -370 0 1 {name=l103 lab=OUTN}
C {lab_pin.sym} 5600 -310 0 1 {name=l104 lab=SWN1}
T {matched to CSP1} 5680 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5600 -220 0 0 {name=CGP1 model=cap_cmim w=9.135e-6 l=9.135e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5600 -250 0 1 {name=l105 lab=SWP1}
C {lab_pin.sym} 5600 -190 0 1 {name=l106 lab=VSS}
T {9.135u square, 127 fF: 2x bit 0 less switch and rppd} 5680 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5600 -100 0 0 {name=CGN1 model=cap_cmim w=9.135e-6 l=9.135e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5600 -130 0 1 {name=l107 lab=SWN1}
C {lab_pin.sym} 5600 -70 0 1 {name=l108 lab=VSS}
T {matched to CGP1} 5680 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 40 0 0 {name=MS1 l=0.13u w=132u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 10 0 1 {name=l109 lab=SWP1}
C {lab_pin.sym} 5580 40 0 0 {name=l110 lab=G1}
C {lab_pin.sym} 5620 70 0 1 {name=l111 lab=SWN1}
C {lab_pin.sym} 5620 40 0 1 {name=l112 lab=VSS}
T {132u/0.13u ng=24: 2x bit 0} 5680 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5600 180 0 0 {name=RP1 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5600 150 0 1 {name=l113 lab=CB1}
C {lab_pin.sym} 5600 210 0 1 {name=l114 lab=SWP1}
T {100u, 52 kohm: capped here, as bit 0} 5680 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5600 300 0 0 {name=RN1 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5600 270 0 1 {name=l115 lab=CB1}
C {lab_pin.sym} 5600 330 0 1 {name=l116 lab=SWN1}
T {matched to RP1} 5680 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 440 0 0 {name=MIP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 410 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 5580 440 0 0 {name=l118 lab=C1}
C {lab_pin.sym} 5620 470 0 1 {name=l119 lab=CB1}
C {lab_pin.sym} 5620 440 0 1 {name=l120 lab=VDD}
T {2u/0.13u: drives only the rppd ends} 5680 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 560 0 0 {name=MIN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 530 0 1 {name=l121 lab=CB1}
C {lab_pin.sym} 5580 560 0 0 {name=l122 lab=C1}
C {lab_pin.sym} 5620 590 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 5620 560 0 1 {name=l124 lab=VSS}
T {1u/0.13u: drives only the rppd ends} 5680 550 0 0 0.2 0.2 {}
T {BIT 0} 6620 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 6700 -460 0 0 {name=CSP0 model=cap_cmim w=7.74e-6 l=7.74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6700 -490 0 1 {name=l125 lab=OUTP}
C {lab_pin.sym} 6700 -430 0 1 {name=l126 lab=SWP0}
T {7.74u square, 91 fF: 21.7 fF step with its node at 1.08x} 6780 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6700 -340 0 0 {name=CSN0 model=cap_cmim w=7.74e-6 l=7.74e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6700 -370 0 1 {name=l127 lab=OUTN}
C {lab_pin.sym} 6700 -310 0 1 {name=l128 lab=SWN0}
T {matched to CSP0} 6780 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6700 -220 0 0 {name=CGP0 model=cap_cmim w=6.34e-6 l=6.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6700 -250 0 1 {name=l129 lab=SWP0}
C {lab_pin.sym} 6700 -190 0 1 {name=l130 lab=VSS}
T {6.34u square, 61 fF: node at 1.08x CSP0 with switch and rppd, so on/off stays below 2} 6780 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6700 -100 0 0 {name=CGN0 model=cap_cmim w=6.34e-6 l=6.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6700 -130 0 1 {name=l131 lab=SWN0}
C {lab_pin.sym} 6700 -70 0 1 {name=l132 lab=VSS}
T {matched to CGP0} 6780 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6700 40 0 0 {name=MS0 l=0.13u w=66u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6720 10 0 1 {name=l133 lab=SWP0}
C {lab_pin.sym} 6680 40 0 0 {name=l134 lab=G0}
C {lab_pin.sym} 6720 70 0 1 {name=l135 lab=SWN0}
C {lab_pin.sym} 6720 40 0 1 {name=l136 lab=VSS}
T {66u/0.13u ng=12: Q near 150 on, 5.5u fingers} 6780 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6700 180 0 0 {name=RP0 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6700 150 0 1 {name=l137 lab=CB0}
C {lab_pin.sym} 6700 210 0 1 {name=l138 lab=SWP0}
T {100u, 52 kohm: floats the node at 2.4 GHz, 10 ns to settle} 6780 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6700 300 0 0 {name=RN0 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6700 270 0 1 {name=l139 lab=CB0}
C {lab_pin.sym} 6700 330 0 1 {name=l140 lab=SWN0}
T {matched to RP0} 6780 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6700 440 0 0 {name=MIP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6720 410 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 6680 440 0 0 {name=l142 lab=C0}
C {lab_pin.sym} 6720 470 0 1 {name=l143 lab=CB0}
C {lab_pin.sym} 6720 440 0 1 {name=l144 lab=VDD}
T {2u/0.13u: drives only the rppd ends} 6780 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6700 560 0 0 {name=MIN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6720 530 0 1 {name=l145 lab=CB0}
C {lab_pin.sym} 6680 560 0 0 {name=l146 lab=C0}
C {lab_pin.sym} 6720 590 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 6720 560 0 1 {name=l148 lab=VSS}
T {1u/0.13u: drives only the rppd ends} 6780 550 0 0 0.2 0.2 {}
T {SWITCHED CELLS: NODES BIASED TO THE COMPLEMENT OF C[k]} 1120 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MDP5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l149 lab=SWP5}
C {lab_pin.sym} 1180 700 0 0 {name=l150 lab=C5}
C {lab_pin.sym} 1220 730 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 1220 700 0 1 {name=l152 lab=VSS}
T {4u: empties 3 pF of node in a few ns at turn-on} 1280 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 820 0 0 {name=MDN5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 790 0 1 {name=l153 lab=SWN5}
C {lab_pin.sym} 1180 820 0 0 {name=l154 lab=C5}
C {lab_pin.sym} 1220 850 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 1220 820 0 1 {name=l156 lab=VSS}
T {matched to MDP5} 1280 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 700 0 0 {name=MDP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 670 0 1 {name=l157 lab=SWP4}
C {lab_pin.sym} 2280 700 0 0 {name=l158 lab=C4}
C {lab_pin.sym} 2320 730 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 2320 700 0 1 {name=l160 lab=VSS}
T {2u, half of bit 5} 2380 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 820 0 0 {name=MDN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 790 0 1 {name=l161 lab=SWN4}
C {lab_pin.sym} 2280 820 0 0 {name=l162 lab=C4}
C {lab_pin.sym} 2320 850 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 2320 820 0 1 {name=l164 lab=VSS}
T {matched to MDP4} 2380 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 700 0 0 {name=MDP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 670 0 1 {name=l165 lab=SWP3}
C {lab_pin.sym} 3380 700 0 0 {name=l166 lab=C3}
C {lab_pin.sym} 3420 730 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 3420 700 0 1 {name=l168 lab=VSS}
T {1u, a quarter of bit 5} 3480 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 820 0 0 {name=MDN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 790 0 1 {name=l169 lab=SWN3}
C {lab_pin.sym} 3380 820 0 0 {name=l170 lab=C3}
C {lab_pin.sym} 3420 850 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 3420 820 0 1 {name=l172 lab=VSS}
T {matched to MDP3} 3480 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 700 0 0 {name=MDP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 670 0 1 {name=l173 lab=SWP2}
C {lab_pin.sym} 4480 700 0 0 {name=l174 lab=C2}
C {lab_pin.sym} 4520 730 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 4520 700 0 1 {name=l176 lab=VSS}
T {0.5u, the node settles by its rppd too} 4580 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 820 0 0 {name=MDN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 790 0 1 {name=l177 lab=SWN2}
C {lab_pin.sym} 4480 820 0 0 {name=l178 lab=C2}
C {lab_pin.sym} 4520 850 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 4520 820 0 1 {name=l180 lab=VSS}
T {matched to MDP2} 4580 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 700 0 0 {name=MDP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 670 0 1 {name=l181 lab=SWP1}
C {lab_pin.sym} 5580 700 0 0 {name=l182 lab=C1}
C {lab_pin.sym} 5620 730 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 5620 700 0 1 {name=l184 lab=VSS}
T {0.5u} 5680 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 820 0 0 {name=MDN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 790 0 1 {name=l185 lab=SWN1}
C {lab_pin.sym} 5580 820 0 0 {name=l186 lab=C1}
C {lab_pin.sym} 5620 850 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 5620 820 0 1 {name=l188 lab=VSS}
T {matched to MDP1} 5680 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6700 700 0 0 {name=MDP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6720 670 0 1 {name=l189 lab=SWP0}
C {lab_pin.sym} 6680 700 0 0 {name=l190 lab=C0}
C {lab_pin.sym} 6720 730 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 6720 700 0 1 {name=l192 lab=VSS}
T {0.5u} 6780 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6700 820 0 0 {name=MDN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6720 790 0 1 {name=l193 lab=SWN0}
C {lab_pin.sym} 6680 820 0 0 {name=l194 lab=C0}
C {lab_pin.sym} 6720 850 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 6720 820 0 1 {name=l196 lab=VSS}
T {matched to MDP0} 6780 810 0 0 0.2 0.2 {}
T {TURN-ON PULL-DOWNS: THE SWITCH CLOSES WITHOUT WAITING FOR THE RPPD} 1120 640 0 0 0.3 0.3 {}
T {SWITCH GATES: SLOW ON, FAST OFF} 1120 920 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=RG5 w=0.5e-6 l=2.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 970 0 1 {name=l197 lab=C5}
C {lab_pin.sym} 1200 1030 0 1 {name=l198 lab=G5}
T {2.2u, about 1.1 kohm: near 4 ns with the switch gate, so its overlap charge lands on an emptied node} 1280 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1150 0 0 {name=MDG5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1120 0 1 {name=l199 lab=G5}
C {lab_pin.sym} 1180 1150 0 0 {name=l200 lab=CB5}
C {lab_pin.sym} 1220 1180 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 1220 1150 0 1 {name=l202 lab=VSS}
T {4u, as MDP5: takes the gate down at once when C5 falls} 1280 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 1000 0 0 {name=RG4 w=0.5e-6 l=4.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 970 0 1 {name=l203 lab=C4}
C {lab_pin.sym} 2300 1030 0 1 {name=l204 lab=G4}
T {4.4u, about 2.2 kohm: twice bit 5 for half its gate} 2380 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1150 0 0 {name=MDG4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1120 0 1 {name=l205 lab=G4}
C {lab_pin.sym} 2280 1150 0 0 {name=l206 lab=CB4}
C {lab_pin.sym} 2320 1180 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 2320 1150 0 1 {name=l208 lab=VSS}
T {2u, as MDP4} 2380 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3400 1000 0 0 {name=RG3 w=0.5e-6 l=8.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 970 0 1 {name=l209 lab=C3}
C {lab_pin.sym} 3400 1030 0 1 {name=l210 lab=G3}
T {8.8u, about 4.5 kohm: twice bit 4 for half its gate} 3480 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1150 0 0 {name=MDG3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 1120 0 1 {name=l211 lab=G3}
C {lab_pin.sym} 3380 1150 0 0 {name=l212 lab=CB3}
C {lab_pin.sym} 3420 1180 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 3420 1150 0 1 {name=l214 lab=VSS}
T {1u, as MDP3} 3480 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4500 1000 0 0 {name=RG2 w=0.5e-6 l=17.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4500 970 0 1 {name=l215 lab=C2}
C {lab_pin.sym} 4500 1030 0 1 {name=l216 lab=G2}
T {17.6u, about 9.0 kohm: twice bit 3 for half its gate} 4580 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1150 0 0 {name=MDG2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 1120 0 1 {name=l217 lab=G2}
C {lab_pin.sym} 4480 1150 0 0 {name=l218 lab=CB2}
C {lab_pin.sym} 4520 1180 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 4520 1150 0 1 {name=l220 lab=VSS}
T {0.5u, as MDP2} 4580 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5600 1000 0 0 {name=RG1 w=0.5e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5600 970 0 1 {name=l221 lab=C1}
C {lab_pin.sym} 5600 1030 0 1 {name=l222 lab=G1}
T {35u, about 17.9 kohm: twice bit 2 for half its gate} 5680 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1150 0 0 {name=MDG1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 1120 0 1 {name=l223 lab=G1}
C {lab_pin.sym} 5580 1150 0 0 {name=l224 lab=CB1}
C {lab_pin.sym} 5620 1180 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 5620 1150 0 1 {name=l226 lab=VSS}
T {0.5u, as MDP1} 5680 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6700 1000 0 0 {name=RG0 w=0.5e-6 l=70e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6700 970 0 1 {name=l227 lab=C0}
C {lab_pin.sym} 6700 1030 0 1 {name=l228 lab=G0}
T {70u, about 35.7 kohm: twice bit 1 for half its gate} 6780 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6700 1150 0 0 {name=MDG0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6720 1120 0 1 {name=l229 lab=G0}
C {lab_pin.sym} 6680 1150 0 0 {name=l230 lab=CB0}
C {lab_pin.sym} 6720 1180 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 6720 1150 0 1 {name=l232 lab=VSS}
T {0.5u, as MDP0} 6780 1140 0 0 0.2 0.2 {}

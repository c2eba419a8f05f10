v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -280 0 1 {name=p1 lab=TAIL}
C {ipin.sym} 0 -240 0 0 {name=p2 lab=NB}
C {ipin.sym} 0 -200 0 0 {name=p3 lab=D3}
C {ipin.sym} 0 -160 0 0 {name=p4 lab=D2}
C {ipin.sym} 0 -120 0 0 {name=p5 lab=D1}
C {ipin.sym} 0 -80 0 0 {name=p6 lab=D0}
C {iopin.sym} 0 -40 0 1 {name=p7 lab=VDD}
C {iopin.sym} 0 0 0 1 {name=p8 lab=VSS}
T {CURRENT UNITS} 120 -420 0 0 0.3 0.3 {}
T {STEERING SWITCHES} 120 -120 0 0 0.3 0.3 {}
T {COMPLEMENT INVERTERS} 120 180 0 0 0.3 0.3 {}
T {TAIL CAPACITOR} 1420 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=M0 l=0.5u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l1 lab=X0}
C {lab_pin.sym} 180 -300 0 0 {name=l2 lab=NB}
C {lab_pin.sym} 220 -270 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 -300 0 1 {name=l4 lab=VSS}
T {W/L of 100 keeps Vdsat near 0.13 V at full scale cold, ten NB diode fingers} 140 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M4 l=0.13u w=90u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=D0}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=X0}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
T {drops under 20 mV at 1.08 V cold up to 1.3 Vpp} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=M8 l=0.13u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l10 lab=DB0}
C {lab_pin.sym} 360 30 0 1 {name=l11 lab=X0}
C {lab_pin.sym} 360 0 0 1 {name=l12 lab=VSS}
T {a sixth of the tail switch, X stays near the tail level} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 180 300 0 0 {name=l14 lab=D0}
C {lab_pin.sym} 220 330 0 1 {name=l15 lab=DB0}
C {lab_pin.sym} 220 300 0 1 {name=l16 lab=VDD}
T {scaled with the bit} 140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 450 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l17 lab=DB0}
C {lab_pin.sym} 180 450 0 0 {name=l18 lab=D0}
C {lab_pin.sym} 220 480 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 450 0 1 {name=l20 lab=VSS}
T {half of the inverter PMOS} 140 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=M1 l=0.5u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l21 lab=X1}
C {lab_pin.sym} 480 -300 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 520 -270 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 -300 0 1 {name=l24 lab=VSS}
T {2 units, same 5u fingers} 440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M5 l=0.13u w=180u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l25 lab=TAIL}
C {lab_pin.sym} 480 0 0 0 {name=l26 lab=D1}
C {lab_pin.sym} 520 30 0 1 {name=l27 lab=X1}
C {lab_pin.sym} 520 0 0 1 {name=l28 lab=VSS}
T {scaled with the bit current} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M9 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l30 lab=DB1}
C {lab_pin.sym} 660 30 0 1 {name=l31 lab=X1}
C {lab_pin.sym} 660 0 0 1 {name=l32 lab=VSS}
T {scaled with the bit current} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 480 300 0 0 {name=l34 lab=D1}
C {lab_pin.sym} 520 330 0 1 {name=l35 lab=DB1}
C {lab_pin.sym} 520 300 0 1 {name=l36 lab=VDD}
T {scaled with the bit} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 450 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 420 0 1 {name=l37 lab=DB1}
C {lab_pin.sym} 480 450 0 0 {name=l38 lab=D1}
C {lab_pin.sym} 520 480 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 520 450 0 1 {name=l40 lab=VSS}
T {half of the inverter PMOS} 440 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=M2 l=0.5u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l41 lab=X2}
C {lab_pin.sym} 780 -300 0 0 {name=l42 lab=NB}
C {lab_pin.sym} 820 -270 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 820 -300 0 1 {name=l44 lab=VSS}
T {4 units, same 5u fingers} 740 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M6 l=0.13u w=360u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l45 lab=TAIL}
C {lab_pin.sym} 780 0 0 0 {name=l46 lab=D2}
C {lab_pin.sym} 820 30 0 1 {name=l47 lab=X2}
C {lab_pin.sym} 820 0 0 1 {name=l48 lab=VSS}
T {scaled with the bit current} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 0 0 0 {name=M10 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l50 lab=DB2}
C {lab_pin.sym} 960 30 0 1 {name=l51 lab=X2}
C {lab_pin.sym} 960 0 0 1 {name=l52 lab=VSS}
T {scaled with the bit current} 880 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l54 lab=D2}
C {lab_pin.sym} 820 330 0 1 {name=l55 lab=DB2}
C {lab_pin.sym} 820 300 0 1 {name=l56 lab=VDD}
T {scaled with the bit} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l57 lab=DB2}
C {lab_pin.sym} 780 450 0 0 {name=l58 lab=D2}
C {lab_pin.sym} 820 480 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 820 450 0 1 {name=l60 lab=VSS}
T {half of the inverter PMOS} 740 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=M3 l=0.5u w=400u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l61 lab=X3}
C {lab_pin.sym} 1080 -300 0 0 {name=l62 lab=NB}
C {lab_pin.sym} 1120 -270 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1120 -300 0 1 {name=l64 lab=VSS}
T {8 units, same 5u fingers} 1040 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M7 l=0.13u w=720u ng=144 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l65 lab=TAIL}
C {lab_pin.sym} 1080 0 0 0 {name=l66 lab=D3}
C {lab_pin.sym} 1120 30 0 1 {name=l67 lab=X3}
C {lab_pin.sym} 1120 0 0 1 {name=l68 lab=VSS}
T {scaled with the bit current} 1040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=M11 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l70 lab=DB3}
C {lab_pin.sym} 1260 30 0 1 {name=l71 lab=X3}
C {lab_pin.sym} 1260 0 0 1 {name=l72 lab=VSS}
T {scaled with the bit current} 1180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=M15 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1080 300 0 0 {name=l74 lab=D3}
C {lab_pin.sym} 1120 330 0 1 {name=l75 lab=DB3}
C {lab_pin.sym} 1120 300 0 1 {name=l76 lab=VDD}
T {sized to the dump switch gate} 1040 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 450 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 420 0 1 {name=l77 lab=DB3}
C {lab_pin.sym} 1080 450 0 0 {name=l78 lab=D3}
C {lab_pin.sym} 1120 480 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1120 450 0 1 {name=l80 lab=VSS}
T {half of the inverter PMOS} 1040 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -300 0 0 {name=C1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 1 {name=l81 lab=TAIL}
C {lab_pin.sym} 1500 -270 0 1 {name=l82 lab=VSS}
T {two 58u squares give 10 pF, under the MIM area limit each} 1440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 -300 0 0 {name=C2 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -330 0 1 {name=l83 lab=TAIL}
C {lab_pin.sym} 1700 -270 0 1 {name=l84 lab=VSS}
T {matched to C1} 1640 -250 0 0 0.2 0.2 {}

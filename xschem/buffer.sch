v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -120 0 0 {name=p1 lab=IN}
C {opin.sym} 0 -80 0 1 {name=p2 lab=OUT}
C {ipin.sym} 0 -60 0 0 {name=p5 lab=EN}
C {iopin.sym} 0 -40 0 1 {name=p3 lab=VDD}
C {iopin.sym} 0 0 0 1 {name=p4 lab=VSS}
T {INPUT COUPLING} 120 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 200 -160 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -190 0 1 {name=l1 lab=X}
C {lab_pin.sym} 200 -130 0 1 {name=l2 lab=IN}
T {0.6 pF: 0.85 of the tank swing reaches X when slow and cold, bottom plate on the tank} 140 -110 0 0 0.2 0.2 {}
T {SELF-BIASED INVERTER} 120 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l3 lab=Y}
C {lab_pin.sym} 180 100 0 0 {name=l4 lab=X}
C {lab_pin.sym} 220 130 0 1 {name=l5 lab=FOOT}
C {lab_pin.sym} 220 100 0 1 {name=l6 lab=VSS}
T {gain at 2.9 GHz when slow and cold} 140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 100 0 0 {name=M2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 70 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 740 100 0 0 {name=l8 lab=X}
C {lab_pin.sym} 780 130 0 1 {name=l9 lab=Y}
C {lab_pin.sym} 780 100 0 1 {name=l10 lab=VDD}
T {twice M1, trip point near half the supply} 700 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 100 0 0 {name=R1 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 70 0 1 {name=l11 lab=Y}
C {lab_pin.sym} 1320 130 0 1 {name=l12 lab=X}
T {52 kohm: biases X at the trip point and barely loads the tank} 1260 150 0 0 0.2 0.2 {}
T {OUTPUT INVERTER} 120 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=M3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 180 360 0 0 {name=l14 lab=Y}
C {lab_pin.sym} 220 390 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 360 0 1 {name=l16 lab=VSS}
T {drives 20 fF rail to rail at 2.9 GHz} 140 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 360 0 0 {name=M4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 740 360 0 0 {name=l18 lab=Y}
C {lab_pin.sym} 780 390 0 1 {name=l19 lab=OUT}
C {lab_pin.sym} 780 360 0 1 {name=l20 lab=VDD}
T {twice M3} 700 410 0 0 0.2 0.2 {}
T {DISABLE} 120 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 620 0 0 {name=M5 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 590 0 1 {name=l21 lab=FOOT}
C {lab_pin.sym} 180 620 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 220 650 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 620 0 1 {name=l24 lab=VSS}
T {footer, twice M1 so the self-biased trip point moves little} 140 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 620 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 590 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 740 620 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 780 650 0 1 {name=l27 lab=X}
C {lab_pin.sym} 780 620 0 1 {name=l28 lab=VDD}
T {parks X at VDD while EN is low, so Y follows and OUT rests low; small, as it loads the input} 700 670 0 0 0.2 0.2 {}

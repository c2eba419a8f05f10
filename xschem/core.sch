v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CROSS-COUPLED PAIR} 120 -220 0 0 0.3 0.3 {}
T {CLASS-C GATE COUPLING AND BIAS} 620 -220 0 0 0.3 0.3 {}
C {iopin.sym} 0 -160 0 1 {name=p1 lab=OUTP}
C {iopin.sym} 0 -120 0 1 {name=p2 lab=OUTN}
C {iopin.sym} 0 -80 0 1 {name=p3 lab=TAIL}
C {ipin.sym} 0 -40 0 0 {name=p4 lab=VG}
C {iopin.sym} 0 0 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
T {120u/0.13u: moderate inversion at the start code, so gm/I covers the tank loss hot} 120 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=G1}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to M1} 340 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=OUTN}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=G2}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 -80 0 0 {name=C1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
T {36u square, 1.95 pF: about 0.9 coupling onto the pair's gate} 660 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 -110 0 1 {name=l9 lab=OUTN}
C {lab_pin.sym} 640 -50 0 1 {name=l10 lab=G1}
C {sg13g2_pr/cap_cmim.sym} 640 80 0 0 {name=C2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
T {matched to C1} 660 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 50 0 1 {name=l11 lab=OUTP}
C {lab_pin.sym} 640 110 0 1 {name=l12 lab=G2}
C {sg13g2_pr/rppd.sym} 1000 -80 0 0 {name=R1 w=0.5e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {3.3 kohm: 6.5 ns with C1, so the gate level follows an amplitude step; 12x the tank impedance} 1020 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -110 0 1 {name=l13 lab=VG}
C {lab_pin.sym} 1000 -50 0 1 {name=l14 lab=G1}
C {sg13g2_pr/rppd.sym} 1000 80 0 0 {name=R2 w=0.5e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {matched to R1} 1020 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 50 0 1 {name=l15 lab=VG}
C {lab_pin.sym} 1000 110 0 1 {name=l16 lab=G2}

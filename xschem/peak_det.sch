v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -280 0 0 {name=p1 lab=OUTP}
C {ipin.sym} 0 -240 0 0 {name=p2 lab=OUTN}
C {ipin.sym} 0 -200 0 0 {name=p3 lab=VTH}
C {ipin.sym} 0 -160 0 0 {name=p4 lab=IBD}
C {opin.sym} 0 -120 0 1 {name=p5 lab=PK}
C {opin.sym} 0 -80 0 1 {name=p6 lab=REF}
C {iopin.sym} 0 -40 0 1 {name=p7 lab=VDD}
C {iopin.sym} 0 0 0 1 {name=p8 lab=VSS}
T {GATE COUPLING AND BIAS} 120 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 200 -320 0 0 {name=CP model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -350 0 1 {name=l1 lab=GP}
C {lab_pin.sym} 200 -290 0 1 {name=l2 lab=OUTP}
T {2.4 pF: coupling 0.97 into the wide follower, so a MIM corner moves the trip by 0.3% at most; bottom plate on the tank} 140 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 -320 0 0 {name=CN model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 -350 0 1 {name=l3 lab=GN}
C {lab_pin.sym} 760 -290 0 1 {name=l4 lab=OUTN}
T {matched to CP} 700 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 -320 0 0 {name=RBP w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -350 0 1 {name=l5 lab=VB}
C {lab_pin.sym} 1320 -290 0 1 {name=l6 lab=GP}
T {52 kohm: 200 times the tank impedance} 1260 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1880 -320 0 0 {name=RBN w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 -350 0 1 {name=l7 lab=VB}
C {lab_pin.sym} 1880 -290 0 1 {name=l8 lab=GN}
T {matched to RBP} 1820 -270 0 0 0.2 0.2 {}
T {THRESHOLD DIVIDER} 120 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 -60 0 0 {name=RT w=1e-6 l=192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -90 0 1 {name=l9 lab=VTH}
C {lab_pin.sym} 200 -30 0 1 {name=l10 lab=VB}
T {50 kohm unit, long enough for a 0.05% ratio} 140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 -60 0 0 {name=RB1 w=1e-6 l=192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -90 0 1 {name=l11 lab=VB}
C {lab_pin.sym} 760 -30 0 1 {name=l12 lab=B1}
T {unit} 700 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 -60 0 0 {name=RB2 w=1e-6 l=192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -90 0 1 {name=l13 lab=B1}
C {lab_pin.sym} 1320 -30 0 1 {name=l14 lab=B2}
T {unit} 1260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1880 -60 0 0 {name=RB3 w=1e-6 l=192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 -90 0 1 {name=l15 lab=B2}
C {lab_pin.sym} 1880 -30 0 1 {name=l16 lab=B3}
T {unit} 1820 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2440 -60 0 0 {name=RB4 w=1e-6 l=192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 -90 0 1 {name=l17 lab=B3}
C {lab_pin.sym} 2440 -30 0 1 {name=l18 lab=VSS}
T {unit, so VB is 0.8 VTH} 2380 -10 0 0 0.2 0.2 {}
T {FOLLOWERS AND REPLICA} 120 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MP l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 180 200 0 0 {name=l20 lab=GP}
C {lab_pin.sym} 220 230 0 1 {name=l21 lab=PK}
C {lab_pin.sym} 220 200 0 1 {name=l22 lab=VSS}
T {32 um2 for 0.63 mV sigma at PK with MR, 70 fF on the tank} 140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 200 0 0 {name=MN l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 170 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 740 200 0 0 {name=l24 lab=GN}
C {lab_pin.sym} 780 230 0 1 {name=l25 lab=PK}
C {lab_pin.sym} 780 200 0 1 {name=l26 lab=VSS}
T {matched to MP} 700 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 200 0 0 {name=MR l=1u w=96u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 170 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1300 200 0 0 {name=l28 lab=VTH}
C {lab_pin.sym} 1340 230 0 1 {name=l29 lab=REF}
C {lab_pin.sym} 1340 200 0 1 {name=l30 lab=VSS}
T {3 follower widths at 8.5 times the mean current of one, so its Vgs holds the conduction loss flat over temperature} 1260 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1880 200 0 0 {name=CH model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1880 170 0 1 {name=l31 lab=PK}
C {lab_pin.sym} 1880 230 0 1 {name=l32 lab=VSS}
T {hold, the comparator input adds 150 fF} 1820 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2440 200 0 0 {name=CHR model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2440 170 0 1 {name=l33 lab=REF}
C {lab_pin.sym} 2440 230 0 1 {name=l34 lab=VSS}
T {matched to CH} 2380 250 0 0 0.2 0.2 {}
T {SINKS FROM IBD} 120 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 460 0 0 {name=MD l=8u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l35 lab=IBD}
C {lab_pin.sym} 180 460 0 0 {name=l36 lab=IBD}
C {lab_pin.sym} 220 490 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 220 460 0 1 {name=l38 lab=VSS}
T {five 2u/8u units, 2 uA each} 140 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 460 0 0 {name=MS l=8u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 430 0 1 {name=l39 lab=PK}
C {lab_pin.sym} 740 460 0 0 {name=l40 lab=IBD}
C {lab_pin.sym} 780 490 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 780 460 0 1 {name=l42 lab=VSS}
T {8 uA: PK settles within 5 ns} 700 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 460 0 0 {name=MSR l=8u w=34u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 430 0 1 {name=l43 lab=REF}
C {lab_pin.sym} 1300 460 0 0 {name=l44 lab=IBD}
C {lab_pin.sym} 1340 490 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1340 460 0 1 {name=l46 lab=VSS}
T {34 uA into the replica} 1260 510 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} 0 -160 0 0 {name=p2 lab=INN}
C {ipin.sym} 0 -120 0 0 {name=p3 lab=CLK}
C {ipin.sym} 0 -100 0 0 {name=p7 lab=EN}
C {opin.sym} 0 -80 0 1 {name=p4 lab=ABOVE}
C {iopin.sym} 0 -40 0 1 {name=p5 lab=VDD}
C {iopin.sym} 0 0 0 1 {name=p6 lab=VSS}
T {INPUT FILTER} 120 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 -240 0 0 {name=RIA w=1e-6 l=16e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -270 0 1 {name=l1 lab=INP}
C {lab_pin.sym} 200 -210 0 1 {name=l2 lab=GA}
T {4 kohm into the pair's gate: keeps the 4.8 GHz hold ripple off the latch} 140 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 -240 0 0 {name=RIB w=1e-6 l=16e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -270 0 1 {name=l3 lab=INN}
C {lab_pin.sym} 760 -210 0 1 {name=l4 lab=GB}
T {matched to RIA} 700 -190 0 0 0.2 0.2 {}
T {PREAMPLIFIER} 120 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 20 0 0 {name=RT w=1e-6 l=70e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -10 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 200 50 0 1 {name=l6 lab=TP}
T {18 kohm: about 18 uA at typical} 140 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 20 0 0 {name=MA l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -10 0 1 {name=l7 lab=TP}
C {lab_pin.sym} 740 20 0 0 {name=l8 lab=GA}
C {lab_pin.sym} 780 50 0 1 {name=l9 lab=AN}
C {lab_pin.sym} 780 20 0 1 {name=l10 lab=VDD}
T {0.42 mV sigma pair, and it keeps the latch kickback off PK} 700 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 20 0 0 {name=MB l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -10 0 1 {name=l11 lab=TP}
C {lab_pin.sym} 1300 20 0 0 {name=l12 lab=GB}
C {lab_pin.sym} 1340 50 0 1 {name=l13 lab=AP}
C {lab_pin.sym} 1340 20 0 1 {name=l14 lab=VDD}
T {matched to MA} 1260 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1880 20 0 0 {name=RLA w=1e-6 l=164e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 -10 0 1 {name=l15 lab=AN}
C {lab_pin.sym} 1880 50 0 1 {name=l16 lab=LB}
T {42 kohm, with RUA a gain of 5.4} 1820 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2440 20 0 0 {name=RLB w=1e-6 l=164e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 -10 0 1 {name=l17 lab=AP}
C {lab_pin.sym} 2440 50 0 1 {name=l18 lab=LB}
T {matched to RLA} 2380 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 20 0 0 {name=RUA w=0.5e-6 l=410e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -10 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 3000 50 0 1 {name=l20 lab=AN}
T {210 kohm: AN stays above 0.2 V with MA off, so kickback cannot take it below VSS} 2940 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3560 20 0 0 {name=RUB w=0.5e-6 l=410e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3560 -10 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 3560 50 0 1 {name=l22 lab=AP}
T {matched to RUA} 3500 70 0 0 0.2 0.2 {}
T {STRONGARM LATCH} 120 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 280 0 0 {name=MT l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 250 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 180 280 0 0 {name=l24 lab=CLK}
C {lab_pin.sym} 220 310 0 1 {name=l25 lab=T}
C {lab_pin.sym} 220 280 0 1 {name=l26 lab=VDD}
T {on while CLK is low} 140 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 280 0 0 {name=M1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 250 0 1 {name=l27 lab=T}
C {lab_pin.sym} 740 280 0 0 {name=l28 lab=AN}
C {lab_pin.sym} 780 310 0 1 {name=l29 lab=P1}
C {lab_pin.sym} 780 280 0 1 {name=l30 lab=VDD}
T {8u/0.5u for matching, behind a gain of 5.4} 700 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 280 0 0 {name=M2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 250 0 1 {name=l31 lab=T}
C {lab_pin.sym} 1300 280 0 0 {name=l32 lab=AP}
C {lab_pin.sym} 1340 310 0 1 {name=l33 lab=P2}
C {lab_pin.sym} 1340 280 0 1 {name=l34 lab=VDD}
T {matched to M1} 1260 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 280 0 0 {name=M3 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 250 0 1 {name=l35 lab=P1}
C {lab_pin.sym} 1860 280 0 0 {name=l36 lab=O2}
C {lab_pin.sym} 1900 310 0 1 {name=l37 lab=O1}
C {lab_pin.sym} 1900 280 0 1 {name=l38 lab=VDD}
T {0.3u long for matching} 1820 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 280 0 0 {name=M4 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 250 0 1 {name=l39 lab=P2}
C {lab_pin.sym} 2420 280 0 0 {name=l40 lab=O1}
C {lab_pin.sym} 2460 310 0 1 {name=l41 lab=O2}
C {lab_pin.sym} 2460 280 0 1 {name=l42 lab=VDD}
T {matched to M3} 2380 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 280 0 0 {name=M5 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 250 0 1 {name=l43 lab=O1}
C {lab_pin.sym} 2980 280 0 0 {name=l44 lab=O2}
C {lab_pin.sym} 3020 310 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 3020 280 0 1 {name=l46 lab=VSS}
T {the pair that sets most of the latch offset} 2940 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 280 0 0 {name=M6 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 250 0 1 {name=l47 lab=O2}
C {lab_pin.sym} 3540 280 0 0 {name=l48 lab=O1}
C {lab_pin.sym} 3580 310 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 3580 280 0 1 {name=l50 lab=VSS}
T {matched to M5} 3500 330 0 0 0.2 0.2 {}
T {RESET} 120 440 0 0 0.3 0.3 {}
T {P1, P2 and T are not pulled to VSS. They fall through the latch only until M1 and M2 cut off, which keeps the kickback on AN and AP small.} 120 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 560 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 530 0 1 {name=l51 lab=O1}
C {lab_pin.sym} 180 560 0 0 {name=l52 lab=CLK}
C {lab_pin.sym} 220 590 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 220 560 0 1 {name=l54 lab=VSS}
T {small, so the clock edge injects little charge into O1} 140 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 560 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 530 0 1 {name=l55 lab=O2}
C {lab_pin.sym} 740 560 0 0 {name=l56 lab=CLK}
C {lab_pin.sym} 780 590 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 780 560 0 1 {name=l58 lab=VSS}
T {as M7} 700 610 0 0 0.2 0.2 {}
T {SR LATCH} 120 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l59 lab=QB}
C {lab_pin.sym} 180 800 0 0 {name=l60 lab=O1}
C {lab_pin.sym} 220 830 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 220 800 0 1 {name=l62 lab=VSS}
T {set pull-down, stronger than M13} 140 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 800 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 770 0 1 {name=l63 lab=ABOVE}
C {lab_pin.sym} 740 800 0 0 {name=l64 lab=O2}
C {lab_pin.sym} 780 830 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 780 800 0 1 {name=l66 lab=VSS}
T {reset pull-down, stronger than M11} 700 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 800 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 770 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1300 800 0 0 {name=l68 lab=QB}
C {lab_pin.sym} 1340 830 0 1 {name=l69 lab=ABOVE}
C {lab_pin.sym} 1340 800 0 1 {name=l70 lab=VDD}
T {minimum keeper} 1260 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 800 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 770 0 1 {name=l71 lab=ABOVE}
C {lab_pin.sym} 1860 800 0 0 {name=l72 lab=QB}
C {lab_pin.sym} 1900 830 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1900 800 0 1 {name=l74 lab=VSS}
T {minimum keeper} 1820 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 800 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 770 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 2420 800 0 0 {name=l76 lab=ABOVE}
C {lab_pin.sym} 2460 830 0 1 {name=l77 lab=QB}
C {lab_pin.sym} 2460 800 0 1 {name=l78 lab=VDD}
T {minimum keeper} 2380 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 800 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 770 0 1 {name=l79 lab=QB}
C {lab_pin.sym} 2980 800 0 0 {name=l80 lab=ABOVE}
C {lab_pin.sym} 3020 830 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 3020 800 0 1 {name=l82 lab=VSS}
T {minimum keeper} 2940 850 0 0 0.2 0.2 {}
T {DISABLE} 120 1400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l90 lab=LB}
C {lab_pin.sym} 180 1500 0 0 {name=l91 lab=EN}
C {lab_pin.sym} 220 1530 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 220 1500 0 1 {name=l93 lab=VSS}
T {footer of both preamplifier loads: with EN low no path to VSS is left, and AN and AP float up and hold the latch inputs off; 3 mV drop at typical} 140 1550 0 0 0.2 0.2 {}

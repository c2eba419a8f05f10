v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -320 0 1 {name=p1 lab=IREF}
C {ipin.sym} 0 -280 0 0 {name=p2 lab=EN}
C {ipin.sym} 0 -240 0 0 {name=p3 lab=C5}
C {ipin.sym} 0 -200 0 0 {name=p4 lab=C4}
C {ipin.sym} 0 -180 0 0 {name=p10 lab=C3}
C {opin.sym} 0 -160 0 1 {name=p5 lab=NB}
C {opin.sym} 0 -120 0 1 {name=p6 lab=VG}
C {opin.sym} 0 -80 0 1 {name=p7 lab=IBD}
C {iopin.sym} 0 -40 0 1 {name=p8 lab=VDD}
C {iopin.sym} 0 0 0 1 {name=p9 lab=VSS}
T {REFERENCE MIRROR} 120 -420 0 0 0.3 0.3 {}
T {DAC GATE BIAS} 720 -420 0 0 0.3 0.3 {}
T {CORE GATE BIAS} 1920 -420 0 0 0.3 0.3 {}
T {DETECTOR BIAS} 2320 -420 0 0 0.3 0.3 {}
T {ENABLE} 120 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=4u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {4u long, so the mirror barely depends on its drain} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=4u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {four fingers matched to M1: 83 uA into the PMOS diode, four times less of its noise in each leg} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M3 l=0.5u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 420 -270 0 1 {name=l11 lab=PB}
C {lab_pin.sym} 420 -300 0 1 {name=l12 lab=VDD}
T {32 fingers of 2.5 uA, the unit of every PMOS leg} 340 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M4 l=0.5u w=108u ng=54 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 820 -270 0 1 {name=l15 lab=NBD}
C {lab_pin.sym} 820 -300 0 1 {name=l16 lab=VDD}
T {54 fingers, 135 uA at coarse 0 to 7: start code 8 at coarse 0 stays below 0.8 Vpp fast and hot} 740 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M5 l=0.5u w=18u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 980 -300 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 1020 -270 0 1 {name=l19 lab=Y4}
C {lab_pin.sym} 1020 -300 0 1 {name=l20 lab=VDD}
T {9 fingers, 22.5 uA for C4} 940 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M6 l=0.5u w=34u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 1220 -270 0 1 {name=l23 lab=Y5}
C {lab_pin.sym} 1220 -300 0 1 {name=l24 lab=VDD}
T {17 fingers, 42.5 uA for C5: 85 in all at coarse 56 to 63, where coarse 63 must start slow and cold} 1140 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M7 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l25 lab=Y4}
C {lab_pin.sym} 980 0 0 0 {name=l26 lab=C4}
C {lab_pin.sym} 1020 30 0 1 {name=l27 lab=NBD}
C {lab_pin.sym} 1020 0 0 1 {name=l28 lab=VSS}
T {24u: 22.5 uA within 20 mV at 1.08 V cold, with its source at NBD} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M8 l=0.13u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l29 lab=Y5}
C {lab_pin.sym} 1180 0 0 0 {name=l30 lab=C5}
C {lab_pin.sym} 1220 30 0 1 {name=l31 lab=NBD}
C {lab_pin.sym} 1220 0 0 1 {name=l32 lab=VSS}
T {48u for 42.5 uA, near the density of M7} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M9 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l45 lab=NBD}
C {lab_pin.sym} 780 0 0 0 {name=l46 lab=NBD}
C {lab_pin.sym} 820 30 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l48 lab=VSS}
T {eight DAC unit fingers, the unit is 10, so 1/gm near 400 ohm} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 250 0 0 {name=R1 w=0.5e-6 l=1.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 220 0 1 {name=l49 lab=NBD}
C {lab_pin.sym} 800 280 0 1 {name=l50 lab=NB}
T {1 kohm: NB settles in about 5 ns, and the envelope overshoot after a code step stays low} 740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=M10 l=0.5u w=224u ng=112 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1980 -300 0 0 {name=l52 lab=PB}
C {lab_pin.sym} 2020 -270 0 1 {name=l53 lab=VG}
C {lab_pin.sym} 2020 -300 0 1 {name=l54 lab=VDD}
T {280 uA, so VG is near its final value when NB is released} 1940 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M11 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l55 lab=VG}
C {lab_pin.sym} 1980 0 0 0 {name=l56 lab=VG}
C {lab_pin.sym} 2020 30 0 1 {name=l57 lab=VS}
C {lab_pin.sym} 2020 0 0 1 {name=l58 lab=VSS}
T {four core fingers at the pair's full-scale density} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 250 0 0 {name=R2 w=2e-6 l=9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 220 0 1 {name=l59 lab=VS}
C {lab_pin.sym} 2000 280 0 1 {name=l60 lab=VSS}
T {1.18 kohm, puts the quiescent tail near 0.31 V cold} 1940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=M12 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 2380 -300 0 0 {name=l62 lab=PB}
C {lab_pin.sym} 2420 -270 0 1 {name=l63 lab=IBD}
C {lab_pin.sym} 2420 -300 0 1 {name=l64 lab=VDD}
T {4 fingers, 10 uA} 2340 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 180 500 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 220 530 0 1 {name=l67 lab=ENB}
C {lab_pin.sym} 220 500 0 1 {name=l68 lab=VDD}
T {minimum inverter} 140 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 650 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 620 0 1 {name=l69 lab=ENB}
C {lab_pin.sym} 180 650 0 0 {name=l70 lab=EN}
C {lab_pin.sym} 220 680 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 220 650 0 1 {name=l72 lab=VSS}
T {minimum inverter} 140 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 500 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 480 500 0 0 {name=l74 lab=EN}
C {lab_pin.sym} 520 530 0 1 {name=l75 lab=PB}
C {lab_pin.sym} 520 500 0 1 {name=l76 lab=VDD}
T {holds every PMOS leg off} 440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 650 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 620 0 1 {name=l77 lab=IREF}
C {lab_pin.sym} 780 650 0 0 {name=l78 lab=ENB}
C {lab_pin.sym} 820 680 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 820 650 0 1 {name=l80 lab=VSS}
T {takes IREF while disabled} 740 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 650 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 620 0 1 {name=l81 lab=NB}
C {lab_pin.sym} 1080 650 0 0 {name=l82 lab=ENB}
C {lab_pin.sym} 1120 680 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1120 650 0 1 {name=l84 lab=VSS}
T {NB to VSS while disabled} 1040 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 650 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 620 0 1 {name=l85 lab=VG}
C {lab_pin.sym} 1380 650 0 0 {name=l86 lab=ENB}
C {lab_pin.sym} 1420 680 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1420 650 0 1 {name=l88 lab=VSS}
T {VG to VSS while disabled} 1340 700 0 0 0.2 0.2 {}
T {START-UP ORDER} 2020 380 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2100 500 0 0 {name=R3 w=0.5e-6 l=92e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 470 0 1 {name=l89 lab=VG}
C {lab_pin.sym} 2100 530 0 1 {name=l90 lab=GR}
T {48 kohm with C3, 26 ns: NB waits until the core gates (7 ns) are up} 2040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 500 0 0 {name=C3 model=cap_cmim w=19e-6 l=19e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 470 0 1 {name=l91 lab=GR}
C {lab_pin.sym} 2300 530 0 1 {name=l92 lab=VSS}
T {0.55 pF, light load on VG} 2240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 650 0 0 {name=M19 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 620 0 1 {name=l93 lab=HOLD}
C {lab_pin.sym} 2480 650 0 0 {name=l94 lab=GR}
C {lab_pin.sym} 2520 680 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2520 650 0 1 {name=l96 lab=VSS}
T {trips near 0.6 V, two thirds of VG} 2440 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 450 0 0 {name=M20 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 420 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 2480 450 0 0 {name=l98 lab=PB}
C {lab_pin.sym} 2520 480 0 1 {name=l99 lab=HOLD}
C {lab_pin.sym} 2520 450 0 1 {name=l100 lab=VDD}
T {one 2.5 uA finger as the sense load} 2440 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 650 0 0 {name=M21 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 620 0 1 {name=l101 lab=NB}
C {lab_pin.sym} 2780 650 0 0 {name=l102 lab=HOLD}
C {lab_pin.sym} 2820 680 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2820 650 0 1 {name=l104 lab=VSS}
T {4u: holds NB low against the eight-finger diode until the core gates are up} 2740 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M25 l=0.5u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1580 -300 0 0 {name=l106 lab=PB}
C {lab_pin.sym} 1620 -270 0 1 {name=l107 lab=Y8}
C {lab_pin.sym} 1620 -300 0 1 {name=l108 lab=VDD}
T {5 fingers, 12.5 uA for C3} 1540 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M26 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l109 lab=Y8}
C {lab_pin.sym} 1580 0 0 0 {name=l110 lab=C3}
C {lab_pin.sym} 1620 30 0 1 {name=l111 lab=NBD}
C {lab_pin.sym} 1620 0 0 1 {name=l112 lab=VSS}
T {16u, near the density of M7} 1540 50 0 0 0.2 0.2 {}
T {LEG STEERING} 3020 -420 0 0 0.3 0.3 {}
T {An off leg runs into a replica of the NB diode instead of stopping, so Y stays near NBD in both states and the overlap of the two switches shorts nothing} 3020 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -300 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -330 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 3080 -300 0 0 {name=l114 lab=C3}
C {lab_pin.sym} 3120 -270 0 1 {name=l115 lab=C3B}
C {lab_pin.sym} 3120 -300 0 1 {name=l116 lab=VDD}
T {minimum inverter} 3040 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -150 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -180 0 1 {name=l117 lab=C3B}
C {lab_pin.sym} 3080 -150 0 0 {name=l118 lab=C3}
C {lab_pin.sym} 3120 -120 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 3120 -150 0 1 {name=l120 lab=VSS}
T {minimum inverter} 3040 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 0 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 1 {name=l121 lab=Y8}
C {lab_pin.sym} 3080 0 0 0 {name=l122 lab=C3B}
C {lab_pin.sym} 3120 30 0 1 {name=l123 lab=NBX}
C {lab_pin.sym} 3120 0 0 1 {name=l124 lab=VSS}
T {2u for 12.5 uA} 3040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -300 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -330 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 3380 -300 0 0 {name=l126 lab=C4}
C {lab_pin.sym} 3420 -270 0 1 {name=l127 lab=C4B}
C {lab_pin.sym} 3420 -300 0 1 {name=l128 lab=VDD}
T {minimum inverter} 3340 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -150 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -180 0 1 {name=l129 lab=C4B}
C {lab_pin.sym} 3380 -150 0 0 {name=l130 lab=C4}
C {lab_pin.sym} 3420 -120 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 3420 -150 0 1 {name=l132 lab=VSS}
T {minimum inverter} 3340 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 0 0 0 {name=M32 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=l133 lab=Y4}
C {lab_pin.sym} 3380 0 0 0 {name=l134 lab=C4B}
C {lab_pin.sym} 3420 30 0 1 {name=l135 lab=NBX}
C {lab_pin.sym} 3420 0 0 1 {name=l136 lab=VSS}
T {4u for 22.5 uA} 3340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -300 0 0 {name=M33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -330 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 3680 -300 0 0 {name=l138 lab=C5}
C {lab_pin.sym} 3720 -270 0 1 {name=l139 lab=C5B}
C {lab_pin.sym} 3720 -300 0 1 {name=l140 lab=VDD}
T {minimum inverter} 3640 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -150 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -180 0 1 {name=l141 lab=C5B}
C {lab_pin.sym} 3680 -150 0 0 {name=l142 lab=C5}
C {lab_pin.sym} 3720 -120 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 3720 -150 0 1 {name=l144 lab=VSS}
T {minimum inverter} 3640 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 0 0 0 {name=M35 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -30 0 1 {name=l145 lab=Y5}
C {lab_pin.sym} 3680 0 0 0 {name=l146 lab=C5B}
C {lab_pin.sym} 3720 30 0 1 {name=l147 lab=NBX}
C {lab_pin.sym} 3720 0 0 1 {name=l148 lab=VSS}
T {8u for 42.5 uA} 3640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=M36 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=l149 lab=NBX}
C {lab_pin.sym} 3980 0 0 0 {name=l150 lab=NBX}
C {lab_pin.sym} 4020 30 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 4020 0 0 1 {name=l152 lab=VSS}
T {four DAC-unit fingers: 77.5 uA of off legs at coarse 0, near the density of M9} 3940 50 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -160 0 1 {name=p1 lab=OUTP}
C {iopin.sym} 0 -120 0 1 {name=p2 lab=OUTN}
C {ipin.sym} 0 -80 0 0 {name=p3 lab=F62}
C {ipin.sym} 0 -40 0 0 {name=p4 lab=F61}
C {ipin.sym} 0 0 0 0 {name=p5 lab=F60}
C {ipin.sym} 0 40 0 0 {name=p6 lab=F59}
C {ipin.sym} 0 80 0 0 {name=p7 lab=F58}
C {ipin.sym} 0 120 0 0 {name=p8 lab=F57}
C {ipin.sym} 0 160 0 0 {name=p9 lab=F56}
C {ipin.sym} 0 200 0 0 {name=p10 lab=F55}
C {ipin.sym} 0 240 0 0 {name=p11 lab=F54}
C {ipin.sym} 0 280 0 0 {name=p12 lab=F53}
C {ipin.sym} 0 320 0 0 {name=p13 lab=F52}
C {ipin.sym} 0 360 0 0 {name=p14 lab=F51}
C {ipin.sym} 0 400 0 0 {name=p15 lab=F50}
C {ipin.sym} 0 440 0 0 {name=p16 lab=F49}
C {ipin.sym} 0 480 0 0 {name=p17 lab=F48}
C {ipin.sym} 0 520 0 0 {name=p18 lab=F47}
C {ipin.sym} 0 560 0 0 {name=p19 lab=F46}
C {ipin.sym} 0 600 0 0 {name=p20 lab=F45}
C {ipin.sym} 0 640 0 0 {name=p21 lab=F44}
C {ipin.sym} 0 680 0 0 {name=p22 lab=F43}
C {ipin.sym} 0 720 0 0 {name=p23 lab=F42}
C {ipin.sym} 0 760 0 0 {name=p24 lab=F41}
C {ipin.sym} 0 800 0 0 {name=p25 lab=F40}
C {ipin.sym} 0 840 0 0 {name=p26 lab=F39}
C {ipin.sym} 0 880 0 0 {name=p27 lab=F38}
C {ipin.sym} 0 920 0 0 {name=p28 lab=F37}
C {ipin.sym} 0 960 0 0 {name=p29 lab=F36}
C {ipin.sym} 0 1000 0 0 {name=p30 lab=F35}
C {ipin.sym} 0 1040 0 0 {name=p31 lab=F34}
C {ipin.sym} 0 1080 0 0 {name=p32 lab=F33}
C {ipin.sym} 0 1120 0 0 {name=p33 lab=F32}
C {ipin.sym} 0 1160 0 0 {name=p34 lab=F31}
C {ipin.sym} 0 1200 0 0 {name=p35 lab=F30}
C {ipin.sym} 0 1240 0 0 {name=p36 lab=F29}
C {ipin.sym} 0 1280 0 0 {name=p37 lab=F28}
C {ipin.sym} 0 1320 0 0 {name=p38 lab=F27}
C {ipin.sym} 0 1360 0 0 {name=p39 lab=F26}
C {ipin.sym} 0 1400 0 0 {name=p40 lab=F25}
C {ipin.sym} 0 1440 0 0 {name=p41 lab=F24}
C {ipin.sym} 0 1480 0 0 {name=p42 lab=F23}
C {ipin.sym} 0 1520 0 0 {name=p43 lab=F22}
C {ipin.sym} 0 1560 0 0 {name=p44 lab=F21}
C {ipin.sym} 0 1600 0 0 {name=p45 lab=F20}
C {ipin.sym} 0 1640 0 0 {name=p46 lab=F19}
C {ipin.sym} 0 1680 0 0 {name=p47 lab=F18}
C {ipin.sym} 0 1720 0 0 {name=p48 lab=F17}
C {ipin.sym} 0 1760 0 0 {name=p49 lab=F16}
C {ipin.sym} 0 1800 0 0 {name=p50 lab=F15}
C {ipin.sym} 0 1840 0 0 {name=p51 lab=F14}
C {ipin.sym} 0 1880 0 0 {name=p52 lab=F13}
C {ipin.sym} 0 1920 0 0 {name=p53 lab=F12}
C {ipin.sym} 0 1960 0 0 {name=p54 lab=F11}
C {ipin.sym} 0 2000 0 0 {name=p55 lab=F10}
C {ipin.sym} 0 2040 0 0 {name=p56 lab=F9}
C {ipin.sym} 0 2080 0 0 {name=p57 lab=F8}
C {ipin.sym} 0 2120 0 0 {name=p58 lab=F7}
C {ipin.sym} 0 2160 0 0 {name=p59 lab=F6}
C {ipin.sym} 0 2200 0 0 {name=p60 lab=F5}
C {ipin.sym} 0 2240 0 0 {name=p61 lab=F4}
C {ipin.sym} 0 2280 0 0 {name=p62 lab=F3}
C {ipin.sym} 0 2320 0 0 {name=p63 lab=F2}
C {ipin.sym} 0 2360 0 0 {name=p64 lab=F1}
C {ipin.sym} 0 2400 0 0 {name=p65 lab=F0}
C {iopin.sym} 0 2440 0 1 {name=p66 lab=VDD}
C {iopin.sym} 0 2480 0 1 {name=p67 lab=VSS}
T {63 EQUAL UNITS, F[k] TURNS UNIT k ON} 180 -200 0 0 0.3 0.3 {}
C {fine_unit.sym} 400 0 0 0 {name=XU[62:0]}
C {lab_pin.sym} 300 -40 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} 300 -20 0 0 {name=l2 lab=OUTN}
C {lab_pin.sym} 300 0 0 0 {name=l3 lab=F62,F61,F60,F59,F58,F57,F56,F55,F54,F53,F52,F51,F50,F49,F48,F47,F46,F45,F44,F43,F42,F41,F40,F39,F38,F37,F36,F35,F34,F33,F32,F31,F30,F29,F28,F27,F26,F25,F24,F23,F22,F21,F20,F19,F18,F17,F16,F15,F14,F13,F12,F11,F10,F9,F8,F7,F6,F5,F4,F3,F2,F1,F0}
C {lab_pin.sym} 300 20 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 300 40 0 0 {name=l5 lab=VSS}

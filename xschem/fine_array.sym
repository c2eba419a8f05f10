v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -680 80 -680 {}
L 4 80 -680 80 700 {}
L 4 80 700 -80 700 {}
L 4 -80 700 -80 -680 {}
B 5 -102.5 -662.5 -97.5 -657.5 {name=OUTP dir=inout}
L 4 -100 -660 -80 -660 {}
T {OUTP} -75 -664 0 0 0.2 0.2 {}
B 5 -102.5 -642.5 -97.5 -637.5 {name=OUTN dir=inout}
L 4 -100 -640 -80 -640 {}
T {OUTN} -75 -644 0 0 0.2 0.2 {}
B 5 -102.5 -622.5 -97.5 -617.5 {name=F62 dir=in}
L 4 -100 -620 -80 -620 {}
T {F62} -75 -624 0 0 0.2 0.2 {}
B 5 -102.5 -602.5 -97.5 -597.5 {name=F61 dir=in}
L 4 -100 -600 -80 -600 {}
T {F61} -75 -604 0 0 0.2 0.2 {}
B 5 -102.5 -582.5 -97.5 -577.5 {name=F60 dir=in}
L 4 -100 -580 -80 -580 {}
T {F60} -75 -584 0 0 0.2 0.2 {}
B 5 -102.5 -562.5 -97.5 -557.5 {name=F59 dir=in}
L 4 -100 -560 -80 -560 {}
T {F59} -75 -564 0 0 0.2 0.2 {}
B 5 -102.5 -542.5 -97.5 -537.5 {name=F58 dir=in}
L 4 -100 -540 -80 -540 {}
T {F58} -75 -544 0 0 0.2 0.2 {}
B 5 -102.5 -522.5 -97.5 -517.5 {name=F57 dir=in}
L 4 -100 -520 -80 -520 {}
T {F57} -75 -524 0 0 0.2 0.2 {}
B 5 -102.5 -502.5 -97.5 -497.5 {name=F56 dir=in}
L 4 -100 -500 -80 -500 {}
T {F56} -75 -504 0 0 0.2 0.2 {}
B 5 -102.5 -482.5 -97.5 -477.5 {name=F55 dir=in}
L 4 -100 -480 -80 -480 {}
T {F55} -75 -484 0 0 0.2 0.2 {}
B 5 -102.5 -462.5 -97.5 -457.5 {name=F54 dir=in}
L 4 -100 -460 -80 -460 {}
T {F54} -75 -464 0 0 0.2 0.2 {}
B 5 -102.5 -442.5 -97.5 -437.5 {name=F53 dir=in}
L 4 -100 -440 -80 -440 {}
T {F53} -75 -444 0 0 0.2 0.2 {}
B 5 -102.5 -422.5 -97.5 -417.5 {name=F52 dir=in}
L 4 -100 -420 -80 -420 {}
T {F52} -75 -424 0 0 0.2 0.2 {}
B 5 -102.5 -402.5 -97.5 -397.5 {name=F51 dir=in}
L 4 -100 -400 -80 -400 {}
T {F51} -75 -404 0 0 0.2 0.2 {}
B 5 -102.5 -382.5 -97.5 -377.5 {name=F50 dir=in}
L 4 -100 -380 -80 -380 {}
T {F50} -75 -384 0 0 0.2 0.2 {}
B 5 -102.5 -362.5 -97.5 -357.5 {name=F49 dir=in}
L 4 -100 -360 -80 -360 {}
T {F49} -75 -364 0 0 0.2 0.2 {}
B 5 -102.5 -342.5 -97.5 -337.5 {name=F48 dir=in}
L 4 -100 -340 -80 -340 {}
T {F48} -75 -344 0 0 0.2 0.2 {}
B 5 -102.5 -322.5 -97.5 -317.5 {name=F47 dir=in}
L 4 -100 -320 -80 -320 {}
T {F47} -75 -324 0 0 0.2 0.2 {}
B 5 -102.5 -302.5 -97.5 -297.5 {name=F46 dir=in}
L 4 -100 -300 -80 -300 {}
T {F46} -75 -304 0 0 0.2 0.2 {}
B 5 -102.5 -282.5 -97.5 -277.5 {name=F45 dir=in}
L 4 -100 -280 -80 -280 {}
T {F45} -75 -284 0 0 0.2 0.2 {}
B 5 -102.5 -262.5 -97.5 -257.5 {name=F44 dir=in}
L 4 -100 -260 -80 -260 {}
T {F44} -75 -264 0 0 0.2 0.2 {}
B 5 -102.5 -242.5 -97.5 -237.5 {name=F43 dir=in}
L 4 -100 -240 -80 -240 {}
T {F43} -75 -244 0 0 0.2 0.2 {}
B 5 -102.5 -222.5 -97.5 -217.5 {name=F42 dir=in}
L 4 -100 -220 -80 -220 {}
T {F42} -75 -224 0 0 0.2 0.2 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=F41 dir=in}
L 4 -100 -200 -80 -200 {}
T {F41} -75 -204 0 0 0.2 0.2 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=F40 dir=in}
L 4 -100 -180 -80 -180 {}
T {F40} -75 -184 0 0 0.2 0.2 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=F39 dir=in}
L 4 -100 -160 -80 -160 {}
T {F39} -75 -164 0 0 0.2 0.2 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=F38 dir=in}
L 4 -100 -140 -80 -140 {}
T {F38} -75 -144 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=F37 dir=in}
L 4 -100 -120 -80 -120 {}
T {F37} -75 -124 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=F36 dir=in}
L 4 -100 -100 -80 -100 {}
T {F36} -75 -104 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=F35 dir=in}
L 4 -100 -80 -80 -80 {}
T {F35} -75 -84 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=F34 dir=in}
L 4 -100 -60 -80 -60 {}
T {F34} -75 -64 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=F33 dir=in}
L 4 -100 -40 -80 -40 {}
T {F33} -75 -44 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=F32 dir=in}
L 4 -100 -20 -80 -20 {}
T {F32} -75 -24 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=F31 dir=in}
L 4 -100 0 -80 0 {}
T {F31} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=F30 dir=in}
L 4 -100 20 -80 20 {}
T {F30} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=F29 dir=in}
L 4 -100 40 -80 40 {}
T {F29} -75 36 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=F28 dir=in}
L 4 -100 60 -80 60 {}
T {F28} -75 56 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=F27 dir=in}
L 4 -100 80 -80 80 {}
T {F27} -75 76 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=F26 dir=in}
L 4 -100 100 -80 100 {}
T {F26} -75 96 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=F25 dir=in}
L 4 -100 120 -80 120 {}
T {F25} -75 116 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=F24 dir=in}
L 4 -100 140 -80 140 {}
T {F24} -75 136 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=F23 dir=in}
L 4 -100 160 -80 160 {}
T {F23} -75 156 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=F22 dir=in}
L 4 -100 180 -80 180 {}
T {F22} -75 176 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=F21 dir=in}
L 4 -100 200 -80 200 {}
T {F21} -75 196 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=F20 dir=in}
L 4 -100 220 -80 220 {}
T {F20} -75 216 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=F19 dir=in}
L 4 -100 240 -80 240 {}
T {F19} -75 236 0 0 0.2 0.2 {}
B 5 -102.5 257.5 -97.5 262.5 {name=F18 dir=in}
L 4 -100 260 -80 260 {}
T {F18} -75 256 0 0 0.2 0.2 {}
B 5 -102.5 277.5 -97.5 282.5 {name=F17 dir=in}
L 4 -100 280 -80 280 {}
T {F17} -75 276 0 0 0.2 0.2 {}
B 5 -102.5 297.5 -97.5 302.5 {name=F16 dir=in}
L 4 -100 300 -80 300 {}
T {F16} -75 296 0 0 0.2 0.2 {}
B 5 -102.5 317.5 -97.5 322.5 {name=F15 dir=in}
L 4 -100 320 -80 320 {}
T {F15} -75 316 0 0 0.2 0.2 {}
B 5 -102.5 337.5 -97.5 342.5 {name=F14 dir=in}
L 4 -100 340 -80 340 {}
T {F14} -75 336 0 0 0.2 0.2 {}
B 5 -102.5 357.5 -97.5 362.5 {name=F13 dir=in}
L 4 -100 360 -80 360 {}
T {F13} -75 356 0 0 0.2 0.2 {}
B 5 -102.5 377.5 -97.5 382.5 {name=F12 dir=in}
L 4 -100 380 -80 380 {}
T {F12} -75 376 0 0 0.2 0.2 {}
B 5 -102.5 397.5 -97.5 402.5 {name=F11 dir=in}
L 4 -100 400 -80 400 {}
T {F11} -75 396 0 0 0.2 0.2 {}
B 5 -102.5 417.5 -97.5 422.5 {name=F10 dir=in}
L 4 -100 420 -80 420 {}
T {F10} -75 416 0 0 0.2 0.2 {}
B 5 -102.5 437.5 -97.5 442.5 {name=F9 dir=in}
L 4 -100 440 -80 440 {}
T {F9} -75 436 0 0 0.2 0.2 {}
B 5 -102.5 457.5 -97.5 462.5 {name=F8 dir=in}
L 4 -100 460 -80 460 {}
T {F8} -75 456 0 0 0.2 0.2 {}
B 5 -102.5 477.5 -97.5 482.5 {name=F7 dir=in}
L 4 -100 480 -80 480 {}
T {F7} -75 476 0 0 0.2 0.2 {}
B 5 -102.5 497.5 -97.5 502.5 {name=F6 dir=in}
L 4 -100 500 -80 500 {}
T {F6} -75 496 0 0 0.2 0.2 {}
B 5 -102.5 517.5 -97.5 522.5 {name=F5 dir=in}
L 4 -100 520 -80 520 {}
T {F5} -75 516 0 0 0.2 0.2 {}
B 5 -102.5 537.5 -97.5 542.5 {name=F4 dir=in}
L 4 -100 540 -80 540 {}
T {F4} -75 536 0 0 0.2 0.2 {}
B 5 -102.5 557.5 -97.5 562.5 {name=F3 dir=in}
L 4 -100 560 -80 560 {}
T {F3} -75 556 0 0 0.2 0.2 {}
B 5 -102.5 577.5 -97.5 582.5 {name=F2 dir=in}
L 4 -100 580 -80 580 {}
T {F2} -75 576 0 0 0.2 0.2 {}
B 5 -102.5 597.5 -97.5 602.5 {name=F1 dir=in}
L 4 -100 600 -80 600 {}
T {F1} -75 596 0 0 0.2 0.2 {}
B 5 -102.5 617.5 -97.5 622.5 {name=F0 dir=in}
L 4 -100 620 -80 620 {}
T {F0} -75 616 0 0 0.2 0.2 {}
B 5 -102.5 637.5 -97.5 642.5 {name=VDD dir=inout}
L 4 -100 640 -80 640 {}
T {VDD} -75 636 0 0 0.2 0.2 {}
B 5 -102.5 657.5 -97.5 662.5 {name=VSS dir=inout}
L 4 -100 660 -80 660 {}
T {VSS} -75 656 0 0 0.2 0.2 {}
T {@symname} -30 -700 0 0 0.3 0.3 {}
T {@name} -30 705 0 0 0.2 0.2 {}

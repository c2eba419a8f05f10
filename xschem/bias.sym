v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=IREF dir=inout}
L 4 -100 -80 -80 -80 {}
T {IREF} -75 -84 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=EN dir=in}
L 4 -100 -60 -80 -60 {}
T {EN} -75 -64 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=C5 dir=in}
L 4 -100 -40 -80 -40 {}
T {C5} -75 -44 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=C4 dir=in}
L 4 -100 -20 -80 -20 {}
T {C4} -75 -24 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=C3 dir=in}
L 4 -100 0 -80 0 {}
T {C3} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=NB dir=out}
L 4 -100 20 -80 20 {}
T {NB} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VG dir=out}
L 4 -100 40 -80 40 {}
T {VG} -75 36 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=IBD dir=out}
L 4 -100 60 -80 60 {}
T {IBD} -75 56 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VDD dir=inout}
L 4 -100 80 -80 80 {}
T {VDD} -75 76 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VSS dir=inout}
L 4 -100 100 -80 100 {}
T {VSS} -75 96 0 0 0.2 0.2 {}
T {@symname} -30 -120 0 0 0.3 0.3 {}
T {@name} -30 125 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=OUTP dir=inout}
L 4 -100 -40 -80 -40 {}
T {OUTP} -75 -44 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=OUTN dir=inout}
L 4 -100 -20 -80 -20 {}
T {OUTN} -75 -24 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=F dir=in}
L 4 -100 0 -80 0 {}
T {F} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VDD dir=inout}
L 4 -100 20 -80 20 {}
T {VDD} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
L 4 -100 40 -80 40 {}
T {VSS} -75 36 0 0 0.2 0.2 {}
T {@symname} -30 -80 0 0 0.3 0.3 {}
T {@name} -30 85 0 0 0.2 0.2 {}

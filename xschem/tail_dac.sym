v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=TAIL dir=inout}
L 4 -100 -70 -80 -70 {}
T {TAIL} -75 -74 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=NB dir=in}
L 4 -100 -50 -80 -50 {}
T {NB} -75 -54 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=D3 dir=in}
L 4 -100 -30 -80 -30 {}
T {D3} -75 -34 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=D2 dir=in}
L 4 -100 -10 -80 -10 {}
T {D2} -75 -14 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=D1 dir=in}
L 4 -100 10 -80 10 {}
T {D1} -75 6 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=D0 dir=in}
L 4 -100 30 -80 30 {}
T {D0} -75 26 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VDD dir=inout}
L 4 -100 50 -80 50 {}
T {VDD} -75 46 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=VSS dir=inout}
L 4 -100 70 -80 70 {}
T {VSS} -75 66 0 0 0.2 0.2 {}
T {@symname} -30 -110 0 0 0.3 0.3 {}
T {@name} -30 95 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=INP dir=in}
L 4 -100 -50 -80 -50 {}
T {INP} -75 -54 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INN dir=in}
L 4 -100 -30 -80 -30 {}
T {INN} -75 -34 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=CLK dir=in}
L 4 -100 -10 -80 -10 {}
T {CLK} -75 -14 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=EN dir=in}
L 4 -100 10 -80 10 {}
T {EN} -75 6 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=ABOVE dir=out}
L 4 -100 30 -80 30 {}
T {ABOVE} -75 26 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VDD dir=inout}
L 4 -100 50 -80 50 {}
T {VDD} -75 46 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=VSS dir=inout}
L 4 -100 70 -80 70 {}
T {VSS} -75 66 0 0 0.2 0.2 {}
T {@symname} -30 -90 0 0 0.3 0.3 {}
T {@name} -30 95 0 0 0.2 0.2 {}

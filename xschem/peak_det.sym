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
B 5 -102.5 -72.5 -97.5 -67.5 {name=OUTP dir=in}
L 4 -100 -70 -80 -70 {}
T {OUTP} -75 -74 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=OUTN dir=in}
L 4 -100 -50 -80 -50 {}
T {OUTN} -75 -54 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VTH dir=in}
L 4 -100 -30 -80 -30 {}
T {VTH} -75 -34 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=IBD dir=in}
L 4 -100 -10 -80 -10 {}
T {IBD} -75 -14 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=PK dir=out}
L 4 -100 10 -80 10 {}
T {PK} -75 6 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=REF dir=out}
L 4 -100 30 -80 30 {}
T {REF} -75 26 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VDD dir=inout}
L 4 -100 50 -80 50 {}
T {VDD} -75 46 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=VSS dir=inout}
L 4 -100 70 -80 70 {}
T {VSS} -75 66 0 0 0.2 0.2 {}
T {@symname} -30 -110 0 0 0.3 0.3 {}
T {@name} -30 95 0 0 0.2 0.2 {}

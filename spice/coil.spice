* CENTRE-TAPPED COIL
* Loss is series only, so Q = 12 at 2.4 GHz and rises with frequency.
.subckt coil P N CT
L1 P A 0.5n
L2 B N 0.5n
K1 L1 L2 0.5
R1 A CT 0.94
R2 B CT 0.94
C1 P 0 20f
C2 N 0 20f
.ends coil

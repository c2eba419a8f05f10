Coarse-quarter leg switch off when slow and cold
================================================

In the first bias schematic the NMOS switches that add the C4 and C5 legs to the
NB diode were 0.5 um wide. At ss_cold their source sits on the diode node near
0.45 V, so with 1.08 V on the gate and the body effect they barely conducted.
The C5 leg passed less than half of its 5 uA, and the unit current came out
the same for C5 C4 = 01 and 10.

The switches are now 2 um wide and pass the full leg current at every corner.

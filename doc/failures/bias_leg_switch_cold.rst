Coarse-quarter leg switch off when slow and cold
================================================

In the first bias schematic the NMOS switches that add the C4 and C5 legs to the
NB diode were 0.5 um wide. At ss_cold their source sits on the diode node near
0.45 V, so with 1.08 V on the gate and the body effect they barely conducted.
The C5 leg passed less than half of its 5 uA, and the unit current came out
the same for C5 C4 = 01 and 10.

The switches are now 2 um wide and pass the full leg current at every corner.

The same fault came back when the legs were made eight times stronger for a
faster NB. With 15 to 37.5 uA through the 2 um switches, the C4 and C5 legs at
ss_cold left their PMOS in triode (leg drain 0.98 V against 0.44 V on the
diode), so every quarter ran on the base leg alone. The search at ss_cold,
coarse 47, then ran out of codes at 0.80 Vpp. The switches now scale with
their legs (24u for C4, 48u for C5, 32u each for the pair in series), and the
bias operating point at every corner shows less than 10 mV across each of them.

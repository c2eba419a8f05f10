Fine array buses coupled across the tank
========================================

The first fine array layout had one TopMetal2 bus per unit column and side, so
OUTP and OUTN alternated 2.4 um apart over the 260 um height of the array.
Extraction put 184 fF between OUTP and OUTN and 100 fF from each to VSS. The
fine_step bench on the extracted array at ff_hot gave C(coarse 0, fine 0) of
2.242 pF against 1.981 pF on the schematic, which is 6% off the top of the band.

TopMetal2 is thick, and two long runs of opposite sides at its minimum space
couple through their side walls.

The tank side of each row is now one TopMetal1 run through the series MIMs' top
plates, OUTP near the top of the units and OUTN near the bottom, 13 um apart. The
runs are taken to TopMetal2 only at the row ends, over the dummies, to a collector
at each side of the array. Extraction now gives no coupling between OUTP and OUTN
and about 107 fF on each, 70 fF of it to VSS.

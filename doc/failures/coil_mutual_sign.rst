Coil halves in opposition
=========================

The first coil model wrote both halves from the outer node to the centre tap.
A differential current then flows against the dot in one half, so the mutual
term subtracted and the coil gave 0.5 nH and a Q near 4 instead of 1.5 nH and
12. The tank would not oscillate at any tail current.

The second half now runs from the tap to its outer node (spice/coil.spice), so
the differential inductance is 2 x 0.5 nH x (1 + 0.5).

Trip point drifting with temperature
====================================

With the replica running at the followers' peak current density, the
detector's trip point at tt, ss_cold and ff_hot came out at 0.868, 0.910 and
0.821 Vpp, a spread of about 10%. The followers conduct only near the peaks,
and the conduction angle narrows as kT/q falls, so the followers' Vgs at a
fixed mean current rises when cold while the replica's does not.

The replica current was lowered until the followers' conduction loss sits
about half a thermal voltage (times n) above the replica's Vgs. There the loss
has no first-order temperature term, and the spread fell to about 1.5%. The
final replica carries 34 uA against 8 uA in the two followers together.

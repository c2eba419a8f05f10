Detector coupling below 0.95
============================

Widening the followers to 8u/1u for matching lowered the coupling onto their
gates to 0.934 at tt and 0.926 at ff_hot with 16 um coupling capacitors. The
gate node carries about 27 fF of follower and bias resistor capacitance.

The coupling capacitors are now 22 um squares (0.73 pF), which gives 0.957 to
0.967 over the corners.

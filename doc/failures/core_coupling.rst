Core gate coupling too small
============================

With an 18 um square coupling MIM (0.49 pF) on a 120 um pair, the gate took only
0.65 of the opposite drain's swing, because the pair's gate capacitance with
its Miller part is near 0.26 pF. The effective transconductance then barely
covered the tank loss and the oscillation decayed at 1.44 mA.

The coupling MIM is now 36 um square (1.95 pF), for about 0.9 coupling.

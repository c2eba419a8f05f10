Comparator nodes driven beyond the rails
========================================

In the first search run at tt and coarse 32 the comparator held the worst
device voltages of the DCO, 1.83 V on the latch input M2 and 1.62 V on the
preamplifier device MB. Before enable PK and REF differ by 115 mV, which put
one preamplifier output at VSS and its latch input fully on. At each rising
clock edge the reset switches pulled P1, P2 and T to VSS through that device,
and its channel charge took the 60 kohm preamplifier output to -0.6 V. The
same stand-alone run showed P1 and P2 at -0.26 V and O1 and O2 at -0.14 V from
the charge of the 1u reset switches, and 1.89 V on M1 and M2 at ff_hot.

The P-node reset switches were removed, so T now stops where M1 and M2 cut off.
Resistors of 210 kohm to VDD hold both preamplifier outputs above 0.2 V, and
the output reset switches are 0.5u wide. Putting the P-node reset back with the
pull-up resistors in place still took P1 and P2 to -0.27 V at ff_hot, so it
stays out. Every comparator node now stays within 0.07 V of the rails at every
corner, and the largest device voltage is 1.39 V at ff_hot.

Buffer swing short when slow and cold
=====================================

The first buffer used a 3u/6u input inverter and a 12 um coupling capacitor.
At ss_cold and 2.9 GHz its output swung over about a third of the supply with
0.2 V at the input. At 1.08 V and -40 C the self-biased inverter runs near
threshold, its gain at 2.9 GHz was well below 2, and the coupling capacitor
lost up to 15% of the input to the inverter's gate.

The input inverter is now 8u/16u, the output inverter 3u/6u and the coupling
capacitor a 20 um square. The swing is above 100% of the supply at every
corner from 2.2 to 2.9 GHz, at 0.29 mW per buffer at tt.

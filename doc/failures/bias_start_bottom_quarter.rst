Start code below 0.4 Vpp at coarse 48 when slow and cold
========================================================

The startup bench of the whole DCO settled at 0.39 Vpp at ss_cold, coarse 48,
code 8, so the 0.4 Vpp mark was never reached. The block testbench with an
ideal bank capacitor had given 0.58 Vpp there. The banks, buffers and detector
load the tank, and the whole DCO swings 0.65 to 0.76 times as much as the coil
and core alone.

The bias block now adds one more PMOS finger to the NB diode when C5 and C4 are
both high, through two switches in series. The bottom quarter gets 1.25 times
the C5 C4 = 10 unit instead of 1.125. The other quarters, and the power at
coarse 32, are unchanged.

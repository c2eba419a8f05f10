No start-up at the start code when fast and hot
===============================================

With a 180 uA unit at C5 C4 = 10, code 8 gives 1.44 mA. With the core, the coil
and 2.9 pF for the banks this settled at only 0.35 Vpp at ff_hot and 0.43 Vpp
at tt, so the start-up mark of 0.4 Vpp was never reached when hot. The pair's
loss threshold takes about 0.6 mA before any swing builds up, which the
current estimate had left out.

The unit was raised to about 200 uA at C5 C4 = 10 (ten diode fingers per unit
instead of nine). Code 8 now settles at 0.63 Vpp at tt and 0.68 Vpp at ff_hot
in the middle of the band.

Swing overshoot when a coarse bit turns on
==========================================

A band change at ff_hot from coarse 15 to 32, after the search, took the
swing from 0.89 Vpp to a peak of 1.42 Vpp, and stress to 1.485 V (retune
bench). Bits 0 to 3 turned off at once, but bit 5's switch nodes sat at VDD
and came down only through their 8 kohm rppd, about 50 ns, so the switch
stayed open that long. For that time the tank held close to the coarse 0
capacitance, while NB had already moved to the 32 to 47 current.

Each coarse cell now has an NMOS pull-down on each switch node, driven by
C[k]. The same run peaks at 1.06 Vpp. Stress is 1.476 V, a margin of 24 mV,
and the largest value lies on bit 5's switch node (its pull-down's drain). The
run records only the maximum, so whether it falls in the search at coarse 15
or in the first nanoseconds after the change is not known.

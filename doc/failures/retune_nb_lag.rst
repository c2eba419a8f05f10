Swing overshoot after a direct band change
==========================================

The retune bench at ff_hot searched at coarse 63 and then wrote coarse 0 in
one step. The swing rose from 0.94 Vpp to a peak of 1.11 Vpp before it came
back to 0.90 Vpp. The tank impedance rises at once with the smaller
capacitance, while NB, which drops the DAC current for the top quarter, took
about 15 ns to follow C[5:4] through a one-finger diode and 1 kohm. Stress
stayed at 1.42 V in that run, set during the search, but the margin to 1.5 V
rested on the short time the swing spent above 1 Vpp.

The NB diode is now eight DAC-unit fingers at eight times the leg currents,
behind about 200 ohm, so NB settles in about 2 ns. The same run then peaks
at 0.94 Vpp after the change.

The series resistor later went back to 1 kohm to damp the envelope after a
code step (see the note on the swing at the judging edge), so NB now settles
in about 5 ns, still ahead of the bank and the tank after a band change.

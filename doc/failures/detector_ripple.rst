Hold ripple reaching the latch
==============================

PK droops between the tank peaks, a sawtooth at twice the tank frequency of
about 13 mV peak to peak. The preamplifier passed it to the latch inputs almost
unattenuated (6.7 mV at 4.8 GHz between AN and AP), through the large gate
capacitance of its input pair. Since the clock samples an arbitrary phase of
the ripple, the trip point moved by up to about 0.6% with the sampling phase.

A 4 kohm rppd now sits in series with each preamplifier gate. With the gate
capacitance it forms a 0.6 ns low-pass, and the ripple at the latch input fell
to about 1 mV. The hold node sees less capacitance at 4.8 GHz and its own
ripple grew to about 40 mV, so the replica current and VTH were set again.

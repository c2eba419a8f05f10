Comparator offset after the preamplifier pull-ups
=================================================

Holding the preamplifier outputs above 0.2 V with resistors to VDD left less
room for the load drop, and the gain fell from 8.8 to 5.4. The comparator's
offset at tt rose from 0.68 mV to 0.89 mV sigma over 30 mismatch samples, and
the trip testbench's 3 sigma band came within 2 mV of the top of the window.

Widening one pair at a time showed that the latch's NMOS pair sets most of its
offset. Doubling M3 and M4 left the offset at 1.0 mV, while doubling M5 and M6
to 4u brought it to 0.70 mV. Doubling both pairs gave the same offset and
slowed the decision at ss_cold to 2.5 ns, so only M5 and M6 were widened.

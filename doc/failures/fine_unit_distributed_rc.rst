Fine unit step with a distributed bias resistor
===============================================

The first fine unit set its off-state node capacitance with the end capacitance
of its 0.5 x 188 um rppd bias resistor. The kit's rppd model puts half of the
resistor's capacitance at each end, but on silicon it is spread along the body.
At 2.4 GHz that resistor is many RC lengths long, so the node sees only the part
near it, plus a loss of the same size. Modelled as ten 18.8 um rppd pieces in
series, the off unit fell from 1.546 fF (Q 50) to 1.190 fF (Q 4.5) at tt, and
the step rose from 0.601 fF to 0.959 fF. fine_step on the whole dco gave
635 kHz at tt, 667 kHz at ss_cold and 598 kHz at ff_hot, against the
specification's 500 kHz.

The node capacitance now comes from a 2.2 um square MIM to VSS on each switch
node, and the bias resistor is one 0.5 x 20 um rhigh. Its omega RC is 1.7, so
the kit's end model gives 1.0 fF where a distributed line gives 0.62 fF, which
leaves the simulated step about 2% low. A bias resistor drawn as ten rhigh
pieces was also tried, with the same step, but its 1260 resistor instances took
the startup bench at tt from 163 s to 434 s of CPU time. fine_step now gives
401 kHz at tt and ss_cold.

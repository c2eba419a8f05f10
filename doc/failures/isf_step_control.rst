Step control around the ISF charges
===================================

A largest step of 3 ps near each charge was first sought through the
truncation error control. An isolated node was made to ring at 40 to 67 GHz
around each charge, through a smooth window. The control left steps of 7 to
20 ps next to half of the charges, since it judged the ringing from samples
that were already too sparse to see it, and the charge integral came out up
to 2.4% off. A window with hard edges did catch it, but only 50 ps late.

A voltage source on a node that drives nothing now has PWL corners every 3 ps
over each charge. Each corner is a breakpoint, so no step there is longer.
The corners cut the step in both oscillators alike, and the charges
themselves stay smooth Gaussian currents with no corner. The bench checks the
largest step next to every charge (1.6 ps at tt) and the integral of every
charge against its value.

The period of the run could not be known in advance to place the charges a
tenth of a cycle apart, because the run's own integration error shifts it by
0.4%. The charges now walk 10.618 periods apart, so that they still spread
round the cycle for any such error, and the bench fails if they leave more
than a quarter of the cycle unsampled.

The figures here come from runs of the model's decks on the working tree between 1d922ba and a92bfaa, with the extracted core, tail DAC and fine array and the schematics of the other blocks, at tt, coarse 32, fine 32 and DAC code 10 unless another corner is named.

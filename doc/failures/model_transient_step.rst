Transient frequency at the benches' 20 ps step
==============================================

The first comparison of the model with a transistor transient at coarse 32
(tt, DAC code 10) was 0.75% apart, past the specification's 0.5%. The
transient ran at the 20 ps largest step of the whole-DCO benches, and the
trapezoidal rule slows an LC oscillation by about (w h)^2 / 12. The same run
gave 2.38443 GHz at 20 ps, 2.39388 GHz at 5 ps and 2.39484 GHz at 2 ps, so the
20 ps step reads 0.44% low, not the 0.1% that was assumed for it.

The agreement transients now run at a 5 ps largest step (0.04% low) and are
shortened to 8 ns of settling and 7 ns of measurement after a kick that starts
the tank near its settled swing. The bench figures that read a frequency at
20 ps (coverage, search) carry the same 0.44% low bias; the band edges keep
their margin with it.

The figures here come from runs of the model's decks on the working tree between 1d922ba and a92bfaa, with the extracted core, tail DAC and fine array and the schematics of the other blocks, at tt, coarse 32, fine 32 and DAC code 10 unless another corner is named.

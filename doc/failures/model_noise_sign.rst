Baseband noise added without its sign
=====================================

.noise gives each device's contribution as a magnitude. Adding the baseband
(1 MHz) noise of every bias point in phase, as an upper bound, gave -106 dBc/Hz
at tt, past the -112 dBc/Hz limit, almost all from the bias mirror and the
gate resistors. Their transfer to the tank changes sign along the cycle, and
signed it nearly cancels against the ISF.

The sign now comes from three probe resistors on each noise terminal of the
largest contributors, in one more .noise run at each bias point. One probe's
noise enters the node, one enters the node and the output, and one only the
output, so the real part of the node's transfer follows from the three.
Signed, the bias mirror's PMOS gives -126.3 dBc/Hz at tt, about as much as
each transistor of the pair. The AC transfer of a test current gave the same value,
at ten times the CPU time. The rest stays an upper bound, 10 dB under the
white part.

Reading the noise tables first took 86 s a corner, because each of some
20,000 vectors was compared with every other to find the device totals. The
totals are now found by looking up each name's prefixes in a set, in under a
second.

The ISF samples land at uneven phases, and a trapezoidal mean over them gave
the cancelling baseband terms 13 dB apart between two runs. The bias points
are now evenly spaced, and the ISF is read there from a Fourier series fitted
to its samples.

The figures here come from runs of the model's decks on the working tree between 1d922ba and a92bfaa, with the extracted core, tail DAC and fine array and the schematics of the other blocks, at tt, coarse 32, fine 32 and DAC code 10 unless another corner is named.

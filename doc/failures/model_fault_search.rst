Planted fault for the model
===========================

A planted circuit slip must move a figure of the model past its limit while
the oscillator still runs, since a bench that gives no figure catches
nothing. Four slips were tried on a copy, each through the model bench at
tt, ss_cold and ff_hot:

- The tail DAC's reference diode in the bias block drawn three times and then
  twice too wide, which cuts the DAC current at code 10 to a third and a half.
  The class-C pair stops oscillating in both, at every corner (0.26 Vpp and
  falling at half), so the bench stops with "no steady oscillation".
- 1.5 pF in place of the 150 fF wire load on OUTN. The estimate moved from
  -120.7 to -119.3 dBc/Hz at ss_cold.
- The bias resistors of the coarse bank's three largest cells tied to VSS
  in place of the cells' code inverters. The band moved by 1.3%, and the
  model followed it within 0.22%.
- Every PMOS mirror on PB in the bias block drawn at 0.13 um in place of
  0.5 um. The bias mirror's flicker rose by 4 dB, but the mirrors' currents
  moved too, and the estimate reached only -117.8 dBc/Hz at ss_cold.

The estimate is led by the pair's white noise and the bias mirror's flicker
through the ISF's mean, and none of these moves either by the 9 dB that the
limit leaves. The fault stays open in signoff/pending.

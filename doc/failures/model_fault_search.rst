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

These runs were made before the coil's loss entered the estimate, which now
reads -119.3 dBc/Hz at ss_cold and leaves 7.3 dB to the limit. A slip that
adds loss to the tank cannot close that gap. Loss L times the tank's own
raises the noise L times and, at a fixed DAC code, cuts the swing L times,
so the estimate moves by 20 log L, but the class-C pair stopped oscillating
at code 10 once the current was halved, which is about L = 1.6 and 4 dB. A
slip that could move it must add noise without loss, which leaves the
flicker of the bias mirrors, and it would need about 20 times less gate area
there at the same currents. The fault stayed open in signoff/pending.

Each slip was run through signoff sim on a patched copy of a92bfaa's tree (model bench, every corner), with the extracted core, tail DAC and fine array and the patched schematics.

Once the bias chain counted through the frequency's static sensitivity (note
"Bias-chain noise missed by the ISF's mean"), a slip that adds noise on a
bias line could move the estimate. The NB series resistor R1 carries no DC
current, and its thermal noise reaches the DAC gates whole, so at coarse 0,
where NB moves the frequency most, its term (-126.2 dBc/Hz at tt) grows with
its value. Drawn 54 um long in place of 1.8 um (some 25 times the
resistance), the model bench at tt (working tree of 5b8973a with the patch,
outside signoff) read a sensitivity to a current into NB of +4.7e12 Hz/A at
coarse 0 against +2.5e11 Hz/A, the same current now making a larger voltage,
and estimated -110.79, -116.32 and -119.29 dBc/Hz at coarse 0, 32 and 63,
past the -112 dBc/Hz limit at coarse 0. The bias block's operating point does
not move, but the swing at a fixed code does: 0.888 against 0.837 Vpp at
coarse 0, code 10, which the search would absorb by its landing. That slip
is the planted fault bias_nb_resistor of the dco configuration, which reruns
the model bench at its three corners.

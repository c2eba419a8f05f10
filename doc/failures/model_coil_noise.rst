Coil loss left out of the noise
===============================

The frozen runs that give each device's noise take the coil out, so that the
tank nodes can be held at their voltages along the cycle. The first estimate
therefore had no noise from the coil's loss, which is the tank's largest
white source: -125.4 dBc/Hz at tt on its own. With it the estimate moved from
-120.9 to -119.6 dBc/Hz at tt and from -120.7 to -119.3 dBc/Hz at ss_cold.

The coil is a passive network at one temperature, so its short-circuit noise
current across the tank is 4kT Re(Y_coil) at the carrier, from the same AC
sweep that gives its admittance to the frequency model. It is added as a
stationary source under the ISF.

The figures come from model-bench runs of the tree that became 0e0924b, before and after the change, with the extracted core, tail DAC and fine array.

Python model
============

The model in model/ gives the DCO's frequency at any code and its phase noise,
from simulations of the blocks at the corner that signoff hands it. Its bench
(``python3 -m model.bench``, bench ``model`` in signoff/dco.toml) runs at tt,
ss_cold and ff_hot, with the extracted netlists of the core, tail DAC and fine
array, and prints two figures: the worst frequency error against transistor
transients and the worst phase noise at 1 MHz, an estimate.

Where it is taken
-----------------

At coarse 0, 32 and 63 (both ends of the band and its middle), fine 32, each
at the lowest DAC code whose settled swing reaches 0.8 Vpp there at that
corner: the search can land no lower, and the estimate is worst there. The
bench finds that code from its own fixed-code transients (5 ps step, 8 ns to
settle and 7 ns read), starting at code 9 and then at the code found for the
coarse code before; the swing grows about as the code, which guides each next
run, and the code below must be seen to fall short. The worst of the three
estimates is printed as pn_1mhz_est_dbc, and all three, with their five
largest contributors, are printed and kept in model.json. The bench took 7.1,
6.0 and 6.7 CPU minutes at tt, ss_cold and ff_hot (the bench of 5b8973a run
outside signoff, one corner a process), against 8 aimed for.

Frequency
---------

We write the tank as the coil and a capacitance that is the sum of its parts:

    f = the frequency at which Im Y_coil(f) + 2 pi f (C_active + C_coarse(code) + C_fine(code)) = 0

- Y_coil comes from an AC sweep of the coil model, 1.8 to 3.2 GHz, so its
  series loss is kept.
- C_coarse and C_fine are the capacitance with every cell off plus the step of
  each cell that is on, each cell alone, from AC runs of the two banks at
  2.4 GHz with the tank nodes fed from VDD.
- C_active is the capacitance that the core, tail DAC, bias, detector,
  comparator, buffers and wire loads present to a differential sine at the
  oscillation swing. It comes from the fundamental of the current in a driven
  transient of the DCO without its banks. The coil stays in that run, so that
  the tank's common mode moves as in oscillation.

The agreement runs are the fixed-code transients at the landing code of
coarse 0, 32 and 63, fine 32, kicked to near their swing and measured over
7 ns at a 5 ps step. The model takes C_active at each run's own swing and
DAC code.

Phase noise
-----------

The impulse sensitivity function (ISF) comes from one transient of two equal
oscillators at each estimate's coarse and DAC code, fine 32. Each takes 10
charges of 10 fC (about 1% of the tank's charge swing) as Gaussian currents
of 8 ps sigma, from N into P, 8.618 periods apart, one oscillator with the plus sign
and one with the minus sign. Half the difference of their phases after each
charge, divided by the charge, is the ISF h (rad/C) at the phase where the
charge landed. The pair cancels the integration error that the two share and
the second-order response. A breakpoint grid holds the step at 3 ps or less
over every charge. A Fourier series of three harmonics is fitted to the
samples.

The frozen circuit at 12 evenly spaced bias points along a settled cycle gives
the noise: the DCO without its coil, each state node (both tank nodes, both
gates, the tail) held at its voltage through 1 kH, and the tank nodes shorted
to VDD through 1 uF for the noise. .noise then gives each device's share of
the differential short-circuit current at the carrier (S_c) and at the offset
(S_b), at each bias point. With the ISF at the same phases,

    L(df) = 10 log10( sum over devices of [ mean(h^2 S_c) + mean(h sgn(T) sqrt(S_b))^2 ] / (2 (2 pi df)^2) )

The first term is the white noise near the carrier, the second the baseband
noise (flicker included) through the ISF's mean; the second is left out for
the bias chain, which counts as below. T is the device's transfer
to the tank at baseband, whose sign .noise does not give. Three probe
resistors on each noise terminal of the largest devices give it; a device left
unsigned counts as if every bias point added in phase, which can only
overstate. Every noise source of the circuit counts, the kit's poly resistors
included (tests/test_model_sim.py shows that an rppd gives 4kT/R). The coil is
out of the frozen runs, so its loss enters as 4kT Re(Y_coil) at the carrier,
stationary; its baseband noise only circulates through the coil, which shorts
the tank there.

Bias chain
~~~~~~~~~~

A slow change of a bias current moves the swing, and with it the nonlinear
capacitance of the pair, banks and detector, so it moves the frequency
without making a differential current in the tank, which the ISF's mean
cannot see (note "Bias-chain noise missed by the ISF's mean"). Every device
of the bias block and the tail DAC, and the reference resistor, therefore
counts at low frequency through the frequency's static sensitivity K_x
(Hz/A) to a current into each line x it reaches:

    L_chain(df) = 10 log10( S_out / (2 df^2) ),   out = K_nb i_nb + K_vg i_vg + K_ibd i_ibd + K_tail i_tail

- K_nb, K_vg and K_ibd come from one transient of four equal oscillators at
  the estimate's codes, three with a small DC current into NB (1 uA), VG
  (5 uA) or IBD (0.3 uA). They share every time step, so the integration
  error of the frequency cancels in the phase drift of each against the
  unperturbed one, read from 12 to 18 ns at a 20 ps step; the two halves of
  that window must agree within 20%.
- NB acts on the oscillator only through the DAC's current, so K_tail, for a
  current into TAIL (less DAC current), is -K_nb over the DAC's DC gain
  dI_dac/dI_nb, from two operating points of the bias block and DAC.
- i_x is the short-circuit current that the bias block and DAC push into line
  x, each line held at its mean voltage in the unperturbed oscillator. One
  .noise of out gives each device's share with the correlation of lines fed
  by one mirror kept.

The white noise of these devices near the carrier still comes from the ISF,
so nothing counts twice. python3 -m model.chain_check compares the model's
term for the PB diode (xbias.xm3) with a direct reading, a transient with a
current beside the device times its own drain noise, and a test holds the
two within 1 dB at tt, coarse 32, DAC code 10.

Checks
------

- The agreement runs must hold a steady swing of at least 0.2 Vpp.
- Each charge's integral must match its value within 0.5%, no step next to a
  charge may exceed 3 ps, and the charges must leave no quarter of the cycle
  unsampled.
- The ISF samples must lie within 5% of their peak from the fitted series.
- Every device's noise must add up to the total that ngspice reports.
- tests/test_model.py checks the measurements on synthetic sines and phase
  steps, and tests/test_model_sim.py checks that zero charge gives no ISF and
  that twice the charge gives twice the phase step.

Records longer than CI are written by ``make model-records`` to
doc/model_records.rst.

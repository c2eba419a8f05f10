Search out of codes at the low-current end of a coarse quarter
==============================================================

The DAC unit steps with C[5:4], so within a quarter the swing per code falls
from the first coarse code to the last, as the capacitance grows and the tank
impedance falls with it. Every search row sat at the first code of a quarter.
At ss_cold the search at coarse 15 reached code 15 at 0.848 Vpp, below the
comparator's trip, and ended with sat high.

The quarter currents were raised, most at the top of the band, from 48, 56, 64
and 80 to 54, 62, 69 and 80 leg fingers. The first try at 54, 60, 69 and 80
still left coarse 31 at code 15 (0.944 Vpp, with 0.869 Vpp at code 14 not
enough to trip), so the C4 leg was raised again. The fast-and-hot start swing
at the first code of a quarter bounds how far the currents can rise. Start
code 8 gives 0.77 Vpp at coarse 0 and 0.74 Vpp at coarse 32 (startup bench,
ff_hot) against the 0.8 Vpp limit.

The same slope limits start-up. At ss_cold, start code 8 settled at 0.36 to
0.37 Vpp at coarse 31, 47 and 63 (search runs, the last 10 ns of the hold), so
the 0.4 Vpp mark was never reached there. Raising every quarter by the 5 to 6%
needed would have taken coarse 48 above 0.8 Vpp at ff_hot. The bias block now
also steps NB with C3, by five leg fingers, so each eighth of the band has its
own current and the slope within a step is halved. The startup bench then
gives 0.419 to 0.477 Vpp at the low-current end of every eighth at ss_cold
(t_start 119 to 159 ns) and 0.736 to 0.775 Vpp at the high-current end at
ff_hot. Both margins are small, about 5% and 3%. Most of the spread between
the corners comes from the DAC current itself, which the bias operating point
puts 6% low at ss_cold and 13% high at ff_hot against IREF, from channel-length
modulation in the PMOS legs and the NB diode. A cascoded or Vds-matched mirror
would widen both margins.

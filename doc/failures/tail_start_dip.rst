Tail margin lost at enable with a fast NB
=========================================

After the NB diode was made eight times stronger, the tail bench (ss_cold,
coarse 63, fine 63, code 15 from enable) fell from a 173 mV margin to
-6 mV. The minimum sat about 60 ns after EN, right when HOLD released NB. NB
used to rise over some 15 ns, while the swing and with it the tail level
grew. It now rises in about 2 ns, so the full-scale current meets a pair whose
gates stand at two thirds of VG, and the tail sinks until the pair carries it.

The VG copy that times the release now lags by about 26 ns (R3 from 12 kohm
to 48 kohm), against 7 ns for the core gates. The margin was then 113 mV, and
106 mV once the C3 leg added current at coarse 63. The NB series resistor,
later raised from about 200 ohm to 1 kohm for the code-step overshoot, slows
the rise after the release as well, and the tail bench at ss_cold then gives
125 mV.

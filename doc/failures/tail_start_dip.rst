Tail margin lost at enable with a fast NB
=========================================

After the NB diode was made eight times stronger, the tail bench (ss_cold,
coarse 63, fine 63, code 15 from enable) fell from a 173 mV margin to
-6 mV. The minimum sat about 60 ns after EN, right when HOLD released NB. NB
used to rise over some 15 ns, while the swing and with it the tail level
grew. It now rises in about 2 ns, so the full-scale current meets a pair whose
gates stand at two thirds of VG, and the tail sinks until the pair carries it.

The VG copy that times the release now lags by about 26 ns (R3 from 12 kohm
to 48 kohm), against 7 ns for the core gates. The margin is then 113 mV. A
series resistor of 1 kohm on NB gave 131 mV, but it slows NB to about 5 ns
and was not taken, because NB must stay ahead of the tank after a band change.

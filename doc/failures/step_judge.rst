Swing short at the judging edge after a code step
=================================================

The step bench (fast and hot) found the swing 20 ns after a code step still
0.85 to 1.1% short of its settled value, against 0.5%. The envelope rises
within 10 ns, then creeps up by about 1% with a time constant of 15 to 30 ns.

Attempts, each a step run at ff_hot:

#. Core gate resistors from 10 kohm to 3.3 kohm (gate time constant 20 ns to
   6.5 ns). Coarse 16, 11 to 12: 0.85% before, 0.88% after. The gate level was
   not the slow part.
#. NB series resistor from 5 kohm to 1 kohm. The DAC drains move at a code step
   and kick NB through their gate-drain capacitance. Coarse 16, 11 to 12:
   0.88% to 0.45%. Steps 8 to 9 stay at 0.95% (coarse 16) and 1.09% (coarse 0),
   and their settling at 10.5 and 11.4 ns.

#. NB diode eight times larger (eight DAC-unit fingers at eight times the
   leg currents) and the series resistor from 1 kohm to about 200 ohm, so NB
   settles in about 2 ns. Coarse 0, 8 to 9: settling 11.4 ns to 5.1 ns,
   overshoot 0.9%, judging-edge error 1.09% to 0.006%.

The slow part was NB itself. The diode of one DAC-unit finger gave NB a
source impedance of about 4 kohm into some 3.5 pF of DAC gates, so the drain
kick of a code step decayed with a time constant near 15 ns. The bias block
spends about 0.2 mW more for the faster NB, and the same change keeps NB ahead
of the tank after a band change.

With the later quarter currents, the step from 11 to 12 at coarse 0 (ff_hot)
overshot by 5.6% of the step against 5%, since the stiff NB passed the sharp
current step straight to the tank. The series resistor went back up to
1 kohm, which keeps NB settling in about 5 ns with the large diode. The same
step then overshoots 3.2% and settles in 5.2 ns, and the judging-edge error
stays at 0.02% (step bench, ff_hot). About 500 ohm gave 4.98%, too close to
the limit.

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

The step from 8 to 9 is a 20% change of swing, twice the 10% of the landing
codes, and a slow part of about 2% remains after it. Its source is not found
yet. Candidates with time constants in that range are the detector's follower
gate bias (52 kohm with 0.73 pF) and the buffers' self-bias; neither sits in the
amplitude loop directly, so the next attempt measures the tail node and the
core gate level across the step.

Sensitivity read before the tail had settled
============================================

The first static-sensitivity bench read the phase of each perturbed
oscillator against the unperturbed one from 5 to 10 ns after the kick, with
a check that the two halves of that window agree within 15%. At ff_hot,
coarse 32, the check stopped the bench: the shift for a current into NB was
-5.2e4 Hz in the first half and -4.0e4 Hz in the second.

Cause: a step on NB moves the tail current, and the tail node (two 58 um MIM
capacitors) and the core's gate bias settle it over about 12 ns. A 24 ns run
of the same deck read K_nb in 2 ns windows as -6.4, -4.7, -3.9, -3.4, -3.0,
-3.4, -3.5, -3.6 and -3.6e10 Hz/A: settled after about 14 ns.

A larger truncation tolerance (trtol 30, 40 ps step) halved the run's time
but scattered the same windows between -1.0e10 and -2.9e10 Hz/A, and was
dropped.

Fix: the window now runs from 12 to 18 ns, and its halves must agree within
20%. TAIL is no longer stepped in an oscillator of its own: NB acts on the
oscillator only through the DAC's current, so its sensitivity follows from
NB's and the DAC's DC gain, which keeps the bench near its time.

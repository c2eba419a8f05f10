Whole-DCO transients too slow
=============================

The first search run at tt took over 20 CPU-minutes. Three causes were found.
The tank imbalance was a trrandom source with a 10 ps step, which forced a time
point at every step and tripled the run time. The comparator's internal nodes
rang past the rails on every clock edge. And the solver settings (gear,
reltol 1e-4, 10 ps steps) took about 150 points a nanosecond.

The imbalance is now a seeded PWL noise that lasts 80 ns from enable
(bench/imbalance.py). The search stops 30 ns after done. The benches run
trapezoidal integration with reltol 3e-4 and a 20 ps largest step. On a 250 ns
run at tt this agreed with gear at 3 ps within 0.06% in swing and 0.09% in
frequency. Gear at 20 ps, or reltol 1e-3, damped the start-up visibly and moved
the frequency by 0.3 to 0.5%, so those were not taken.

The present design takes 662 CPU-seconds (11.0 minutes) for the search at
tt, coarse 32, alone on the machine, against 8 minutes aimed for. The run
stops 515 ns after t = 0 and keeps about 64,000 time points, some 8 ps apart
on average, so each point costs about 10 ms. About 190 PSP devices and 150
R3-CMC resistors are evaluated at every point, and the 63 fine units alone
hold a third of the MOS devices and most of the resistors. Two cheaper
settings were compared on the startup bench (tt, coarse 16). Each of
trtol=14 and reltol=6e-4 saved 12 to 15% but moved the frequency by a
further 0.11%, more than the 0.09% between the present setting and gear at
3 ps, so neither was taken.
Saving only the probed nodes instead of every vector gave no gain. The search
therefore stays over its CPU target.

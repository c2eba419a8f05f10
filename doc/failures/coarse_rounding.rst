Coarse bits off binary after rounding
=====================================

With the MIM sides rounded to 0.01 um, bit 0 came out 0.4% light and the
transition from coarse 31 to 32 was 22.1 fF, 2% above the LSB. The largest
coarse step sets range_coarse_lsb, so the fine range fell from 1.74 to 1.71
coarse steps.

The sides were corrected once more from simulation and put on the 5 nm grid.
The largest transition is now 21.74 fF at typical.

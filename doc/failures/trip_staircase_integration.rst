Trip testbench staircase off its levels
=======================================

The drive resistance of the trip testbench (rtank = 250 ohm) was set with gear
integration at a 20 ps step, whose numerical damping held the tank swing on the
staircase levels. With the trapezoidal default and reltol 3e-4 the same drive
gives swings 6.3% higher (0.790, 0.856, 0.872 Vpp for the first three levels),
so the trip point falls between the first two levels. The trip then reads
0.823 Vpp at tt and ff_hot, and the 30 mismatch samples split between 0.823
and 0.864 Vpp, which fails the 3 sigma row at 0.778 Vpp. The comparator does
not cause it, since the earlier comparator gives the same 0.823 Vpp. Runs at a
5 ps step with either method give the same swings as the trapezoidal run at
20 ps (0.857 Vpp on the second level), so the old levels came from the damping.

With rtank = 266 ohm the swings from the second level on land within 0.6 mV of
their levels. The trip then reads 0.855, 0.855 and 0.844 Vpp at tt, ss_cold
and ff_hot, with a mean of 0.850 Vpp and a sigma of 0.0117 Vpp over 30 samples
at tt. bench/trip.sp still holds 250 ohm.

Device voltage over 1.5 V through a band change from coarse 7 to 56
====================================================================

The retune bench at ff_hot searched at coarse 7 and then wrote coarse 56 in
one step. The largest device voltage reached 1.505 V, on xmdn3 and xmdp3, the
pull-downs of the bit-3 switch nodes. The swing was 0.916 Vpp after the
search, peaked at 1.163 Vpp after the change and settled at 1.040 Vpp
(`signoff sim signoff/dco.toml retune --corner ff_hot --at from=7 --at to=56`,
schematic bias and coarse bank, extracted core, tail DAC and fine array).

The forced-code bench of the band record gives the same picture with DAC code
10 held from enable and no search (`signoff sim bench/band.toml retune_forced
--corner ff_hot --at from=7 --at to=56 --at code=10`): 1.500 V, 0.908 Vpp
before the change, a peak of 1.158 Vpp and 1.036 Vpp settled. NB rose 10 mV
beyond its final value after the change.

Causes
------

The device voltage did not peak with the swing. It peaked in the first
nanosecond after the change, while the swing was still 0.91 Vpp. Bit 3 was
off at coarse 7, so its switch nodes sat at VDD plus the coupled swing
(1.413 V). When C3 rose, the overlap charge of the 528 um switch gate lifted
both nodes by another 87 mV before the pull-downs could empty them. Bits 4
and 5 did the same (1.489 V and 1.472 V). The gate edge takes about 1 ns and
the pull-downs 5 to 8 ns.

The swing after the change came from the bias block:

- With code 10 held, the swing was 0.908 Vpp at coarse 7 and 1.036 Vpp at
  coarse 56. The unit steps had been set for start-up at ss_cold, where the
  tank impedance falls faster across the band than at ff_hot.
- NB overshot on an upward change. The drain of an off leg sat at VDD, and
  when its switch closed that charge went into the NB diode. NB rose 10 mV
  beyond its final value on a 38 mV step, and the tail current with it, while
  the capacitance of bits 3 to 5 was still arriving.

Fix
---

In the coarse bank, each switch gate is driven through rppd (1.1 kohm for
bit 5 up to 36 kohm for bit 0), about 4 ns with its own gate, so the
pull-downs have emptied the switch nodes before the switch closes. An NMOS on
CB (MDG) takes the gate down at once when the bit turns off.

In the bias block:

- The NB legs are binary: 54 fingers, 5 more on C3, 9 on C4 and 17 on C5
  (2.5 uA each), so the eighths run 54, 59, 63, 68, 71, 76, 80 and 85
  fingers. The AND leg on C5 and C4 is gone.
- An off leg runs into a replica diode (NBX, four DAC-unit fingers) instead of
  stopping, so the leg drain stays near NBD in both states and NB moves
  without overshoot.

The steps were set from AC runs of the whole DCO for the impedance at
resonance at the first and last code of each eighth (EN high, DAC code 0,
ff_hot and ss_cold), checked with forced-code transients at ff_hot (codes 9
and 10 at coarse 0, 7, 15, 32, 56 and 63). Both were design runs whose decks
are not kept. Inside the band the two agree within 1%. At the band ends the
transients give 4% more swing per unit at coarse 0 and 2% less at coarse 63
than the AC ratios. At coarse 7 the impedance at ss_cold is 0.93 of its
ff_hot value, and at coarse 63 it is 0.86.

The two end eighths cannot follow the impedance. A first set of 57 to 83
fingers, which evened code 10 across the eighths at ff_hot, gave 0.797 Vpp at
start code 8, coarse 0, ff_hot (limit 0.8). At coarse 63, ss_cold, the start
code settled at 0.393 Vpp and never reached 0.4 Vpp. The first eighth
therefore keeps 54 fingers and the last 85, as before, and with code 10 held
the swing at coarse 56 stays about 1.14 times that at coarse 7. The eighths
between them follow the impedance, which gives coarse 39, the slowest start
before, two more fingers.

Results
-------

Whole-DCO runs at ff_hot with the search at the default VTH (0.732 V), the
fixed schematics and the extracted core, tail DAC and fine array:

.. list-table:: Direct band changes after the search, retune bench
   :header-rows: 1

   * - Change
     - Largest device voltage (V)
     - Swing after the search (Vpp)
     - Peak after the change (Vpp)
     - Settled (Vpp)
   * - 7 to 56, before
     - 1.505
     - 0.916
     - 1.163
     - 1.040
   * - 7 to 56
     - 1.440
     - 0.926
     - 1.049
     - 1.046
   * - 63 to 0
     - 1.434
     - 0.991
     - 1.006
     - 1.001
   * - 15 to 32
     - 1.449
     - 0.954
     - 1.111
     - 1.021

The largest voltage now sits on the switch nodes of the bits that are off at
the new code, once they are back at VDD plus the coupled swing. From 15 to 32
the swing still overshoots by 9%, because bit 5 closes about 5 ns after bits
0 to 3 have opened while NB already serves the new eighth.

The rows that the bias and the bank touch, rerun on the same netlists:

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner and codes
     - Figure
     - Limit
   * - startup
     - ss_cold, coarse 39, 7 and 63
     - 136.8, 110.9 and 147.5 ns to 0.4 Vpp
     - 200 ns
   * - startup
     - ff_hot, coarse 0 and 56
     - 0.742 and 0.753 Vpp settled at code 8
     - 0.8 Vpp
   * - search
     - ff_hot, coarse 16, VTH 0.732, 0.745 and 0.719 V
     - 0.886 Vpp at code 9 for all three, 1.423 V largest device voltage
     - 0.8 to 1.0 Vpp, 1.5 V
   * - search
     - ss_cold, coarse 15
     - 0.880 Vpp (code 13) at 0.732 and 0.719 V, 0.960 Vpp (code 14) at 0.745 V
     - 0.8 to 1.0 Vpp, unsaturated
   * - search
     - ss_cold, coarse 63
     - 0.891 Vpp (code 13) at all three
     - 0.8 to 1.0 Vpp, unsaturated
   * - tail
     - ss_cold
     - 147.2 mV beyond Vdsat
     - 100 mV
   * - step
     - ff_hot, coarse 0 and 16, steps 8 and 11
     - settling 4.6 to 5.5 ns, overshoot 0.15 to 1.62%, judging-edge error
       0.001 to 0.030%
     - 10 ns, 5%, 0.5%

Attempts
--------

These ran with the 57 to 83 finger set, at ff_hot with code 10 held
(retune_forced bench):

#. Off legs steered into VSS, and the switch gate resistors without MDG.
   From 7 to 56 the device voltage fell to 1.437 V and the peak to
   1.007 Vpp. From 63 to 0 the two switches of each leg overlapped on the
   falling edges and shorted NBD to VSS, NB fell by 117 mV and the swing
   dropped to 0.003 Vpp before it grew again.
#. Off legs into the replica diode. NB followed cleanly (0.2 mV beyond its
   final value from 63 to 0), but the slow turn-off of the switches held the
   bank in its lossy region, and the swing still fell to 0.08 Vpp.
#. In place of the gate resistors, a capacitor from each switch node to CB
   to cancel the gate charge. CB only moves once the bit's inverter has
   switched, after half the gate edge, and the extra common-mode path raised
   the swing per DAC unit by 6%. From 7 to 56 the device voltage was 1.526 V,
   and from 16 to 7 it was 1.547 V. Dropped.
#. Pull-downs four times wider and no gate resistors. From 7 to 56 the
   device voltage was 1.477 V. Dropped for the smaller margin.
#. Gate resistors with MDG and off legs into the replica diode, the fix.
   From 7 to 56, 1.435 V with a peak of 1.010 Vpp. From 63 to 0, 1.441 V
   with a peak of 1.063 Vpp.

A direct band change still passes the bank through its lossy region, so the
swing dips for a few nanoseconds. In attempt 5 it fell to 0.47 Vpp from 7 to
56 and to 0.19 Vpp from 63 to 0, against 0.55 Vpp from 7 to 56 before the
fix, and grew back within 10 ns.

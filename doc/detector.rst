Peak detector, comparator and buffer
====================================

The search needs to know when the tank swing has passed 0.85 Vpp differential.
Two AC-coupled NMOS followers rectify the upper peaks of OUTP and OUTN onto PK,
a replica follower makes REF from the bench voltage VTH, and a clocked
comparator decides once per 25 MHz clock whether PK is above REF. Two
AC-coupled inverter buffers drive the divider from the tank. All three blocks
are xschem schematics, and every figure below comes from their schematic
netlists.

We chose VTH = 0.745 V. It reaches the block through the bench's 1 kohm, and
the divider draws 3 uA from it.

Peak detector
-------------

Each follower gate takes its side of the tank through a 0.73 pF cap_cmim and
sits at VB = 0.8 VTH, set by a divider of five equal 50 kohm rppd units and fed
to the gates through 52 kohm. The followers' sources join on PK, which holds a
24 fF MIM and is discharged by an 8 uA sink, so PK follows the upper peaks of
both sides less the followers' Vgs. The replica has its gate at VTH and its
source on REF, so PK passes REF when the single-ended amplitude times the
coupling exceeds 0.2 VTH plus the followers' conduction loss, and the followers'
own Vgs cancels.

The followers conduct only near the peaks, with a conduction angle that narrows
as kT/q falls. Their Vgs at a given mean current therefore rises when cold. The
replica current is set so that the followers' loss sits about n kT/(2q) above
the replica's Vgs, which is where that loss has no first-order temperature
term. The replica is three follower widths at 34 uA, against 4 uA in each
follower.

IBD ends in five 2u/8u units (2 uA each). Four units sink PK and seventeen sink
REF. The IBD pin sits at 0.38 to 0.46 V over the corners, and a 10% change of
IBD moves PK against REF by 0.2 mV.

.. list-table:: peak_det ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - OUTP, OUTN
     - in
     - tank nodes, through the coupling capacitors only
   * - VTH
     - in
     - threshold from the bench, 0.745 V, 3 uA into the divider
   * - IBD
     - in
     - 10 uA sourced into the pin by the bias block
   * - PK
     - out
     - peak hold node, to the comparator's INP
   * - REF
     - out
     - replica output, to the comparator's INN
   * - VDD, VSS
     - supply
     -

.. list-table:: peak_det devices
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - CP, CN
     - cap_cmim 22u x 22u
     - coupling 0.95 or more at every corner, bottom plate on the tank
   * - RBP, RBN
     - rppd 0.5u x 100u
     - 52 kohm gate bias, about 200 times the tank impedance
   * - RT, RB1 to RB4
     - rppd 1u x 192u each
     - 50 kohm units for a well-matched 1:4 ratio
   * - MP, MN
     - 8u/1u, ng=2
     - weak inversion at the peak, 27 fF on each tank node
   * - MR
     - 24u/1u, ng=3
     - replica, 34 uA
   * - CH, CHR
     - cap_cmim 4u x 4u
     - hold capacitance, kept small for settling
   * - MD, MS, MSR
     - 2u/8u units, ng=5, 4, 17
     - IBD diode and the PK and REF sinks

Comparator
----------

A resistively loaded PMOS pair (32u/1u, 18 kohm tail resistor) amplifies PK
minus REF by 5.4 ahead of a StrongARM latch with PMOS inputs. Each
preamplifier output has 42 kohm to VSS and 210 kohm to VDD. It sits at 0.41 to
0.63 V when the inputs are equal and stays above 0.2 V when the pair is fully
steered. The latch evaluates while CLK is low and clears O1 and O2 to VSS while
CLK is high, so it decides on the falling edge. Two NMOS pull-downs driven by O1
and O2 set and reset a latch of two minimum inverters, which holds the decision
on ABOVE until the next one. ABOVE is high when INP is above INN.

The preamplifier is there for two reasons. A latch with input devices large
enough for matching kicked PK and REF by up to 0.3 V at every edge, and the two
nodes recovered at different rates, which gave offsets of ten millivolts that
changed sign between corners. The preamplifier also divides the latch's own
offset by its gain. A 4 kohm rppd in series with each preamplifier gate filters
the PK ripple at twice the tank frequency (about 40 mV peak to peak), which
would otherwise reach the latch with little attenuation and move the decision
with the sampling phase.

Every node of the comparator stays within 0.1 V of the rails, so no device sees
more than the supply plus 0.07 V. The kickback of the latch inputs still lands
on the preamplifier outputs, and four choices keep it within bounds:

- P1, P2 and T are not pulled to VSS during reset. They fall through the latch
  only until M1 and M2 cut off, so T stays above 0.3 V rather than falling to
  VSS. Both P nodes end every evaluation at VDD whatever the decision, so
  leaving them floating adds no memory.
- The resistors to VDD hold AN and AP above 0.2 V. With loads to VSS alone, a
  115 mV input (PK 0.575 V and REF 0.69 V before enable) put one output at VSS
  and the kick took it to -0.6 V.
- M7 and M8 are 0.5u wide, which halves the charge that the falling clock
  injects into O1 and O2.
- The output latch has no series devices, so it has no floating node for the
  clock edges to push above VDD.

The pull-up resistors lower the preamplifier gain from 8.8 to 5.4, so the
latch's NMOS pair M5 and M6 was widened to 4u to hold the offset at 0.70 mV
sigma. The comparator has 17 MOS devices and 7 rppd.

.. list-table:: comparator ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - INP, INN
     - in
     - PK and REF
   * - CLK
     - in
     - 25 MHz search clock, evaluates on the falling edge
   * - ABOVE
     - out
     - decision, held for a whole clock, drives a logic input
   * - VDD, VSS
     - supply
     -

.. list-table:: comparator devices
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - RIA, RIB
     - rppd 1u x 16u
     - 4 kohm input filter with the pair's gate
   * - RT
     - rppd 1u x 70u
     - 18 kohm tail, about 18 uA at typical
   * - MA, MB
     - PMOS 32u/1u, ng=8
     - 0.55 mV sigma pair
   * - RLA, RLB
     - rppd 1u x 164u
     - 42 kohm loads, gain of 5.4 with RUA and RUB
   * - RUA, RUB
     - rppd 0.5u x 410u
     - 210 kohm to VDD, outputs held above 0.2 V
   * - MT
     - PMOS 4u/0.13u
     - latch tail, on while CLK is low
   * - M1, M2
     - PMOS 8u/0.5u, ng=2
     - latch inputs
   * - M3, M4
     - PMOS 4u/0.3u
     - cross-coupled pair, 0.3u long for matching
   * - M5, M6
     - NMOS 4u/0.3u, ng=2
     - cross-coupled pair, the largest term of the latch offset
   * - M7, M8
     - NMOS 0.5u/0.13u
     - output reset switches
   * - M9, M10
     - NMOS 1u/0.13u
     - set and reset pull-downs, stronger than the inverters' PMOS
   * - M11 to M14
     - PMOS 0.5u/0.13u, NMOS 0.5u/0.13u
     - output latch inverters

The figures below come from the schematic netlist. The stand-alone testbench
drives INP and INN through 1 kohm with differences of +2, -2, +30 and -30 mV
around 0.45 V, then 0.575 V against 0.69 V both ways, each for two clocks. CLK
comes as the search bench drives it (0 to VDD, 100 ps edges through 200 ohm),
and ABOVE drives 5 fF. The
decision time uses 0.8 mV of alternating sign at the input level of the trip
testbench (0.34, 0.41 and 0.48 V) and is taken from the clock's half-supply
crossing to ABOVE at 90% of its swing. The offset comes from a bisection on
the input difference with the kit's mismatch sections, 30 fixed seeds, at tt.

.. list-table:: Comparator, stand-alone testbench
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Largest device voltage (V)
     - 1.261
     - 1.140
     - 1.386
   * - Lowest node (V)
     - -0.061
     - -0.060
     - -0.066
   * - Highest node above VDD (V)
     - 0.032
     - 0.032
     - 0.030
   * - Lowest preamplifier output (V)
     - -0.022
     - 0.001
     - -0.007
   * - Decision time, 0.8 mV input (ns)
     - 1.49
     - 2.09
     - 1.17
   * - Supply current (uA)
     - 28
     - 21
     - 38
   * - Offset, mean and sigma (mV)
     - -0.06, 0.70
     -
     -

In the trip testbench with the detector's own PK and REF, the largest device
voltage in the comparator is 1.255 V at tt, 1.131 V at ss_cold and 1.382 V at
ff_hot, and no node leaves the rails by more than 0.07 V.

Buffer
------

IN reaches the input inverter through a 0.6 pF cap_cmim with its bottom plate
on the tank. A 52 kohm rppd from the inverter's output to its input biases it
at its own trip point, and an output inverter drives the 20 fF load. The input
inverter is 8u/16u so that it still has gain at 2.9 GHz at 1.08 V and -40 C.
The output inverter is 3u/6u.

.. list-table:: buffer ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - IN
     - in
     - tank node, through the coupling capacitor only
   * - OUT
     - out
     - rail-to-rail square wave into 20 fF
   * - VDD, VSS
     - supply
     -

Testbenches
-----------

The trip testbench (bench/trip.sp) drives the coil model, resonated near
2.4 GHz by a bench capacitor, with a differential bench current at 2.4 GHz
through 20 kohm. The drive is scaled to a 266 ohm tank, which puts the measured
swings on the written levels with trapezoidal integration at 20 ps steps. The swing steps at each rising clock edge through 0.75,
0.805, 0.82, 0.83 to 0.87 in steps of 0.01, 0.895 and 0.95 Vpp, and the
comparator judges each level at the next falling edge. The post script takes the
interpolated swing over the 5 ns before each falling edge and ABOVE 5 ns after
it, and prints trip_vpp, the midpoint between the last swing judged low and the
first judged high. The result is therefore resolved to about 1.2% near
0.85 Vpp. The window limits fall between levels, so only a trip point less
than 0.3% outside the window can read inside it.

By default the buffers are replaced by 55 fF and 10 kohm per side. The
resistance was chosen so that the tank swings within 1% of its swing with the
switching buffers, rather than taken from the stand-alone input load below. The run takes 34 CPU seconds.
With buffers=1 the switching buffers run instead, and the run takes about
100 CPU seconds.

The block figures come from short testbenches outside bench/: the detector and
comparator from sine sources of 0.2125 V amplitude (0.85 Vpp differential)
through 100 ohm, stepped by 10% for the settling figures, and the buffer from a
0.2 V sine into 20 fF. Mismatch samples use the kit's mismatch sections with
fixed seeds 1 to 30.

Results
-------

.. list-table:: Trip point (Vpp), trip testbench through signoff sim, rtank 266 ohm
   :header-rows: 1

   * - Run
     - tt
     - ss_cold
     - ff_hot
   * - Nominal
     - 0.855
     - 0.855
     - 0.844
   * - 30 mismatch samples, mean and sigma
     - 0.850, 0.0117
     -
     -
   * - Mean plus and minus 3 sigma
     - 0.815 to 0.885
     -
     -

With the first comparator and gear integration, the switching buffers
(buffers=1) moved the tt trip point from 0.854 to 0.848 Vpp; that run was not
repeated.

.. list-table:: Detector and comparator, block testbenches
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Coupling onto the follower gate
     - 0.963
     - 0.967
     - 0.958
   * - PK short of its final level 5 ns after a 10% step (mV)
     - 1.2
     - 1.0
     - 1.5
   * - Same, 10 ns after the step (mV)
     - 0.30
     - 0.24
     - 0.40
   * - Ripple at the latch input, 4.8 GHz (mV)
     - 1.1
     - 1.0
     - 1.3
   * - Load on each tank node at 2.41 GHz
     - 26.6 fF, 62 kohm
     - 25.9 fF, 68 kohm
     - 27.5 fF, 56 kohm
   * - Latch output at half supply after the clock edge, 0.8 to 8 mV input (ns)
     - 0.87 to 1.21
     - 0.96 to 1.32
     - 0.80 to 1.07
   * - ABOVE at 90% after the clock edge, 0.8 mV input (ns)
     - 1.49
     - 2.09
     - 1.17
   * - Supply current, detector / comparator (uA)
     - 42 / 28
     - 41 / 21
     - 43 / 38

The 10% step moves PK by 12 to 13 mV, so PK changes by 0.16 V per Vpp of
differential swing.

.. list-table:: Offsets at tt referred to PK, 30 mismatch samples each
   :header-rows: 1

   * - Part
     - Mean (mV)
     - Sigma (mV)
   * - Detector (PK minus REF at 0.85 Vpp)
     - -0.55
     - 1.16
   * - Comparator (0.5 mV steps)
     - 0.06
     - 0.70
   * - Together
     -
     - 1.37

.. list-table:: Buffer, 0.2 V input amplitude into 20 fF
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - out_swing_pct at 2.2 / 2.9 GHz
     - 104.6 / 105.3
     - 108.7 / 104.5
     - 102.1 / 102.6
   * - Power per buffer at 2.2 / 2.9 GHz (mW)
     - 0.270 / 0.328
     - 0.147 / 0.169
     - 0.666 / 0.730
   * - Input load at 2.4 GHz, tt
     - 55 fF, 2.5 kohm
     -
     -

The swing is the smallest peak-to-peak of a cycle, and it passes 100% where the
output overshoots the rails. At ss_cold and 2.9 GHz it falls to 92% at 0.18 V
input and 63% at 0.15 V, so the buffer has about 10% of amplitude in hand at
the bottom of the window. The two buffers take 0.57 mW at tt and 2.4 GHz.

Open points
-----------

- Detector and comparator offsets add to 1.37 mV sigma at PK, not 0.8 mV. Most
  of it comes from the followers, and larger followers would load the tank
  beyond the 0.04 pF budget. The trip row under mismatch still holds, with
  1.4% to spare at the top of the window and 1.9% at the bottom.
- The detector reaches the new level within 1.0 to 1.5 mV (about 1% of the
  trip point) 5 ns after a 10% step, and within 0.4 mV after 10 ns.
- At ss_cold ABOVE reaches 90% 2.09 ns after the clock edge for a 0.8 mV
  input, slightly over 2 ns (comparator section above).
- The trip result is resolved to 1.2%, so the mismatch sigma above carries
  about 0.35% of quantisation.
- The tank load of detector and buffers is 82 fF per side at tt, 0.041 pF
  differential.
- The trip testbench takes 34 CPU seconds, a little over 0.5 CPU minutes.

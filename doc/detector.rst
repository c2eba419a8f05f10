Peak detector, comparator and buffer
====================================

The search needs to know when the tank swing has passed its trip point, about
0.83 Vpp differential.
Two AC-coupled NMOS followers rectify the upper peaks of OUTP and OUTN onto PK,
a replica follower makes REF from the bench voltage VTH, and a clocked
comparator decides once per 25 MHz clock whether PK is above REF. Two
AC-coupled inverter buffers drive the divider from the tank. All three blocks
are xschem schematics, and every figure below comes from their schematic
netlists.

VTH is 0.709 V. It reaches the block through the bench's 1 kohm, and
the divider draws 3 uA from it. The search lands on the first code at or above
the trip, and at ff_hot one code raises the swing by up to 1.17 times at the
landing codes, so the trip inside the search must stay within about 0.800 to
0.855 Vpp for every landing to fall inside 0.8 to 1.0 Vpp. That window sets
the sizes of the followers, the replica and the preamplifier pair below. The
figures in this note were taken with VTH 0.732 V, which put the trip
testbench's trip at 0.824 to 0.828 Vpp. The landing record later showed that
the trip inside the search sits 18 to 50 mV of swing higher, and VTH moved to
0.709 V (section Trip inside the search).

Peak detector
-------------

Each follower gate takes its side of the tank through a 2.4 pF cap_cmim and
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
     - threshold from the bench, 0.732 V, 3 uA into the divider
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
     - cap_cmim 40u x 40u
     - coupling 0.97, so the MIM corner moves the trip by 0.3% at most; bottom plate on the tank
   * - RBP, RBN
     - rppd 0.5u x 100u
     - 52 kohm gate bias, about 200 times the tank impedance
   * - RT, RB1 to RB4
     - rppd 1u x 192u each
     - 50 kohm units for a well-matched 1:4 ratio
   * - MP, MN
     - 32u/1u, ng=8
     - 0.63 mV sigma at PK with MR, 72 fF on each tank node
   * - MR
     - 96u/1u, ng=12
     - replica, three follower widths at 34 uA
   * - CH, CHR
     - cap_cmim 4u x 4u
     - hold capacitance, kept small for settling
   * - MD, MS, MSR
     - 2u/8u units, ng=5, 4, 17
     - IBD diode and the PK and REF sinks

Comparator
----------

A resistively loaded PMOS pair (64u/1u, 18 kohm tail resistor) amplifies PK
minus REF by 6.6 ahead of a StrongARM latch with PMOS inputs. Each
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

The pull-up resistors lower the preamplifier gain, so the latch's NMOS pair M5
and M6 was widened to 4u. With the 32u pair the comparator's offset was
0.70 mV sigma, 0.58 mV of it from the pair. The pair is now 64u/1u, which
gives 0.42 mV for the pair alone.

While EN is low, M15 (4u/0.13u) opens the common foot of the two load
resistors, so the preamplifier and its pull-ups draw nothing, AN and AP float
up to VDD and the latch inputs stay off while CLK runs. The footer drops 3 mV
at typical, common to both loads. The comparator has 18 MOS devices and
7 rppd.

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

While EN is low, the NMOS footer M5 (16u/0.13u, twice the input NMOS) opens
the input inverter and the PMOS M6 (0.5u) holds its input at VDD. The bias
resistor then pulls the inverter's output up to VDD as well, so OUT rests low
and no current flows. After EN rises the input settles to the trip point
within about 30 ns through the 52 kohm resistor.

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
     - rail-to-rail square wave into 20 fF, low while EN is low
   * - EN
     - in
     - enable, active high
   * - VDD, VSS
     - supply
     -

Testbenches
-----------

The trip testbench (bench/trip.sp) drives the coil model, resonated near
2.4 GHz by a bench capacitor, with a differential bench current at 2.4 GHz
through 20 kohm, scaled to a 257 ohm tank so that the swing lands near its
target. The bias block makes IBD from a 20 uA IREF at the coarse code's
eighth, and the two switching buffers load the tank, each into 20 fF. The
comparator judges every falling edge of the 25 MHz clock. After one edge for
PK to settle, the swing target starts at 0.83 Vpp and moves against each
decision by 32, 16, 8, 4, 2 and 1 mV, so the seventh judged edge sees a level within
1 mV of the threshold. A bench successive-approximation register of XSPICE
flip-flops takes ABOVE 5 ns after each edge. The post script takes the
interpolated swing over the 5 ns before each judged edge and ABOVE 5 ns after
it, and prints trip_vpp, the midpoint between the highest swing judged low and
the lowest judged high, with that bracket in bracket_mv. It fails where the
bracket is wider than 4 mV, or where every decision went one way. The run
covers 312 ns and takes about a minute of CPU time.

The block figures come from short testbenches outside bench/: the detector and
comparator from sine sources of 0.2125 V amplitude (0.85 Vpp differential)
through 100 ohm, stepped by 10% for the settling figures, and the buffer from a
0.2 V sine into 20 fF. Mismatch samples use the kit's mismatch sections with
fixed seeds 1 to 30.

Results
-------

.. list-table:: Trip point (Vpp), trip testbench through signoff sim, VTH 0.732 V, schematic netlists
   :header-rows: 1

   * - Run
     - tt
     - ss_cold
     - ff_hot
   * - Nominal
     - 0.828
     - 0.824
     - 0.826
   * - 30 mismatch samples, mean and sigma
     - 0.827, 0.0046
     -
     -
   * - Mean plus and minus 3 sigma
     - 0.813 to 0.841
     -
     -

The same bench on the earlier sizes (8u followers, 22 um coupling, 32u
preamplifier pair) and VTH 0.745 V gave 0.851 Vpp with a sigma of 7.5 mV over
the same 30 samples. With 32u followers and 28 um coupling capacitors the trip
rose to 0.871 Vpp at ff_hot against 0.866 at tt, because the low MIM corner
lowers the coupling into the wider followers. The 40 um capacitors turned that
into 0.843 at ff_hot against 0.841 at tt (VTH 0.745 V).

.. list-table:: Detector, block testbench with the present sizes
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Coupling onto the follower gate
     - 0.969
     - 0.972
     - 0.965
   * - Load on each tank node at 2.4 GHz (fF)
     - 72
     - 71
     - 73
   * - PK minus REF at 0.85 Vpp (mV)
     - 0.65
     - 1.04
     - 0.60

The table below was measured on the earlier sizes (8u followers, 22 um
coupling, 32u preamplifier pair) and was not repeated.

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
   * - Detector (PK minus REF at 0.85 Vpp), present sizes
     - 0.65
     - 0.63
   * - Comparator preamplifier pair alone (DC), present sizes
     - -0.02
     - 0.42
   * - Detector, earlier sizes
     - -0.55
     - 1.16
   * - Comparator, earlier sizes (0.5 mV steps)
     - 0.06
     - 0.70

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

Trip inside the search
----------------------

The trip testbench drives the detector with a sine through the tank impedance
and judges a settled swing. In the search the comparator judges the class-C
tank's own waveform 20 ns after each code step. We searched VTH by successive
approximation with the DAC code held, in the whole DCO (a bench kept outside
the project, schematic netlists with the core and tail DAC extracted).

.. list-table:: Trip in the whole DCO against the trip testbench (Vpp)
   :header-rows: 1

   * - Corner, coarse, code
     - Settled swing
     - VTH that trips on it (V)
     - Trip at VTH 0.732 V
     - Trip testbench
   * - ff_hot, 23, 9
     - 0.827
     - 0.7265
     - 0.833
     - 0.826
   * - tt, 32, 10
     - 0.810
     - 0.7245
     - 0.818
     - 0.828

In the DCO the trip sits 7 mV higher at ff_hot and 10 mV lower at tt than on
the testbench. With the testbench's 3 sigma of 14 mV that still spans 0.804 to
0.847 Vpp, inside 0.800 to 0.855. The rows swing_trip_high and swing_trip_low
run the search itself, so they include this difference.

A run with one code step (8 to 9, ff_hot, coarse 23, the same netlists) shows
part of the cause. The step lowers the tank's common mode by 1.5 mV. The
follower gates take that through the coupling capacitors and recover through
52 kohm and the divider's own 40 kohm, with a time constant near 300 ns. At the
judging edge PK minus REF stands 1.6 mV under its value 280 ns later, which is
about 10 mVpp of swing at 0.16 V per Vpp; 0.9 mV of it settles within the
next 40 ns. Gate resistors of 13 kohm left 1.35 mV, because the divider sets
most of the time constant, so we kept 52 kohm.

The landing record (make landing, record "Search landing against the trip")
replaced the two runs above. It judges every coarse code at ff_hot and the
ends of each eighth at tt and ss_cold with the comparator's own decisions, and
finds the comparator's threshold inside the search 2.2 to 2.7 mV higher in PK
minus REF than on the testbench, and the trip falling by 19 mV across the band
at ff_hot, from the tank's common-mode second harmonic. With VTH 0.709 V every
landing there lies within 0.8 to 1.0 Vpp at both ends of the trip's spread
(note "Search landing above 1.0 Vpp at codes that no row named").

Open points
-----------

- With the trip 3 sigma low, the landing record's lowest landing is 0.806 Vpp
  (ss_cold, coarse 63), 6 mV from the bottom of the window.
- The tank's common-mode second harmonic moves the trip inside the search with
  the frequency. A detector that takes the peak of the differential swing
  itself would remove this, at the cost of a second set of followers on the
  tank.
- The wider followers load each tank node with 72 fF at 2.4 GHz against 27 fF
  before, which lowers the band by about 0.4%.
- The settling, ripple and decision-time figures above come from the earlier
  sizes and were not measured again.
- At ss_cold ABOVE reaches 90% 2.09 ns after the clock edge for a 0.8 mV
  input, slightly over 2 ns (comparator section above).

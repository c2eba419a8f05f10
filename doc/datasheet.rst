DCO datasheet
=============

The DCO is a class-C LC oscillator for the transmitter of a low-power 2.4 GHz
radio, on IHP SG13G2 with sg13_lv devices. It runs from 1.08 to 1.32 V over
-40 to 85 C. A cross-coupled NMOS pair with AC-coupled gates and a 10 pF tail
capacitor conducts only near the voltage peaks. A 4-bit current DAC sets its
tail current, a 6-bit binary coarse bank and a 63-unit thermometer fine array
tune the tank, and an amplitude search raises the DAC code after enable until
the swing crosses a detector threshold. Two inverter buffers drive the
divider.

Every figure here comes from the schematic netlists (xschem leaf cells, the
SPICE level above, the lumped coil and estimated wire loads). No block is
drawn yet, so no figure comes from an extracted layout, and the Python model
is not built yet.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, coil centre tap at VDD
   * - EN
     - in
     - enable, active high; low holds every bias off and resets the search
   * - CLK
     - in
     - 25 MHz search clock, CMOS levels
   * - IREF
     - in
     - 20 uA reference current into the pin
   * - VTH
     - in
     - detector threshold voltage, 0.745 V
   * - C5 to C0
     - in
     - coarse code, binary; C5 to C3 also step the DAC unit current
   * - F62 to F0
     - in
     - fine code, thermometer, one unit per bit
   * - D3 to D0
     - in
     - tail DAC code, from the search logic
   * - ABOVE
     - out
     - comparator decision, swing above threshold, to the search logic
   * - BUFP, BUFN
     - out
     - buffered outputs, 20 fF each
   * - OUTP, OUTN
     - inout
     - tank nodes, for AC measurement and probing only

The search logic (dco_search) sits outside the analog block and connects to
CLK, EN, ABOVE and D3 to D0.

.. list-table:: dco_search ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - search clock
   * - en
     - in
     - asynchronous clear while low, released through two flops
   * - above
     - in
     - comparator decision, sampled on the rising edge
   * - code[3:0]
     - out
     - DAC code, 8 after reset
   * - done
     - out
     - search finished
   * - sat
     - out
     - search ended at code 15 without a decision

Operation
---------

While EN is low, the bias block holds PB at VDD and NB, VG and IREF at VSS, so
no current flows except leakage. When EN rises, VG charges the core gates, and
NB is held at VSS until a delayed copy of VG shows that the gates are up. The
DAC then starts at code 8, which starts the oscillator from noise and settles
below the 0.8 Vpp window at every corner.

The search logic holds code 8 for six clocks after its two-flop enable
synchroniser, then raises the code by one at each rising clock edge. The
comparator judges the swing at each falling edge. The search ends with done
high at the first code that reads above the threshold, or with done and sat
high at code 15. The threshold sits near 0.85 Vpp, so the search lands the
swing within 0.8 to 1.0 Vpp.

The DAC unit current follows C5 to C3, one step per eighth of the band, so the
swing per DAC code stays nearly flat across the band. A change of coarse code
after the search needs no new search for the swing to stay within the stress
limit, but the swing may then sit at up to about 1.06 Vpp at ff_hot, and the
stress margin is small (see below). A new search after a band change, by
taking EN low and high again, is the safer use.

Conditions
----------

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - MOS
     - Passives
     - VDD (V)
     - Temperature (C)
   * - tt
     - typical
     - typical
     - 1.20
     - 27
   * - ss_cold
     - slow
     - worst case
     - 1.08
     - -40
   * - ff_hot
     - fast
     - best case
     - 1.32
     - 85

The benches drive IREF with 20 uA, VTH with 0.745 V through 1 kohm, and CLK
at 25 MHz through 200 ohm with 100 ps edges. EN has 100 ps edges through
200 ohm, and D3 to D0 come from kit buffer cells (sg13g2_buf_2). A seeded
current noise of about 1 mV equivalent on the tank starts the oscillation.
Each buffer output carries 20 fF.

Characteristics
---------------

The figures below are the least and greatest values over the corners, codes
and samples of each row in the sign-off run named in the README (results
section). The README table gives the worst case and where it occurs.

.. list-table:: Characteristics over the corners (schematic)
   :header-rows: 1

   * - Parameter
     - Least
     - Greatest
     - Unit
     - Limit
   * - Output frequency after the search, coarse 32, fine 32
     - 2.4124
     - 2.4124
     - GHz
     - at least 2.3, at most 2.6
   * - Buffer output swing into 20 fF after the search, share of the supply
     - 102.47
     - 110.17
     - %
     - at least 90
   * - Lowest frequency, all banks on (transient)
     - 2.0658
     - 2.2657
     - GHz
     - at most 2.3
   * - Highest frequency, all banks off (transient)
     - 2.6814
     - 2.9026
     - GHz
     - at least 2.6
   * - Largest fine step at the top of the band, from AC capacitance
     - 398.5
     - 400.55
     - kHz
     - at most 500
   * - Fine range over the largest coarse step, from AC capacitance
     - 1.7239
     - 1.7573
     - LSB
     - at least 1.5
   * - Fine-bank DNL magnitude without trim, fixed-seed mismatch
     - 0.013442
     - 0.03028
     - LSB
     - at most 0.5
   * - Enable to 0.4 Vpp differential at the start code, from a 1 mV imbalance
     - 91.324
     - 148.42
     - ns
     - at most 200
   * - Settled differential swing at the start code
     - 0.47835
     - 0.76811
     - Vpp
     - at most 0.8
   * - Differential swing after the search
     - 0.90388
     - 0.98105
     - Vpp
     - at least 0.8, at most 1
   * - Differential swing after the search, fixed-seed mismatch
     - 0.91611
     - 0.95176
     - Vpp
     - at least 0.8, at most 1
   * - Largest \|Vgs\|, \|Vgd\|, \|Vgb\| or \|Vds\| of any device from enable to the end of the search
     - 1.2173
     - 1.4279
     - V
     - at most 1.5
   * - Enable to the end of the search
     - 395.08
     - 555.08
     - ns
     - at most 1000
   * - Tail DAC Vds beyond Vdsat from enable, full-scale code, lowest tank impedance, minimum over the run
     - 125.3
     - 125.3
     - mV
     - at least 100
   * - Total power after the search, coarse 32, buffer included
     - 5.5074
     - 5.5074
     - mW
     - at most 6
   * - Frequency pushing magnitude at coarse 32, stretch
     - 10.454
     - 47.673
     - MHz/V
     - at most 20
   * - Differential swing at which the comparator trips, detector and comparator through the tank impedance
     - 0.84419
     - 0.85505
     - Vpp
     - at least 0.8075, at most 0.8925
   * - Trip swing under fixed-seed mismatch, mean within the window at 3 sigma
     - 0.81475
     - 0.88506
     - Vpp
     - at least 0.8075, at most 0.8925
   * - Envelope settling to within 2% after a DAC code step
     - 5.0959
     - 5.5555
     - ns
     - at most 10
   * - Envelope overshoot after a DAC code step
     - 0.10195
     - 3.2159
     - %
     - at most 5
   * - Swing at the judging edge against the settled swing after a DAC code step
     - 0.012456
     - 0.049256
     - %
     - at most 0.5
   * - Largest device voltage through a direct band change after the search, coarse 63 to 0
     - 1.4213
     - 1.4213
     - V
     - at most 1.5
   * - Largest device voltage through a band change across two quarter boundaries, coarse 15 to 32
     - 1.4729
     - 1.4729
     - V
     - at most 1.5
   * - Differential swing after the search at the low-current end of each coarse quarter
     - 0.87526
     - 0.90426
     - Vpp
     - at least 0.8, at most 1
   * - Search ended by the comparator, not by running out of codes, low-current end of each coarse quarter
     - 0
     - 0
     - count
     - at most 0
   * - Enable to 0.4 Vpp differential at the start code, low-current end of each coarse eighth
     - 128.95
     - 175.21
     - ns
     - at most 200
   * - Settled differential swing at the start code, high-current end of each coarse eighth
     - 0.73514
     - 0.7739
     - Vpp
     - at most 0.8

Small margins
-------------

Several rows are met with little to spare, and the drawn and extracted
blocks may move them:

- Start swing at code 8 at ff_hot, 0.774 Vpp against 0.8 Vpp, at the first
  code of the eighths with the most current.
- Tail DAC margin at ss_cold, 125 mV against 100 mV, set in the first
  nanoseconds after NB is released.
- Stress through a band change from coarse 15 to 32 at ff_hot without a new
  search, 1.473 V against 1.5 V.
- Start swing at the last code of an eighth at ss_cold, 0.42 Vpp (startup
  bench at coarse 39, 47, 55 and 63, schematic of commit 2652888) against the
  0.4 Vpp mark that the startup row times.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Measures
   * - search
     - the search from enable: swing, frequency, buffer swing, power, stress, end time, code and sat
   * - startup
     - time to 0.4 Vpp and settled swing at code 8 from enable
   * - coverage
     - frequency at coarse 0 fine 0 and coarse 63 fine 63, transient
   * - fine_step
     - fine step, fine range and band-edge capacitance from AC admittance
   * - fine_dnl
     - fine DNL under mismatch
   * - tail
     - DAC margin from enable at code 15, coarse 63, fine 63
   * - pushing
     - frequency change with VDD at coarse 32
   * - trip
     - swing at which the comparator trips, through the tank impedance
   * - step
     - envelope settling, overshoot and judging-edge error after one code step
   * - retune
     - stress and swing through a coarse change after the search

The README gives the CPU time of one run of each bench.

Not yet built
-------------

The Python model (frequency against code, and the phase-noise estimate from
the impulse sensitivity function and .noise), the self-checking logic bench,
the reset test and the OpenROAD run of the search logic, the drawn core, tail
DAC and fine array, and the four planted faults are not built yet. Phase noise
is therefore not estimated, and every figure above comes from the schematic.
Frequency pushing, a stretch row, reaches 47.7 MHz/V at ss_cold against
20 MHz/V.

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

The core pair, the tail DAC and the fine array are drawn in Magic. Every
whole-DCO figure here comes from the extracted netlists of the core, tail DAC
and fine array (capacitance to substrate and between nets, with the fingers of
each device joined, and in the fine array the capacitors under 0.1 fF or to a
stiff net lumped to VSS) and the schematic netlists of the other blocks (xschem
leaf cells, the SPICE level above, the lumped coil and estimated wire loads).
The fine step is also judged on the fine array's full extracted netlist in its
own configuration. Figures of the trip testbench come from the schematics
alone. The phase noise and the frequency at any code come from the Python
model (doc/model.rst), which takes its parameters from block runs on the same
netlists at each corner, and every phase-noise figure is an estimate.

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
     - enable, active high; low holds every bias off and resets the search; held low while VDD rises (section Power-up)
   * - CLK
     - in
     - 25 MHz search clock, CMOS levels
   * - IREF
     - in
     - 20 uA reference current into the pin
   * - VTH
     - in
     - detector threshold voltage, 0.709 V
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

While EN is low, the bias block holds PB at VDD and NB, VG and IREF at VSS,
each buffer parks its output low through a footer and an input pull-up, and a
footer opens the comparator's last path to VSS. The DCO then draws leakage
only, with the search clock running. The detector's divider still draws 3 uA
from VTH. When EN rises, VG charges the core gates, and
NB is held at VSS until a delayed copy of VG shows that the gates are up. The
DAC then starts at code 8, which starts the oscillator from noise and settles
below the 0.8 Vpp window at every corner.

The search logic holds code 8 for six clocks after its two-flop enable
synchroniser, then raises the code by one at each rising clock edge. The
comparator judges the swing at each falling edge. The search ends with done
high at the first code that reads above the threshold, or with done and sat
high at code 15. Inside the search the comparator trips at 0.819 to
0.853 Vpp over the corners and the band, so the search lands the swing within
0.8 to 1.0 Vpp with the trip anywhere in its 3 sigma spread (record "Search
landing against the trip"). The trip testbench, which drives a settled sine,
reads about 0.803 Vpp, since the tank's common-mode second harmonic and the
comparator's own threshold in the search put the trip 18 to 50 mV higher there.

The DAC unit current follows C5 to C3, one step per eighth of the band, so the
swing per DAC code stays nearly flat across the band. A change of coarse code
after the search needs no new search for the devices to stay within 1.5 V
(1.461 V at the worst change of the record "Direct band changes at ff_hot",
coarse 7 to 32), but the swing may then settle at up to about 1.05 Vpp at
ff_hot. A new search after a band change, by taking EN low and high again,
puts the swing back into its window.

Search sequence
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Clock (25 MHz)
     - Action
   * - EN rises
     - bias on, DAC at code 8 once VG is up, oscillation starts
   * - rising edges 1 and 2
     - EN passes the two-flop synchroniser
   * - rising edges 3 to 8
     - code 8 held, 240 ns, longer than the 200 ns start-up bound
   * - each falling edge
     - the comparator judges the swing, ABOVE follows
   * - each later rising edge
     - ABOVE high: done, code held; else code + 1; code 15 without ABOVE ends with done and sat

A code that changes on a rising edge is judged at the next falling edge, so
the tank and the detector have 20 ns to settle. The search ends by edge 16,
680 ns after EN at most.

Power-up
~~~~~~~~

EN must be held low while VDD rises, because EN low is the only reset of the
search logic. VDD must rise from 0 V to its final value in no less than 1 us,
and EN must rise no sooner than 2 us after VDD is up, with VTH and IREF
present. With this sequence at ff_hot, coarse 0, and at ss_cold, coarse 63,
the largest device voltage from the start of the ramp is 1.422 and 1.194 V,
and the search lands on 0.876 and 0.891 Vpp, the same codes and swings as
from a settled supply (record "Power-up from 0 V", make powerup).

A faster ramp lifts the detector's AC-coupled follower gates past 1.5 V
(1.679 V for a 100 ns ramp at ff_hot), and an earlier EN lets the search end
on the start code below the window (0.741 Vpp at ff_hot and 0.418 Vpp at
ss_cold with EN 100 ns after VDD is up).

.. figure:: search_transient.png

   Search at tt, coarse 32 (bench/plot_search.py, ``make search-plot``):
   differential tank voltage with the 0.8 to 1.0 Vpp window, and the DAC code.
   The search steps from 8 to 11 and ends 475 ns after EN at 0.913 Vpp.
   Extracted core, tail DAC and fine array, other blocks schematic; the run
   is named in the plot.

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

The benches drive IREF with 20 uA, VTH with 0.709 V through 1 kohm, and CLK
at 25 MHz through 200 ohm with 100 ps edges. EN has 100 ps edges through
200 ohm, and D3 to D0 come from kit buffer cells (sg13g2_buf_2). A seeded
current noise of about 1 mV equivalent on the tank starts the oscillation.
Each buffer output carries 20 fF.

Characteristics
---------------

The figures below are the least and greatest values over the corners, codes
and samples of each row in the sign-off run named in the README (results
section). The README table gives the worst case and where it occurs.

.. characteristics: written by doc/tables.py

.. list-table:: Characteristics over the corners
   :header-rows: 1

   * - Parameter
     - Least
     - Greatest
     - Unit
     - Limit
     - Netlists
   * - Output frequency after the search, coarse 32, fine 32
     - 2.3917
     - 2.3917
     - GHz
     - at least 2.3, at most 2.6 GHz
     - extracted core, tail DAC and fine array; other blocks schematic
   * - Buffer output swing into 20 fF after the search, share of the supply
     - 102.26
     - 108.81
     - %
     - at least 90 %
     - extracted core, tail DAC and fine array; other blocks schematic
   * - Lowest frequency, all banks on (transient)
     - 2.0534
     - 2.2467
     - GHz
     - at most 2.3 GHz
     - extracted core, tail DAC and fine array; other blocks schematic
   * - Highest frequency, all banks off (transient)
     - 2.6559
     - 2.8651
     - GHz
     - at least 2.6 GHz
     - extracted core, tail DAC and fine array; other blocks schematic
   * - Largest fine step at the top of the band, from AC capacitance
     - 365.48
     - 373.44
     - kHz
     - at most 500 kHz
     - extracted core, tail DAC and fine array; other blocks schematic
   * - Fine range over the largest coarse step, from AC capacitance
     - 1.659
     - 1.7017
     - LSB
     - at least 1.5 LSB
     - extracted core, tail DAC and fine array; other blocks schematic
   * - Fine-bank DNL magnitude without trim, fixed-seed mismatch
     - 0.014384
     - 0.028295
     - LSB
     - at most 0.5 LSB
     - extracted fine array
   * - Phase noise at 1 MHz offset, model estimate from ISF and .noise
     - -117.91
     - -115.02
     - dBc/Hz
     - at most -112 dBc/Hz
     - model, from block runs of the extracted core, tail DAC and fine array and schematic others
   * - Enable to 0.4 Vpp differential at the start code, from a 1 mV imbalance
     - 83.138
     - 106.29
     - ns
     - at most 200 ns
     - extracted core, tail DAC and fine array; other blocks schematic
   * - Settled differential swing at the start code
     - 0.46759
     - 0.74585
     - Vpp
     - at most 0.8 Vpp
     - extracted core, tail DAC and fine array; other blocks schematic
   * - Differential swing after the search
     - 0.83916
     - 0.94897
     - Vpp
     - at least 0.8, at most 1 Vpp
     - extracted core, tail DAC and fine array; other blocks schematic
   * - Differential swing after the search, fixed-seed mismatch
     - 0.82944
     - 0.94074
     - Vpp
     - at least 0.8, at most 1 Vpp
     - extracted core, tail DAC and fine array; other blocks schematic
   * - Largest |Vgs|, |Vgd|, |Vgb| or |Vds| of any device from enable to the end of the search
     - 1.1924
     - 1.4247
     - V
     - at most 1.5 V
     - extracted core, tail DAC and fine array; other blocks schematic
   * - Enable to the end of the search
     - 395.07
     - 515.08
     - ns
     - at most 1000 ns
     - extracted core, tail DAC and fine array; other blocks schematic
   * - Tail DAC Vds beyond Vdsat from enable, full-scale code, lowest tank impedance, minimum over the run
     - 151.91
     - 151.91
     - mV
     - at least 100 mV
     - extracted core, tail DAC and fine array; other blocks schematic
   * - Total power after the search, coarse 32, buffer included
     - 5.911
     - 5.911
     - mW
     - at most 6 mW
     - extracted core, tail DAC and fine array; other blocks schematic
   * - Largest model frequency error against transistor transients
     - 0.1924
     - 0.2168
     - %
     - at most 0.5 %
     - model, from block runs of the extracted core, tail DAC and fine array and schematic others
   * - Self-checking search bench, Icarus
     - 0
     - 0
     - count
     - at most 0
     - RTL in Icarus
   * - Outputs unknown after reset, Icarus
     - 0
     - 0
     - count
     - at most 0
     - RTL in Icarus
   * - Worst setup slack at the slow and fast corners, 5% derate
     - 2.1882
     - 2.1882
     - ns
     - at least 0 ns
     - ORFS routed layout of the search logic
   * - Worst hold slack at the slow and fast corners, 5% derate
     - 0.1314
     - 0.1314
     - ns
     - at least 0 ns
     - ORFS routed layout of the search logic
   * - Routing and DRC violations of the routed logic
     - 0
     - 0
     - count
     - at most 0
     - ORFS routed layout of the search logic
   * - Differential swing at which the comparator trips, real bias and buffers, through the tank impedance
     - 0.80154
     - 0.80397
     - Vpp
     - at least 0.789, at most 0.82 Vpp
     - schematic
   * - Trip swing under fixed-seed mismatch, mean and 3 sigma, trip testbench
     - 0.78872
     - 0.81823
     - Vpp
     - at least 0.777, at most 0.832 Vpp
     - schematic
   * - Envelope settling to within 2% after a DAC code step
     - 4.6373
     - 5.4988
     - ns
     - at most 10 ns
     - extracted core, tail DAC and fine array; other blocks schematic
   * - Envelope overshoot after a DAC code step
     - 0.13893
     - 1.7128
     - %
     - at most 5 %
     - extracted core, tail DAC and fine array; other blocks schematic
   * - Swing at the judging edge against the settled swing after a DAC code step
     - 0.0014747
     - 0.038553
     - %
     - at most 0.5 %
     - extracted core, tail DAC and fine array; other blocks schematic
   * - Largest device voltage through a direct band change after the search, coarse 63 to 0
     - 1.4193
     - 1.4193
     - V
     - at most 1.5 V
     - extracted core, tail DAC and fine array; other blocks schematic
   * - Largest device voltage through a band change across two quarter boundaries, coarse 15 to 32
     - 1.4492
     - 1.4492
     - V
     - at most 1.5 V
     - extracted core, tail DAC and fine array; other blocks schematic
   * - Largest device voltage through the worst direct band change of the band-change record, coarse 7 to 32, trip 3 sigma high
     - 1.4611
     - 1.4611
     - V
     - at most 1.5 V
     - extracted core, tail DAC and fine array; other blocks schematic
   * - Differential swing after the search at the low-current end of each coarse quarter
     - 0.8797
     - 0.89753
     - Vpp
     - at least 0.8, at most 1 Vpp
     - extracted core, tail DAC and fine array; other blocks schematic
   * - Search ended by the comparator, not by running out of codes, low-current end of each coarse quarter
     - 0
     - 0
     - count
     - at most 0
     - extracted core, tail DAC and fine array; other blocks schematic
   * - Enable to 0.4 Vpp differential at the start code, low-current end of each coarse eighth
     - 94.905
     - 129.67
     - ns
     - at most 200 ns
     - extracted core, tail DAC and fine array; other blocks schematic
   * - Settled differential swing at the start code, high-current end of each coarse eighth
     - 0.73839
     - 0.7577
     - Vpp
     - at most 0.8 Vpp
     - extracted core, tail DAC and fine array; other blocks schematic
   * - Current into the VDD pin with EN low and the search clock running
     - 0.06456
     - 0.2475
     - uA
     - at most 10 uA
     - extracted core, tail DAC and fine array; other blocks schematic
   * - Current into the VDD pin with EN low and the search clock running, fast and hot
     - 7.6116
     - 7.6116
     - uA
     - at most 100 uA
     - extracted core, tail DAC and fine array; other blocks schematic
   * - Differential swing after the search, trip 3 sigma high, at the highest landing of the landing record
     - 0.85384
     - 0.85384
     - Vpp
     - at least 0.8, at most 1 Vpp
     - extracted core, tail DAC and fine array; other blocks schematic
   * - Differential swing after the search, trip 3 sigma low, at the lowest landing of the landing record
     - 0.89096
     - 0.89096
     - Vpp
     - at least 0.8, at most 1 Vpp
     - extracted core, tail DAC and fine array; other blocks schematic

.. end of characteristics

Model
-----

The model's frequency at every coarse code, with the fine array at 32, lies
on the transistor transients of the whole DCO within the agreement figure of
the table above (0.5% allowed). doc/model_records.rst gives the band at each
corner and the fine range over every coarse step, narrowest 1.65 coarse steps
(47 to 48, ff_hot).

.. figure:: frequency_coarse.png

   Frequency against coarse code at fine 32: model lines (driven at 0.9 Vpp)
   and transistor transients (points, at each coarse code's landing DAC
   code), ``make model-records``.

The phase noise is estimated at coarse 0, 32 and 63, each at the lowest DAC
code whose settled swing reaches 0.8 Vpp there, where the search can land and
the estimate is worst; the table above gives the worst of the nine, and
the page "Model records" (``make model-records``) lists all of them. The bias block, the tail DAC and the
reference resistor count at low frequency through the frequency's static
sensitivity to the bias lines, since a slow change of a bias current moves
the swing and with it the nonlinear capacitance of the tank (design note
"Bias-chain noise missed by the ISF's mean"). At coarse 32 and 63 the
estimate is led by the coil's loss, the pair's white channel noise near the
carrier and the flicker of the bias block's PB diode, now at four times its
first current. At coarse 0, where NB raises the frequency (about +2.5e11
Hz/A) and IBD lowers it, the NB line's own series resistor, mirror and diode
join them, and the estimate is worst there at every corner.

.. figure:: phase_noise.png

   Phase noise against offset at each corner's worst coarse code, with the
   five largest contributors at tt (model estimate, ``make model-records``).

Search logic
------------

dco_search passes its self-checking Icarus testbench (start code and hold,
one step per clock, done on ABOVE, saturation at code 15, done within 1 us,
EN falling mid-search, an EN pulse shorter than a clock, ABOVE falling after
done) with no failure, and shows no unknown output after reset. Through the
kit's stock OpenROAD flow it is placed and routed with no violation, and its
setup and hold slacks at the slow and fast corners, with a 5% derate, are in
the table above.

Layouts
-------

.. figure:: core_layout.png

   Core: the pair interdigitated about one centroid, coupling capacitors and
   gate resistors mirrored, dummy fingers.

.. figure:: tail_dac_layout.png

   Tail DAC: binary units in one common-centroid array with dummies, and the
   10 pF tail capacitor.

.. figure:: fine_array_layout.png

   Fine array: 63 units in a gradient-cancelling thermometer order with a
   ring of dummy units.

Small margins
-------------

These rows are met with little to spare in the sign-off run named in the
README:

- Swing after the search at ss_cold, coarse 63, with the trip at the low end
  of its 3-sigma spread, 0.806 Vpp against 0.8 Vpp as the landing record
  predicts it (the search at VTH 0.696 V lands higher, on code 13), and at
  ff_hot, coarse 20, with the trip at the high end, 0.986 Vpp against
  1.0 Vpp in the record (the search at VTH 0.722 V lands on code 9).
- Stress through the worst direct band change of the band-change record,
  coarse 7 to 32 at ff_hot without a new search, 1.461 V against 1.5 V.
- Highest frequency at ss_cold, 2.656 GHz against 2.60 GHz, and lowest at
  ff_hot, 2.247 GHz against 2.30 GHz.
- Fine range over the largest coarse step at ff_hot, 1.659 LSB against
  1.5 LSB.
- Tail DAC margin at the crossing of ss devices, 1.08 V, 85 C and bcs
  passives, 86 mV against 100 mV once NB is released, after three attempts
  (design note "Tail margin at the crossings"); the specification sets the
  100 mV slow and cold, where it is 147 mV (ss_cold).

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
     - swing at which the comparator trips, by successive approximation, with the real bias block and buffers, through the tank impedance
   * - idle
     - current into the VDD pin with EN low and the search clock running
   * - step
     - envelope settling, overshoot and judging-edge error after one code step
   * - retune
     - stress and swing through a coarse change after the search
   * - model
     - model frequency against transistor transients at coarse 0, 32 and 63, and the phase-noise estimate
   * - logic
     - Icarus testbench and reset test of dco_search
   * - flow
     - OpenROAD flow of dco_search, slack at the slow and fast corners and violations

The re-enable bench (reenable, EN low for 100 ns after a finished search,
then high again) runs outside CI, at ss_cold and ff_hot, and its record is
the design note "Re-enable after a finished search". The README gives the CPU
time of the benches.

Stretch rows and open items
---------------------------

- Phase noise at typical, stretch goal -118 dBc/Hz: missed at coarse 0 by
  the estimate (-116.56 dBc/Hz in the model bench of the design note "Phase
  noise of the bias chain at typical"; the table above gives the CI run's),
  met at coarse 32 and 63. It is printed and gates nothing.
- Frequency pushing, stretch goal 20 MHz/V: missed, 46.1 MHz/V at ss_cold
  (39.5 MHz/V before the PB diode's current was raised).
  It is printed and gates nothing.
- Tail DAC margin at the crossing of ss devices, 1.08 V, 85 C and bcs
  passives: unmet, 86 mV against 100 mV, after three attempts (above).
- The planted circuit fault for the model is the NB series resistor drawn
  30 times too long (fault bias_nb_resistor in the dco configuration): the
  bias block's operating point does not move, and its thermal noise on the
  DAC gates takes the estimate past the phase-noise limit (-110.79 dBc/Hz at
  tt, coarse 0, in the run of the design note "Planted fault for the model").

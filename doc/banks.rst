Tuning banks
============

The tank is tuned by a 6-bit binary coarse bank and a 63-unit thermometer
fine array. Both put cap_cmim capacitors in series with an NMOS switch across
OUTP and OUTN, and both bias the switch nodes through rppd. The coarse bank also
holds the fixed capacitor C_fix, which sets the top of the band.

Every figure in this note comes from the schematic netlists. Each table names
the run that produced it.

Coarse bank
-----------

Each bit is one differential cell. The cell has a series MIM from each tank node
to a switch node (SWPk, SWNk), a MIM from each switch node to VSS, and one NMOS
switch between the two switch nodes with its gate (Gk) fed from C[k]. An inverter per bit
makes the complement CBk. Each switch node is tied to CBk through rppd, so the
nodes sit at 0 V when the bit is on and at VDD when it is off. The two resistors
of a cell meet at CBk in antiphase, so the inverter carries almost no RF current.

We hold the capacitance on each switch node at 1.08 times the series MIM,
counting the node MIM, the switch junction and the rppd end. The cell's on/off
ratio therefore stays below 2, and an off node swings at less than half the
single-ended tank amplitude. Every bit is scaled from bit 0 (MIM areas, switch
width and finger count), and the MIM sides were corrected once from simulation
and put on the 5 nm grid.

.. list-table:: Coarse cell sizes
   :header-rows: 1

   * - Bit
     - Series MIM (CSPk, CSNk)
     - Node MIM (CGPk, CGNk)
     - Switch MSk
     - Bias rppd (RPk, RNk)
   * - 0
     - 7.74 um square
     - 6.34 um square
     - 66u/0.13u, ng=12
     - 0.5 x 100 um
   * - 1
     - 10.945 um
     - 9.135 um
     - 132u, ng=24
     - 0.5 x 100 um
   * - 2
     - 15.485 um
     - 13.045 um
     - 264u, ng=48
     - 0.5 x 100 um
   * - 3
     - 21.905 um
     - 18.57 um
     - 528u, ng=96
     - 0.5 x 64 um
   * - 4
     - 30.99 um
     - 26.32 um
     - 1056u, ng=192
     - 0.5 x 32 um
   * - 5
     - 43.84 um
     - 37.255 um
     - 2112u, ng=384
     - 0.5 x 16 um

The switches were sized for Q. With 44 um per unit bit the on-state Q of
bit 5 was 84, and the bank with every bit on added 13% to the coil's
conductance at 2.4 GHz. At 66 um per unit bit this falls to 9%. The upper
bits' resistors give about 50 ns with their node, which keeps the off-state loss
of the bank below 1% of the coil's. Bits 0 to 2 use 100 um, so their rppd
capacitance stays a small part of the node. The inverters are 2u/0.13u PMOS
and 1u/0.13u NMOS, because they drive only the far ends of the resistors.

A resistor of 50 ns alone would also close a switch slowly. Its nodes start
at VDD, so the switch has no gate drive until they come down, and during a
band change the tank sits for tens of nanoseconds near the smallest
capacitance while NB already serves the new code. Each cell therefore has an
NMOS pull-down on each switch node with its gate on C[k] (4u for bit 5, halved
per bit down to 0.5u). The nodes reach 0 V within a few nanoseconds of turn-on,
and the pull-downs add about 1 fF of junction to an off node.

The switch gate itself is fed from C[k] through rppd (about 1.1 kohm for bit 5,
doubled per bit to about 36 kohm for bit 0), which with the gate makes about
4 ns, and an NMOS on CBk (MDGk, sized as the pull-downs) takes it down at once
when the bit turns off. With the gate on C[k] directly, the switch's overlap
charge lifted both switch nodes of a bit that turned on by about 87 mV while
they still sat at VDD plus the coupled swing, and a band change from coarse 7
to 56 at ff_hot reached 1.505 V there. The switch now closes after the
pull-downs have emptied its nodes (note "Device voltage over 1.5 V through a
band change from coarse 7 to 56").

C_fix is two 9.5 um MIMs in antiparallel across OUTP and OUTN (0.27 pF
differential), so each side carries one bottom plate. It was trimmed from
0.30 pF with the core, tail DAC and fine array extracted, to put the band's
two ends the same distance from their limits. The coverage run of
signoff/dco.toml at ss_cold and ff_hot then gave a highest frequency of
2.656 GHz at ss_cold (limit 2.60) and a lowest of 2.247 GHz at ff_hot
(limit 2.30). With 0.30 pF they were 2.638 and 2.239 GHz.

Fine unit and array
-------------------

A unit is a 1.64 um square MIM (4.3 fF) from each tank node to a switch node
(SWP, SWN), a 2.0 um square MIM (6.3 fF) from each switch node to VSS, and a
2u/0.13u NMOS between the two switch nodes with its gate on F[k]. The node MIMs
have their top plate on VSS, so each switch node is one Metal5 plate under its
two MIMs. With the switch on, the unit adds half the series MIM. With it off,
the series MIM sees about 10.8 fF on its node, so the unit steps by about
0.61 fF at typical and its off node swings at 0.28 of the tank. Because the node
capacitance is mostly a MIM, the step follows the MIM corner as the coarse bank
does, and the fine range in coarse steps barely moves across corners.

Each switch node goes to VSS through two 0.5 x 30 um rppd pieces in series
(31 kohm at typical). The kit's resistor models put half of a piece's
capacitance at each end. On silicon it is spread along the body, and at 2.4 GHz
a resistor whose RC is well above 1/omega is seen only near the node, with an
admittance close to sqrt(j omega C / R). A chain of pieces whose omega RC is 0.8
or less each stays within 0.55 fF and 10% of a distributed line's admittance,
and the unit tests hold every piece of the netlist to that limit. A 30 um piece
reaches 0.76 at the highest sheet resistance. The chain puts about 0.25 fF more
on the node than a distributed line of the same size, so the simulated step is
about 1.7% below the one to expect on silicon. See
failures/fine_unit_distributed_rc for the unit that relied on the rppd's own
capacitance.

A longer line would not lower the loss. Beyond about one RC length (37 um of
rppd at 2.4 GHz) the node sees the line's characteristic admittance, whatever
lies past it, and 60 um in all gives the off node within 10% of the least
conductance that any length of 0.5 um rppd can give. That conductance is about
twice that of the 0.5 x 20 um rhigh used before. The node MIM went from 2.2
to 2.0 um square to make up for the larger capacitance of the rppd line, which
holds the step. With the node at about 11 fF, the bias settles
an F edge with a time constant near 0.4 ns.

The array is 63 separate instances of the unit (XU[62:0]), so each unit can be
placed on its own in the common-centroid layout.

We bias the fine switch nodes to VSS in both states rather than to the
complement of F[k]. An off unit then has its gate and both nodes at 0 V, and
its nodes swing at only 0.28 of the tank, well below a threshold voltage and
too small to forward-bias the junctions. When the unit is on, the gate sits at
VDD above nodes at 0 V. This leaves out 63 inverters, which would add 126 PSP
devices to every whole-DCO transient. The fine_unit symbol keeps its VDD pin for
the port order, but the pin is not used.

The unit figures below come from the fine_dnl bench without mismatch, run
through signoff on the schematic at each corner: the array with every unit off,
then each unit on alone, in a differential AC run at 2.4 GHz with the ports held
at VDD. Off and Q off are the whole array's off state divided among the 63 units.

.. list-table:: One fine unit, fine_dnl without mismatch (schematic)
   :header-rows: 1

   * - Corner
     - Off
     - On
     - Step
     - Q off
     - Q on
   * - tt
     - 1.539 fF
     - 2.148 fF
     - 0.608 fF
     - 15.6
     - 94
   * - ss_cold
     - 1.663 fF
     - 2.348 fF
     - 0.685 fF
     - 17.2
     - 73
   * - ff_hot
     - 1.415 fF
     - 1.946 fF
     - 0.531 fF
     - 14.2
     - 103

The off-state Q is set by the rppd line. The 63 off units together take 94 uS
at 2.4 GHz at every corner, 2.6% of the coil's conductance, against 1.1% with
the rhigh.

Layout
~~~~~~

The array is drawn by a Magic script from the kit's device generators. The 63
units stand in 9 columns and 7 rows inside a ring of 36 dummy units. A unit is
9.4 x 32.4 um, and the block with its buses is 111 x 294 um. Code 0 sits at
the centre, and each later pair of codes takes two places symmetric about it,
nearest first, so a linear gradient in either direction cancels after every
pair. Each unit is symmetric about its own centre under a half turn, which maps
its P half (SWP, RP1 and RP2, CP and CGP) onto its N half. Only the gate line,
which runs down to the F tracks, breaks that symmetry.

.. list-table:: Fine code of each unit, as seen from above, OUTP collector on the left
   :header-rows: 0

   * - 59
     - 55
     - 51
     - 47
     - 45
     - 49
     - 53
     - 57
     - 61
   * - 42
     - 38
     - 34
     - 30
     - 28
     - 32
     - 36
     - 40
     - 44
   * - 23
     - 19
     - 14
     - 10
     - 8
     - 12
     - 16
     - 21
     - 25
   * - 18
     - 6
     - 3
     - 2
     - 0
     - 1
     - 4
     - 5
     - 17
   * - 26
     - 22
     - 15
     - 11
     - 7
     - 9
     - 13
     - 20
     - 24
   * - 43
     - 39
     - 35
     - 31
     - 27
     - 29
     - 33
     - 37
     - 41
   * - 62
     - 58
     - 54
     - 50
     - 46
     - 48
     - 52
     - 56
     - 60

The tank side of each row is one TopMetal1 run through the series MIMs' top
plates, OUTP near the top of the units and OUTN near the bottom, 13 um apart.
TopVia2 takes each run over the dummies to a TopMetal2 collector, OUTP at the
left side of the array and OUTN at the right. Each gate goes down to its own
Metal3 track below the SWN plates, the left half of a row to the left edge and
the right half to the right. A dummy has every net on VSS, so LVS drops it and
the schematic does not show it.

.. list-table:: Ports of the drawn fine array
   :header-rows: 1

   * - Port
     - Layer and place
   * - OUTP
     - TopMetal2 collector, left side
   * - OUTN
     - TopMetal2 collector, right side
   * - F0 to F62
     - Metal3 track ends, left and right sides
   * - VSS
     - Metal1 straps joining the row rails at both sides
   * - VDD
     - a Metal1 pad at the lower left, unused as in the schematic

Extraction keeps each switch node's name: unit k's nodes are xu_k_swp and
xu_k_swn in the extracted netlist (xu_62_swp for the last code), so a bench can
probe them.

The fine_step bench was run through signoff on signoff/fine_array.toml, once with
the fine array as its schematic and once as its extracted layout, every other
block as its schematic in both. The layout adds 55 fF differential to
C(coarse 0, fine 0) at typical and takes 1.7 to 3.1% off the unit step.

.. list-table:: fine_step on the dco with the fine array as schematic and as extracted layout
   :header-rows: 1

   * - Corner
     - step_khz
     - range_coarse_lsb
     - c_low_pf
     - unit_ff
   * - tt, schematic
     - 389.7
     - 1.724
     - 2.1721
     - 0.6082
   * - tt, extracted
     - 366.7
     - 1.680
     - 2.2270
     - 0.5928
   * - ss_cold, schematic
     - 394.4
     - 1.759
     - 2.3324
     - 0.6848
   * - ss_cold, extracted
     - 369.7
     - 1.704
     - 2.3877
     - 0.6635
   * - ff_hot, schematic
     - 383.4
     - 1.689
     - 2.0061
     - 0.5312
   * - ff_hot, extracted
     - 362.9
     - 1.660
     - 2.0606
     - 0.5221

The extraction (signoff extract) puts 107 fF on OUTP and 108 fF on OUTN, and
nothing between them. Of each, 70 fF goes to VSS, mostly the TopMetal1 runs
and the collectors, and 29 fF to the unit's own switch nodes, which is the
series MIM's top plate seen by its bottom plate beyond the MIM. The kit's MIM
model leaves that fringe to extraction. Each switch node gains 3.7 fF of wiring,
2.1 fF of it to VSS and 0.7 fF to the other switch node of its unit, largely
between the switch's source and drain metal.

Results
-------

The cell figures come from a differential AC run at 2.4 GHz of each coarse cell
alone, with the tank nodes held at VDD by the sources. Steps are per bit
divided by 2^k.

.. list-table:: Coarse cells alone (schematic)
   :header-rows: 1

   * - Corner
     - Step per LSB, bits 0 to 5
     - On/off ratio
     - Off node swing
     - Cell Q on (bit 0 to bit 5)
   * - tt
     - 21.70 to 21.72 fF
     - 1.91 to 1.93
     - 0.48 of the tank
     - 154 to 114
   * - ss_cold
     - 24.12 to 24.15 fF
     - 1.93 to 1.95
     - 0.49
     - 122 to 94
   * - ff_hot
     - 19.25 to 19.30 fF
     - 1.88 to 1.90
     - 0.47
     - 166 to 124

.. list-table:: Whole banks alone, differential AC at 2.4 GHz (schematic, C_fix included)
   :header-rows: 1

   * - Corner
     - Coarse all off
     - Coarse all on
     - Fine all off
     - Fine all on
   * - tt
     - 1.779 pF, Q 453
     - 3.147 pF, Q 138
     - 96.6 fF, Q 36
     - 135.3 fF, Q 94
   * - ss_cold
     - 1.939 pF, Q 465
     - 3.459 pF, Q 112
     - 104.8 fF, Q 55
     - 147.9 fF, Q 72
   * - ff_hot
     - 1.619 pF, Q 433
     - 2.834 pF, Q 149
     - 88.5 fF, Q 23
     - 122.6 fF, Q 103

The tank figures below come from bench/fine_step.sp and bench/fine_step.py
run around a version of spice/dco.spice in which the tail DAC, bias, detector,
comparator and buffers were replaced by their loads, because those blocks were
not yet drawn. That version had a 240 ohm tail resistor, 0.85 V on VG, and
40 fF per side each for the detector and the buffer. C excludes the coil.

.. list-table:: fine_step with stand-in blocks (schematic)
   :header-rows: 1

   * - Corner
     - step_khz
     - range_coarse_lsb
     - c_low_pf
     - c_high_pf
     - unit_ff
     - coarse_step_ff
   * - tt
     - 394
     - 1.74
     - 2.140
     - 3.546
     - 0.601
     - 21.74
   * - ss_cold
     - 409
     - 1.83
     - 2.311
     - 3.875
     - 0.700
     - 24.15
   * - ff_hot
     - 376
     - 1.65
     - 1.971
     - 3.219
     - 0.507
     - 19.40

With the coil's 1.505 nH these capacitances give 2.18 to 2.80 GHz at typical,
2.08 to 2.70 GHz at ss_cold and 2.29 to 2.92 GHz at ff_hot, before extraction
and before the coil's series loss.

The same bench run through signoff on signoff/dco.toml, with the rppd-biased
fine unit as its schematic, gave the figures below. The core and the tail DAC
came from their extracted layouts, as that configuration lists them, and every
other block from its schematic. The unit holds the fine step below 400 kHz at
every corner, and the fine range at 1.71 coarse steps or more.

.. list-table:: fine_step on the whole dco, fine array as schematic
   :header-rows: 1

   * - Corner
     - step_khz
     - range_coarse_lsb
     - c_low_pf
     - c_high_pf
     - unit_ff
     - coarse_step_ff
   * - tt
     - 390.3
     - 1.742
     - 2.1700
     - 3.5764
     - 0.6082
     - 22.00
   * - ss_cold
     - 395.3
     - 1.774
     - 2.3287
     - 3.8920
     - 0.6848
     - 24.32
   * - ff_hot
     - 383.8
     - 1.707
     - 2.0050
     - 3.2542
     - 0.5312
     - 19.61

The C(coarse 0, fine 0) breakdown below dates from the stand-in run above, with
the rhigh-biased unit.

At typical, C(coarse 0, fine 0) is made up of 1.48 pF of off coarse cells,
0.30 pF of C_fix, 0.10 pF of off fine units, 0.14 pF of core (the pair at its
quiescent bias with VG at 0.85 V), 0.085 pF of wire loads and 0.04 pF of
stand-in loads. The off cells carry 0.11 pF more than the plan's 1.37 pF
because their on/off ratio is 1.92 instead of 2, and the core carries 0.04 pF
more, so C_fix is 0.30 pF rather than 0.45 pF.

bench/fine_dnl.sp run through signoff at tt with 5 mismatch samples on the
rppd-biased unit gave dnl_lsb from 0.017 to 0.022, with the mean unit between
0.608 and 0.609 fF.

Stress
------

A transient with OUTP and OUTN driven at 1.1 Vpp differential around 1.32 V
(ff_hot, all coarse bits off, alternate fine units on) put the off coarse switch
nodes at 1.450 V peak against their gates at 0 V. The switch Vds stayed below
0.27 V, the off fine nodes swung by 74 mV and the on fine nodes by 3 mV. That
run used the first rppd-biased fine unit. The present unit's off nodes swing
at 0.28 of the tank instead of 0.27, about 77 mV in the same case. The
whole-circuit stress rows still have to show this through start-up and band
changes.

Benches
-------

fine_step drives a 1 A AC current into OUTP and out of OUTN of the whole DCO
at 2.4 GHz, with EN high, CLK low and DAC code 8. A second coil instance sits
alone in the same deck, and its admittance is subtracted from the tank's, so
no coil value appears twice. A .control loop steps the logic sources through
71 states (all off, each fine unit alone, each coarse bit alone, all on). The
post script takes the largest coarse transition from the bit steps over all 63
codes, and the fine step at the top of the band as f/2 x dC/C with f from
C(coarse 0, fine 0) and the coil's inductance. The coil's own end capacitance
is seen as part of that inductance, so c_low_pf leaves it out.

fine_dnl holds the array's ports at the supply through the AC sources and turns
each unit on alone. The post script prints dnl_lsb, the largest
``|step / mean step - 1|`` over the 63 units. Both post scripts stop with an error
on a missing, garbled or truncated table, or on a table that lacks a state.

Open items
----------

- fine_dnl has run with 5 mismatch samples on the rppd-biased unit, not yet
  with the row's full count.
- The extracted fine array adds about 55 fF differential to the tank, and its
  63 off units 2.6% to the coil's conductance.
- With every coarse bit on, the bank adds about 9% to the coil's conductance
  at 2.4 GHz (bank Q 138). The start-code swing at the bottom of the band has
  to absorb this loss, and the startup rows at coarse 48 will show whether it
  does.

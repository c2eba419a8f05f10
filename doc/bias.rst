Tail DAC and bias
=================

The tail DAC sets the current of the class-C pair and holds the tail node with
its capacitor. The bias block turns the 20 uA bench reference into the DAC gate
voltage NB, the core gate bias VG and the detector current IBD, and it scales
the DAC unit with the coarse eighth C[5:3]. Both are xschem schematics.

Every figure in this note comes from schematic netlists. Most come from block
testbenches of core, tail_dac and bias with the coil model and an ideal
capacitor in place of the banks, and a few from the whole DCO. Each table and
figure names its testbench and corner.

Tail DAC
--------

The DAC has four binary bits. Each bit is one NMOS current device with its
gate always on NB, and a pair of NMOS switches steers its current either into
TAIL (D high) or into VDD (D low). An inverter per bit drives the VDD-side
switch. A code step therefore only moves the drain node of a bit, and the gate
charge on NB stays where it is.

The current devices are 0.5 um long with 5 um fingers. The unit is 50u/0.5u, a
W/L of 100, which keeps Vdsat near 0.13 V at full scale and ss_cold. The tail
switches are sized for a drop below 20 mV at 1.08 V and -40 C with the tail
raised by the swing. The VDD-side switches are a sixth of that width, since
they only need to hold the bit's drain near the tail level while the current
is dumped. The tail capacitor is two 58 um squares of cap_cmim (10 pF), because
one MIM may not exceed 5625 um2.

.. list-table:: tail_dac ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - TAIL
     - inout
     - core tail node, holds the 10 pF tail capacitor
   * - NB
     - in
     - DAC gate bias from the bias block
   * - D3 to D0
     - in
     - tail code, CMOS levels (input charge 0.8 pF on D3, 0.1 pF on D0)
   * - VDD, VSS
     - supply
     -

.. list-table:: tail_dac devices
   :header-rows: 1

   * - Bit
     - Current device (M0 to M3)
     - Tail switch (M4 to M7)
     - VDD switch (M8 to M11)
     - Inverter P/N (M12 to M19)
   * - 0
     - 50u/0.5u, ng=10
     - 90u/0.13u, ng=18
     - 15u/0.13u, ng=3
     - 0.6u / 0.3u
   * - 1
     - 100u, ng=20
     - 180u, ng=36
     - 30u, ng=6
     - 1u / 0.5u
   * - 2
     - 200u, ng=40
     - 360u, ng=72
     - 60u, ng=12
     - 2u / 1u
   * - 3
     - 400u, ng=80
     - 720u, ng=144
     - 120u, ng=24
     - 4u (ng=2) / 2u

Bias
----

IREF flows into a 5u/4u NMOS diode. Four matched fingers copy it four times
into a PMOS diode (PB, 32 fingers of 2u/0.5u at 2.5 uA each), and every
current of the block is a number of these PMOS fingers. The diode carries
four times the current of the first design (8 fingers on one NMOS copy): its
flicker and that of the NMOS copy reach every leg four times weaker, since
each leg is then a quarter as many of its fingers, which took 6 dB off the
largest bias-chain terms of the phase noise (note "Phase noise of the bias
chain at typical"). It costs 62 uA, and PB, now pulled by 83 uA, settles
sooner at enable.

- NB comes from 54 fingers, five more through a switch on C3, nine more
  through a switch on C4 and 17 more through a switch on C5. They feed a diode
  of eight DAC-unit fingers, and the unit is ten such fingers. Each coarse
  eighth therefore has its own current, from 54 fingers at coarse 0 to 7 up to
  85 at coarse 56 to 63 (the C5 C4 C3 table below). The two end eighths are
  set by start-up: start code 8 at coarse 63 must still reach 0.4 Vpp when
  slow and cold, and at coarse 0 it must stay below 0.8 Vpp when fast and hot.
  The binary steps between them follow the tank impedance at resonance, so a
  DAC code kept through a band change swings about the same in the middle
  eighths at ff_hot (note "Device voltage over 1.5 V through a band change
  from coarse 7 to 56"). A leg that is switched off runs into a replica diode
  (NBX, four DAC-unit fingers) rather than stopping, so its drain stays near
  the diode node and NB moves by 1 to 2 mV beyond its final value on a band
  change, against 10 mV when the leg stopped. The leg switches are sized with their currents, since their source sits
  on the diode node. The diode reaches the NB pin through 1 kohm of rppd,
  so NB settles in about 5 ns. A code step moves the DAC drains,
  whose gate-drain capacitance kicks NB, and a coarse eighth change moves NB
  itself. With the first diode of one finger behind 5 kohm and then 1 kohm,
  the kick took 15 to 25 ns to recover, which left the swing up to 1.1% short
  at the judging edge.
- VG comes from 112 fingers (280 uA) into four core fingers (20u/0.13u)
  stacked on 1.18 kohm rppd. The replica runs near the pair's full-scale density, so
  the quiescent tail at full scale sits near the replica's source (0.31 V at
  ss_cold) and the DAC keeps its margin.
- IBD is four fingers (10 uA) into the detector's own diode.

We scale the current on the PMOS side rather than switching the IREF diode
itself, so that IBD and VG do not move with the coarse code. The leg switches
are NMOS with their gates on C3, C4 and C5 and no inverter. They sit between a
PMOS leg and the diode node, so their drop does not matter while the leg stays
saturated.

.. list-table:: NB leg fingers (2.5 uA each) against the coarse code
   :header-rows: 1

   * - C5 C4
     - C3 = 0
     - C3 = 1
   * - 00 (coarse 0 to 15)
     - 54
     - 59
   * - 01 (16 to 31)
     - 63
     - 68
   * - 10 (32 to 47)
     - 71
     - 76
   * - 11 (48 to 63)
     - 80
     - 85

While EN is low, a PMOS pulls PB to VDD, which turns every leg off, and NMOS
devices hold IREF, NB and VG at VSS. The off current of IBD is below 3 nA.

.. list-table:: bias ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - IREF
     - inout
     - 20 uA from the bench, flowing into the pin
   * - EN
     - in
     - enable, active high
   * - C5, C4, C3
     - in
     - coarse eighth, CMOS levels
   * - NB
     - out
     - DAC gate bias
   * - VG
     - out
     - core gate bias
   * - IBD
     - out
     - 10 uA sourced into the detector
   * - VDD, VSS
     - supply
     -

Enable sequence
---------------

The core's gates follow VG through 3.3 kohm into about 2.2 pF each, a 7 ns time
constant on top of the time VG itself needs. If the DAC current comes up first,
it pulls the tail to ground before the pair can carry the current, and the DAC
leaves saturation. The bias block therefore holds NB at VSS until the core gates
are up:

- R3 (48 kohm) and C3 (0.55 pF) make a copy of VG that lags by about 26 ns,
  several times the gate network's 7 ns, so the gates are close to VG when NB
  is released. With the fast NB, a copy that only matched the gate network let
  the full-scale DAC pull the tail below saturation (tail bench, ss_cold).
- M19 (0.5u/4u) trips when that copy passes about 0.6 V, two thirds of VG, and
  pulls HOLD down against one 2.5 uA PMOS finger.
- M21 holds NB at VSS while HOLD is high. NB then rises through 1 kohm.

The VG leg carried 140 uA until the runs at the crossings of the supply,
temperature and passive ranges. With bcs resistors and capacitors, R3 and C3
release NB early, while VG still stood 50 to 70 mV under its final value, and
the tail sank below its margin (note "Tail margin at the crossings"). At
280 uA VG charges the core gates twice as fast and lies closer to its final
value at the release. The leg's devices and R2 were scaled together, so VG and
the quiescent tail keep their DC values.

With the core's first 10 kohm gate resistors, NB and VG reached 1% of their
final values 100 to 150 ns after EN, well beyond the 20 ns first aimed for. Start-up at code 8 still completes within 160 ns in
the block testbench. A time-limited PMOS boost on VG was tried first and
dropped, because its strength changed too much between corners.

Testbenches
-----------

Two block testbenches hold the coil, the core, tail_dac, bias, a 20 uA IREF
source, a diode-connected NMOS as the IBD load, 200 ohm source resistance on
every logic input and a 100 ps EN edge. The bank capacitance is an ideal
differential capacitor: 2.2 pF for the top of the band (coarse 0, C5 C4 = 00),
2.9 pF for the middle (coarse 32, 10), 3.6 pF for the bottom (coarse 63, 11),
and 2.46 pF (coarse 16, 01) and 3.15 pF (coarse 48, 11) for the start-up rows.
A 3 fC differential current pulse every 20 ns stands for the 1 mV imbalance.

- Enable testbench: one code from EN, 300 or 400 ns, with the DAC margin taken
  as Vds minus the model's vdss on every bit (the largest bit is the lowest).
- Staircase testbench: code 8 for 300 ns from EN, then one code up every
  80 ns to code 15, the swing taken over the last 15 ns of each code.

The ideal capacitor has no loss. In the whole DCO (bench/startup.sp, schematic)
the start code swings 0.65 to 0.76 times as much as in these testbenches,
because the banks, buffers and detector load the tank.

Results
-------

These block results come from the first bias design, whose quarters ran at
6, 7, 8 and 10 fingers behind a one-finger NB diode. The block testbenches
have not been re-run since. The whole-DCO benches in the datasheet hold the
present design.

.. list-table:: Unit current (uA), bias operating point with one unit at 0.35 V drain
   :header-rows: 1

   * - C5 C4
     - tt
     - ss_cold
     - ff_hot
   * - 00
     - 161
     - 144
     - 176
   * - 01
     - 187
     - 167
     - 203
   * - 10
     - 212
     - 190
     - 230
   * - 11
     - 262
     - 235
     - 284

.. list-table:: Bias outputs, same operating point
   :header-rows: 1

   * - Output
     - tt
     - ss_cold
     - ff_hot
   * - VG (V)
     - 0.909
     - 0.959
     - 0.825
   * - Replica source (V)
     - 0.332
     - 0.311
     - 0.325
   * - NB at C5 C4 = 11 (V)
     - 0.387
     - 0.457
     - 0.321
   * - IBD (uA)
     - 10.7
     - 10.1
     - 11.1

.. list-table:: Swing (Vpp differential), staircase testbench, top / middle / bottom of the band
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Code 8
     - 0.657 / 0.630 / 0.595
     - 0.581 / 0.564 / 0.537
     - 0.712 / 0.675 / 0.630
   * - First code above 0.85 Vpp
     - 10 / 10 / 11
     - 11 / 11 / 12
     - 10 / 10 / 10
   * - Code 15
     - 1.474 / 1.451 / 1.422
     - 1.279 / 1.269 / 1.246
     - 1.605 / 1.567 / 1.528
   * - Tail switch drop at code 15 (mV)
     - 6.1 / 6.5 / 6.8
     - 18.1 / 16.6 / 15.6
     - 3.3 / 3.8 / 4.3
   * - Enable to 0.4 Vpp at code 8 (ns)
     - 130 / 146 / 154
     - 145 / 152 / 159
     - 122 / 134 / 148

.. list-table:: Start-up rows at code 8, enable testbench
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Coarse 16: enable to 0.4 Vpp (ns)
     - 121
     - 133
     - 112
   * - Coarse 16: settled swing (Vpp)
     - 0.683
     - 0.606
     - 0.736
   * - Coarse 48: enable to 0.4 Vpp (ns)
     - 118
     - 127
     - 112
   * - Coarse 48: settled swing (Vpp)
     - 0.755
     - 0.672
     - 0.806

In the whole DCO, bench/startup.sp at ss_cold and coarse 48 gave 181.5 ns and
0.477 Vpp with the 140 uA VG leg and all blocks from schematics. The
clean-clone sign-off run of commit 9e91557 (280 uA VG leg, core and tail DAC
extracted) gives 126 ns there, and 151 ns at coarse 39.

.. list-table:: DAC margin (V), enable testbench, code 15, C5 C4 = 11, 3.6 pF
   :header-rows: 1

   * - Window
     - tt
     - ss_cold
     - ff_hot
   * - Settled oscillation
     - 0.278
     - 0.261
     - 0.259
   * - From 90% of the final DAC current
     - 0.180
     - 0.174
     - 0.186
   * - From 50% of the final DAC current
     - 0.117
     - 0.110
     - 0.130
   * - Whole run from EN
     - -0.093
     - 0.109
     - -0.119

At tt and ff_hot the tail sits near 15 mV while the DAC is off, so the whole-run
minimum there is the instant of enable, before any DAC current flows. At
ss_cold the tail starts near 0.36 V. In the whole DCO, bench/tail.sp at ss_cold
gave 110.7 mV with all blocks from schematics and the 140 uA VG leg, and gives
147 mV in the sign-off run of commit 9e91557 (core and tail DAC extracted).

The bias block draws about 0.43 mW at tt including IREF, most of it in the VG
leg. At code 15 and the middle of the band the supply current of core, DAC and
bias is 3.65 mA at tt.

Open points
-----------

- With the 280 uA VG leg, the tail bench of the whole DCO gives 147 mV at
  ss_cold and 114 mV at ss_cold with bcs passives (extracted DAC and core,
  bench/crossings.toml). At ss with bcs passives and 85 C it gives 86 mV once
  NB is released (note "Tail margin at the crossings").
- At 85 C the tail leaks to 0 V while EN is low, so the tail bench's minimum
  there falls before NB is released, with no DAC current flowing.
- NB and VG settle in 100 to 150 ns, not 20 ns.
- Start-up at ss_cold and coarse 39 takes 151 ns in the whole DCO (sign-off
  run of commit 9e91557), where the settled swing at code 8 is only about
  0.41 Vpp, so the 0.4 Vpp crossing moves far with small changes.
- In the block testbench, code 8 settles above 0.68 Vpp at the top and middle
  of the band when fast and hot (0.806 Vpp at coarse 48). In the whole DCO this
  falls by a quarter or more.
- The swing grows as about 0.5 V/mA times the tail current less 0.6 mA, so one
  code raises it by 12 to 15% near 0.85 Vpp, not 10%.
- IBD reads 10.1 to 11.1 uA because the PMOS legs are 0.5 um long.

# DCO: class-C LC oscillator for a 2.4 GHz transmitter on IHP SG13G2

This is a digitally controlled LC oscillator for the transmitter of a
low-power 2.4 GHz radio, built on IHP SG13G2 with sg13_lv devices at 1.2 V
(1.08 to 1.32 V, -40 to 85 C). A cross-coupled NMOS pair runs in class C: its
gates are AC-coupled from the opposite drains and biased well below VDD, and
a 10 pF tail capacitor holds the source, so the pair conducts only near the
voltage peaks. A 4-bit binary current DAC sets the tail current, with a unit
that steps with the coarse eighth C[5:3]. A 6-bit binary coarse bank and a
63-unit thermometer fine array tune the tank, and a search in SystemVerilog
raises the DAC code one step per 25 MHz clock until a peak detector and a
clocked comparator report the swing above the trip, 0.819 to 0.853 Vpp inside
the search over the corners and the band. Two AC-coupled
inverter buffers drive the divider. The core pair, the tail DAC with its
capacitor and the fine array are drawn in Magic, and every whole-DCO row is
judged on their extracted netlists. A Python model gives the frequency at any
code and an estimate of the phase noise from the impulse sensitivity function
and .noise, and the search logic has its own testbench, reset test and
OpenROAD flow.

```
                  VDD (centre tap)
                      |
              +-----[coil]-----+
              |                |
  OUTP -------+----+      +----+------- OUTN
   |   |   |  |    |      |    |  |   |   |
   |   |   |  |   [core: M1/M2, gates AC-coupled, bias VG]
   |   |   |  |        TAIL --[tail_dac + C_tail]--- D[3:0] <-- dco_search
   |   |   |  +-[coarse_bank + C_fix]-- C[5:0]              ^   ^
   |   |   +----[fine_array]--- F[62:0]                     |   CLK, EN
   |   +-[peak_det]- PK, REF -[comparator]- ABOVE ----------+
   +-[buffer] x2 -- BUFP, BUFN (20 fF each)
  IREF, EN, C[5:3] -[bias]- NB, VG, IBD
```

## Results

Figures from `make test` on a clean clone of commit ca04dbb (.ci/run, 2026-12-24; the runs of 7464065 and 2e70786 gave the same figures), the
sign-off of the three drawn blocks and of the whole DCO. Worst is the figure
closest to or beyond its limit over the corners, codes and samples that the
row names. The Netlists column says what each row simulated: the whole-DCO
benches use the extracted netlists of the core, tail DAC and fine array
(capacitance to substrate and between nets, with the fingers of each device
joined again by layout/merge.py, and in the fine array the capacitors under
0.1 fF or to a stiff net lumped to VSS by layout/lump.py) and the schematic
netlists of the other blocks. The model rows come from the Python model, whose block runs use the
same netlists, and every phase-noise figure is an estimate. The logic and
flow rows come from the RTL in Icarus and from the routed search logic. The
configurations of the core and the tail DAC take the other
blocks from their schematics, except the fine array, which enters every deck
that does not list it through its lumped extracted netlist.

<!-- results: written by doc/tables.py -->
| Configuration | Row | Limit | Worst | At | Netlists | Status |
|---|---|---|---|---|---|---|
| dco | Output frequency after the search, coarse 32, fine 32 | at least 2.3, at most 2.6 GHz | 2.3917 GHz | tt coarse=32 | extracted core, tail DAC and fine array; other blocks schematic | met |
| dco | Buffer output swing into 20 fF after the search, share of the supply | at least 90 % | 102.26 % | ff_hot coarse=48 | extracted core, tail DAC and fine array; other blocks schematic | met |
| dco | Lowest frequency, all banks on (transient) | at most 2.3 GHz | 2.2467 GHz | ff_hot | extracted core, tail DAC and fine array; other blocks schematic | met |
| dco | Highest frequency, all banks off (transient) | at least 2.6 GHz | 2.6559 GHz | ss_cold | extracted core, tail DAC and fine array; other blocks schematic | met |
| dco | Largest fine step at the top of the band, from AC capacitance | at most 500 kHz | 373.44 kHz | ss_cold | extracted core, tail DAC and fine array; other blocks schematic | met |
| dco | Fine range over the largest coarse step, from AC capacitance | at least 1.5 LSB | 1.659 LSB | ff_hot | extracted core, tail DAC and fine array; other blocks schematic | met |
| dco | Fine-bank DNL magnitude without trim, fixed-seed mismatch | at most 0.5 LSB | 0.028295 LSB | tt sample 16 | extracted fine array | met |
| dco | Phase noise at 1 MHz offset, model estimate from ISF and .noise | at most -112 dBc/Hz | -115.02 dBc/Hz | ff_hot | model, from block runs of the extracted core, tail DAC and fine array and schematic others | met |
| dco | Enable to 0.4 Vpp differential at the start code, from a 1 mV imbalance | at most 200 ns | 106.29 ns | ss_cold coarse=48 | extracted core, tail DAC and fine array; other blocks schematic | met |
| dco | Settled differential swing at the start code | at most 0.8 Vpp | 0.74585 Vpp | ff_hot coarse=48 | extracted core, tail DAC and fine array; other blocks schematic | met |
| dco | Differential swing after the search | at least 0.8, at most 1 Vpp | 0.83916 Vpp | tt coarse=48 | extracted core, tail DAC and fine array; other blocks schematic | met |
| dco | Differential swing after the search, fixed-seed mismatch | at least 0.8, at most 1 Vpp | 0.82944 Vpp | tt coarse=32 sample 6 | extracted core, tail DAC and fine array; other blocks schematic | met |
| dco | Largest \|Vgs\|, \|Vgd\|, \|Vgb\| or \|Vds\| of any device from enable to the end of the search | at most 1.5 V | 1.4247 V | ff_hot coarse=48 | extracted core, tail DAC and fine array; other blocks schematic | met |
| dco | Enable to the end of the search | at most 1000 ns | 515.08 ns | ss_cold coarse=16 | extracted core, tail DAC and fine array; other blocks schematic | met |
| dco | Tail DAC Vds beyond Vdsat from enable, full-scale code, lowest tank impedance, minimum over the run | at least 100 mV | 151.91 mV | ss_cold | extracted core, tail DAC and fine array; other blocks schematic | met |
| dco | Total power after the search, coarse 32, buffer included | at most 6 mW | 5.911 mW | tt coarse=32 | extracted core, tail DAC and fine array; other blocks schematic | met |
| dco | Largest model frequency error against transistor transients | at most 0.5 % | 0.2168 % | ss_cold | model, from block runs of the extracted core, tail DAC and fine array and schematic others | met |
| dco | Self-checking search bench, Icarus | at most 0 | 0 | tt | RTL in Icarus | met |
| dco | Outputs unknown after reset, Icarus | at most 0 | 0 | tt | RTL in Icarus | met |
| dco | Worst setup slack at the slow and fast corners, 5% derate | at least 0 ns | 2.1882 ns | tt | ORFS routed layout of the search logic | met |
| dco | Worst hold slack at the slow and fast corners, 5% derate | at least 0 ns | 0.1314 ns | tt | ORFS routed layout of the search logic | met |
| dco | Routing and DRC violations of the routed logic | at most 0 | 0 | tt | ORFS routed layout of the search logic | met |
| dco | Differential swing at which the comparator trips, real bias and buffers, through the tank impedance | at least 0.789, at most 0.82 Vpp | 0.80154 Vpp | ss_cold | schematic | met |
| dco | Trip swing under fixed-seed mismatch, mean and 3 sigma, trip testbench | at least 0.777, at most 0.832 Vpp | 0.78872 Vpp | tt, 3sigma of 30 samples | schematic | met |
| dco | Envelope settling to within 2% after a DAC code step | at most 10 ns | 5.4988 ns | ff_hot coarse=16 step=8 | extracted core, tail DAC and fine array; other blocks schematic | met |
| dco | Envelope overshoot after a DAC code step | at most 5 % | 1.7128 % | ff_hot coarse=0 step=11 | extracted core, tail DAC and fine array; other blocks schematic | met |
| dco | Swing at the judging edge against the settled swing after a DAC code step | at most 0.5 % | 0.038553 % | ff_hot coarse=0 step=11 | extracted core, tail DAC and fine array; other blocks schematic | met |
| dco | Largest device voltage through a direct band change after the search, coarse 63 to 0 | at most 1.5 V | 1.4193 V | ff_hot from=63 to=0 | extracted core, tail DAC and fine array; other blocks schematic | met |
| dco | Largest device voltage through a band change across two quarter boundaries, coarse 15 to 32 | at most 1.5 V | 1.4492 V | ff_hot from=15 to=32 | extracted core, tail DAC and fine array; other blocks schematic | met |
| dco | Largest device voltage through the worst direct band change of the band-change record, coarse 7 to 32, trip 3 sigma high | at most 1.5 V | 1.4611 V | ff_hot from=7 to=32 vth=0.722 | extracted core, tail DAC and fine array; other blocks schematic | met |
| dco | Differential swing after the search at the low-current end of each coarse quarter | at least 0.8, at most 1 Vpp | 0.8797 Vpp | ss_cold coarse=15 | extracted core, tail DAC and fine array; other blocks schematic | met |
| dco | Search ended by the comparator, not by running out of codes, low-current end of each coarse quarter | at most 0 | 0 | ss_cold coarse=15 | extracted core, tail DAC and fine array; other blocks schematic | met |
| dco | Enable to 0.4 Vpp differential at the start code, low-current end of each coarse eighth | at most 200 ns | 129.67 ns | ss_cold coarse=55 | extracted core, tail DAC and fine array; other blocks schematic | met |
| dco | Settled differential swing at the start code, high-current end of each coarse eighth | at most 0.8 Vpp | 0.7577 Vpp | ff_hot coarse=24 | extracted core, tail DAC and fine array; other blocks schematic | met |
| dco | Current into the VDD pin with EN low and the search clock running | at most 10 uA | 0.2475 uA | tt | extracted core, tail DAC and fine array; other blocks schematic | met |
| dco | Current into the VDD pin with EN low and the search clock running, fast and hot | at most 100 uA | 7.6116 uA | ff_hot | extracted core, tail DAC and fine array; other blocks schematic | met |
| dco | Differential swing after the search, trip 3 sigma high, at the highest landing of the landing record | at least 0.8, at most 1 Vpp | 0.85384 Vpp | ff_hot coarse=20 vth=0.722 | extracted core, tail DAC and fine array; other blocks schematic | met |
| dco | Differential swing after the search, trip 3 sigma low, at the lowest landing of the landing record | at least 0.8, at most 1 Vpp | 0.89096 Vpp | ss_cold coarse=63 vth=0.696 | extracted core, tail DAC and fine array; other blocks schematic | met |
| core | Enable to 0.4 Vpp differential at the start code, from a 1 mV imbalance, extracted core | at most 200 ns | 111.13 ns | ss_cold coarse=39 | extracted core and fine array; other blocks schematic | met |
| tail_dac | Tail DAC Vds beyond Vdsat at 1.08 V, slow and cold, extracted DAC and tail capacitor | at least 100 mV | 151.39 mV | ss_cold | extracted tail DAC and fine array; other blocks schematic | met |
| fine_array | Largest fine step per LSB, from the extracted fine array's AC capacitance | at most 500 kHz | 376.5 kHz | ss_cold | extracted fine array (all of Magic's wiring); other blocks schematic | met |
<!-- end of results -->

The stretch rows are printed and gate nothing: frequency pushing reaches
46.1 MHz/V at ss_cold against 20 MHz/V (39.5 MHz/V in the run of 43d4996, before
the PB diode's current was raised), and the phase noise at typical is
estimated at -116.56 dBc/Hz at coarse 0 against -118 dBc/Hz; it is met at coarse
32 and 63 (design note "Phase noise of the bias chain at typical" gives the
analysis and the one attempt so far). The model's phase-noise figures are
estimates, taken at coarse 0, 32 and 63 at the lowest DAC code that reaches
0.8 Vpp there, with the bias chain counted through the frequency's static
sensitivity (page "Python model"). The open items are the three blocks not yet
drawn and the tail margin at one crossing (below).

## Drawn blocks

| Block | Layout | Matching | Own rows |
|---|---|---|---|
| core | layout/core.tcl, doc/core_layout.png | pair interdigitated about one centroid, coupling capacitors and gate resistors mirrored, dummy fingers | start-up at coarse 39 on the extracted core |
| tail_dac | layout/tail_dac.tcl, doc/tail_dac_layout.png | binary units in one common-centroid array with dummies, 10 pF tail capacitor | tail headroom at ss_cold on the extracted DAC |
| fine_array | layout/fine_array.tcl, doc/fine_array_layout.png | 63 units in a thermometer order that cancels a linear gradient, ring of dummy units | fine step from the extracted array |

Each block has its own configuration (signoff/core.toml, signoff/tail_dac.toml,
signoff/fine_array.toml) with zero DRC errors, an LVS match and its row. Two
planted faults guard these parts: a missing via in the core's gate strap,
which the core's LVS catches, and a short replica sink in the peak detector,
which the trip row catches. A third, on the bias block, guards the model: the
NB series resistor drawn 30 times too long, which the phase-noise row
catches.

## Design runs outside CI

These make targets run what is too long for CI and write their results,
failures included, to doc/:

| Target | Runs | Record |
|---|---|---|
| `make crossings` | each block's shortest bench at the crossings of supply, temperature and passive corners | "Runs at the crossings" |
| `make worst CORNER=ss_bcs_hot` | whole-DCO start-up and search at the worst crossing | "Whole-DCO runs at the worst crossing" |
| `make reenable` | EN low for 100 ns after a finished search, then the search again, at ss_cold and ff_hot | "Re-enable after a finished search" |
| `make powerup` | VDD ramped from 0 V with EN low, then EN and the search, at ff_hot, coarse 0, and ss_cold, coarse 63: the stated 1 us ramp and 2 us wait, a 100 ns ramp and a 100 ns wait that fail | doc/powerup.rst, "Power-up from 0 V" |
| `make landing` | a DAC staircase judged as the search judges it, at every coarse code at ff_hot and the first and last code of each eighth at tt and ss_cold, with the landing at both ends of the trip's 3 sigma spread | doc/landing_record.rst, "Search landing against the trip" |
| `make band-changes` | direct band changes at ff_hot from each eighth to every other eighth with the DAC code held, then the worst three with the search, trip 3 sigma high | doc/band_change_record.rst, "Direct band changes at ff_hot" |
| `make model-records` | the model bench at tt, ss_cold and ff_hot, then frequency at every coarse code, the nine phase-noise estimates and phase noise from 10 kHz to 10 MHz at each corner's worst | doc/model_records.rst, doc/frequency_coarse.png, doc/phase_noise.png |
| `make search-plot` | one search at tt, coarse 32 | doc/search_transient.png |

The crossings showed a tail margin under 100 mV with slow devices and fast
passives at 85 C: 86 mV once NB is released. The specification sets the
100 mV at 1.08 V, slow and cold, where both cold crossings meet it. The design
note "Tail margin at the crossings" gives the cause and three attempts (the
third reached 99.9 mV but lifted the search landing at ff_hot over 1.0 Vpp and
was dropped), and signoff/pending lists the case with its figure. At that
crossing the whole DCO starts in 105 ns at coarse 16, and the search lands on
0.874 Vpp (coarse 16) and 0.905 Vpp (coarse 48) with a largest device voltage
of 1.19 V; that record was run with the fine array's schematic and its
extracted wiring load, before the whole-DCO benches took its extracted
netlist. Each run judges every row of its bench at the run's own corner and
coarse code, so function_tt, which the specification sets at coarse 32 and
typical, reads as missed at coarse 16 (2.66 GHz) in that record. The
crossing and worst-crossing records were run before the bias block's new
eighth currents, the coarse switch-gate resistors, VTH 0.709 V and the PB
diode at four times its current, and were not run again. The re-enable record
was run again on the design of 5b8973a (PB diode at four times its current):
re-enabled start-up 103.8 ns and 82.5 ns, search done in 485 and 365 ns,
landing at 0.842 and 0.885 Vpp at ss_cold and ff_hot. The model records come
from the model bench of the clean-clone run named in the results section.

The power-up record was run on the netlists of 53db7c1 (extracted core, tail
DAC and fine array, other blocks schematic), whose circuits are those of the
results section, and took 74 CPU minutes (20 minutes of wall time, one run a
core). With VDD rising from 0 V in 1 us and EN 2 us later, the largest device
voltage from the start of the ramp is 1.422 V (ff_hot, coarse 0) and 1.194 V
(ss_cold, coarse 63), and the search lands on the same codes and swings as
from a settled supply. A 100 ns ramp puts 1.679 V on the detector follower MP,
and EN 100 ns after VDD is up ends the search on code 8 at 0.741 and 0.418
Vpp. The datasheet states the sequence in its section Power-up.

The landing record (run of commit d3fb0ec, whose local change to the coarse
bank that the page names is a section heading only; VTH 0.709 V; schematic
bias, detector, comparator and bank; extracted core, tail DAC and fine array)
lands every coarse code at ff_hot and both ends of every eighth at tt and
ss_cold inside 0.8 to 1.0 Vpp with the trip at either end of its 3 sigma
spread. The closest are 0.986 Vpp (ff_hot, coarse 20, trip high) and
0.806 Vpp (ss_cold, coarse 63, trip low), the second 6 mV from the edge
against the 10 mV aimed for. The search itself at those two codes, with VTH
0.722 and 0.696 V, lands at 0.854 and 0.891 Vpp, since both predicted trips
lie within 1 mV of a code's swing. The record's three trip testbench runs are
listed as failed, since the trip row still held its earlier window when the
record ran and `signoff sim` exits non-zero on a missed row; their figures
(0.8040, 0.8031 and 0.8015 Vpp at ff_hot, tt and ss_cold) were taken again in
separate runs. The band-change record, run on the same commit and netlists,
finds 1.461 V at its worst change (coarse 7 to 32 with the search). The two
records took 6.4 and 2.6 CPU hours.

## Running it

The project needs the `signoff` command (the project's sign-off, on PATH),
ngspice 45 with d_cosim, Icarus Verilog, xschem, Magic, a Python with
KLayout's module in `PYTHON_EXE`, OpenROAD-flow-scripts under `FLOW_HOME`
with OpenROAD, Yosys and KLayout on PATH, and the IHP SG13G2 kit under
`PDK_ROOT`. The records of the model and the search plot also need
matplotlib.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off;
`SIGNOFF OPEN` means that every failing item is on the list of open items in
`signoff/pending`.

Set up a fresh machine and run the main job (the amplitude search at typical,
coarse 32, with its figures printed):

    python3 -m pip install numpy pytest && make sim

Run the tests (unit tests, the sign-off of every configuration in signoff/,
then the open items):

    make test

`.ci/run` installs what the tests use and calls `make test`. `make` alone
builds the netlists, the layouts with their extracted, merged and lumped netlists, the
compiled search logic and the stress probes into `build/`, which is never
committed. `make pictures` draws the layout pictures in doc/.

The clean-clone run of `.ci/run` of commit ca04dbb took 77.6 minutes of wall
time and 437 CPU minutes (26195 s, with the configurations run at the same
time) on eight cores of this machine, with nothing else running, and ended
with SIGNOFF PASS for the core, the tail DAC, the fine array and the whole
DCO. That is over the 60 minutes aimed for. The runs of 7464065 (66.5 minutes,
368 CPU minutes) and 2e70786 (55 minutes, 298 CPU minutes) ran the same
benches and rows and gave the same figures. ca04dbb adds two unit tests of a
few milliseconds and splits the bench harness into two files that keep the
same elements in the same order, so we read the spread as the machine's own
speed. All three
are under the 120 minutes past which CI refuses a run on eight cores; on a
machine with two cores the same work would need 150 to 220 minutes and would
be refused. The whole-DCO search (about 6.5 CPU minutes a run, 37 runs) and
the two retune runs (about 9.5 CPU minutes each) take most of it; the model
bench takes 6 to 7 CPU minutes at each of its three corners, and the planted
fault bias_nb_resistor runs it again at all three after the rows, so its
model runs come last in the wall time.

CPU time of one run of each bench, user and system time of
`signoff sim CONFIG BENCH --corner CORNER` on commit 6868092, single-threaded
ngspice, up to six such commands at a time on eight cores with nothing else
running. Where one command made several runs (the search's VTH settings, the
step's codes, the retune's two band changes, the DNL's mismatch samples), the
figure is their mean.

| Configuration | Bench | Run | Runs | CPU seconds a run |
|---|---|---|---|---|
| dco | search | tt, coarse 32, VTH 0.732, 0.745 and 0.719 V | 3 | 387 |
| dco | startup | tt, coarse 16 | 1 | 118 |
| dco | coverage | tt | 1 | 137 |
| dco | fine_step | tt | 1 | 29 |
| dco | fine_dnl | tt, per mismatch sample | 20 | 4 |
| dco | tail | ss_cold | 1 | 113 |
| dco | pushing | tt | 1 | 132 |
| dco | trip | tt | 1 | 63 |
| dco | step | ff_hot, coarse 0 and 16, codes 8 and 11 | 4 | 150 |
| dco | retune | ff_hot, coarse 63 to 0 and 15 to 32 | 2 | 566 |
| dco | idle | tt | 1 | 37 |
| core | startup | ss_cold, coarse 39 | 1 | 79 |
| tail_dac | tail | ss_cold | 1 | 108 |
| fine_array | fine_step | tt | 1 | 68 |
| dco | model | tt, ss_cold, ff_hot, coarse 0, 32 and 63 each | 3 | 423, 361, 404 |
| dco | logic | one run, no corner | 1 | 1.4 |
| dco | flow | one run, no corner | 1 | 66 |

The planted fault detector_replica_sink reruns the trip row at its three
corners (about 3 CPU minutes); core_gate_strap_via reruns the core's LVS
(seconds); search_sync_first_stage reruns the logic bench (about 3 CPU
seconds with its copy); bias_nb_resistor reruns the model bench at its three
corners (about 20 CPU minutes). The model times are of commit 5b8973a's
bench, run outside signoff with the same netlists, one corner a process,
with other runs on the machine; the CPU time is each process's own.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (schematics and symbols) |
| spice/ | the level above (`dco`) and the coil model |
| layout/ | one Magic script per drawn block, and the GDS, merge, lump and picture helpers |
| rtl/ | the search logic |
| model/ | the Python model, its decks and its records |
| flow/ | the OpenROAD configuration, constraints and run script of the search logic |
| bench/ | ngspice benches, their post scripts, the measurement code, the logic testbenches and the records of the runs outside CI |
| signoff/ | sign-off configurations, the locked limits and the open items |
| tests/ | unit tests, their cases and the planted faults |
| doc/ | the datasheet, design notes, layout pictures, the review table and one note per design failure |

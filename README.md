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
clocked comparator report the swing above 0.85 Vpp. Two AC-coupled inverter
buffers drive the divider.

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

Figures from `signoff run signoff/dco.toml` on a clean clone of commit c42fe5c,
every figure from the schematic netlists (no block is drawn yet). Worst is the
figure closest to or beyond its limit over the corners, codes and samples that
the row names.

| Row | Limit | Worst | At | Status |
|---|---|---|---|---|
| Output frequency after the search, coarse 32, fine 32 | at least 2.3, at most 2.6 GHz | 2.4124 GHz | tt coarse=32 | met |
| Buffer output swing into 20 fF after the search, share of the supply | at least 90 % | 102.47 % | ff_hot coarse=48 | met |
| Lowest frequency, all banks on (transient) | at most 2.3 GHz | 2.2657 GHz | ff_hot | met |
| Highest frequency, all banks off (transient) | at least 2.6 GHz | 2.6814 GHz | ss_cold | met |
| Largest fine step at the top of the band, from AC capacitance | at most 500 kHz | 400.55 kHz | tt | met |
| Fine range over the largest coarse step, from AC capacitance | at least 1.5 LSB | 1.7239 LSB | ff_hot | met |
| Fine-bank DNL magnitude without trim, fixed-seed mismatch | at most 0.5 LSB | 0.03028 LSB | tt sample 11 | met |
| Phase noise at 1 MHz offset, model estimate from ISF and .noise | at most -112 dBc/Hz | not built yet |  | not measured |
| Phase noise at 1 MHz offset at typical, stretch | at most -118 dBc/Hz | not built yet |  | not measured (stretch) |
| Enable to 0.4 Vpp differential at the start code, from a 1 mV imbalance | at most 200 ns | 148.42 ns | ss_cold coarse=48 | met |
| Settled differential swing at the start code | at most 0.8 Vpp | 0.76811 Vpp | ff_hot coarse=48 | met |
| Differential swing after the search | at least 0.8, at most 1 Vpp | 0.98105 Vpp | tt coarse=48 | met |
| Differential swing after the search, fixed-seed mismatch | at least 0.8, at most 1 Vpp | 0.95176 Vpp | tt coarse=32 sample 4 | met |
| Largest \|Vgs\|, \|Vgd\|, \|Vgb\| or \|Vds\| of any device from enable to the end of the search | at most 1.5 V | 1.4279 V | ff_hot coarse=48 | met |
| Enable to the end of the search | at most 1000 ns | 555.08 ns | ss_cold coarse=16 | met |
| Tail DAC Vds beyond Vdsat from enable, full-scale code, lowest tank impedance, minimum over the run | at least 100 mV | 125.3 mV | ss_cold | met |
| Total power after the search, coarse 32, buffer included | at most 6 mW | 5.5074 mW | tt coarse=32 | met |
| Frequency pushing magnitude at coarse 32, stretch | at most 20 MHz/V | 47.673 MHz/V | ss_cold | missed (stretch) |
| Largest model frequency error against transistor transients | at most 0.5 % | not built yet |  | not measured |
| Self-checking search bench, Icarus | at most 0 | not built yet |  | not measured |
| Outputs unknown after reset, Icarus | at most 0 | not built yet |  | not measured |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 ns | not built yet |  | not measured |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 ns | not built yet |  | not measured |
| Routing and DRC violations of the routed logic | at most 0 | not built yet |  | not measured |
| Differential swing at which the comparator trips, detector and comparator through the tank impedance | at least 0.8075, at most 0.8925 Vpp | 0.84419 Vpp | ff_hot | met |
| Trip swing under fixed-seed mismatch, mean within the window at 3 sigma | at least 0.8075, at most 0.8925 Vpp | 0.81475 Vpp | tt, 3sigma of 30 samples | met |
| Envelope settling to within 2% after a DAC code step | at most 10 ns | 5.5555 ns | ff_hot coarse=16 step=8 | met |
| Envelope overshoot after a DAC code step | at most 5 % | 3.2159 % | ff_hot coarse=0 step=11 | met |
| Swing at the judging edge against the settled swing after a DAC code step | at most 0.5 % | 0.049256 % | ff_hot coarse=16 step=8 | met |
| Largest device voltage through a direct band change after the search, coarse 63 to 0 | at most 1.5 V | 1.4213 V | ff_hot from=63 to=0 | met |
| Largest device voltage through a band change across two quarter boundaries, coarse 15 to 32 | at most 1.5 V | 1.4729 V | ff_hot from=15 to=32 | met |
| Differential swing after the search at the low-current end of each coarse quarter | at least 0.8, at most 1 Vpp | 0.87526 Vpp | ss_cold coarse=47 | met |
| Search ended by the comparator, not by running out of codes, low-current end of each coarse quarter | at most 0 | 0 | ss_cold coarse=15 | met |
| Enable to 0.4 Vpp differential at the start code, low-current end of each coarse eighth | at most 200 ns | 175.21 ns | ss_cold coarse=39 | met |
| Settled differential swing at the start code, high-current end of each coarse eighth | at most 0.8 Vpp | 0.7739 Vpp | ff_hot coarse=56 | met |

### CPU time of each bench

One run of each bench at one corner, single-threaded ngspice, on the design
of commit c2e69c3, which differs from the one above only in the NB series
resistor (200 ohm rather than 1 kohm). The search ran alone on the machine,
and the others ran up to nine at a time on eight cores, which adds a few
percent. With 1 kohm the retune run took about 20 CPU-minutes.

| Bench | Run | CPU time |
|---|---|---|
| search | tt, coarse 32 | 662 s |
| startup | tt, coarse 16 | 248 s |
| coverage | tt | 219 s |
| fine_step | tt | 41 s |
| fine_dnl | tt, per mismatch sample | 3 s |
| tail | ss_cold | 191 s |
| pushing | tt | 224 s |
| trip | tt | 21 s |
| step | ff_hot, coarse 0, code 8 to 9 | 266 s |
| retune | ff_hot, coarse 63 to 0 | 911 s |

The search takes 11.0 CPU-minutes on one thread, against the 8 minutes aimed
for. The design note "Whole-DCO transients too slow" gives the cause. The
whole `make test` took 58 minutes on eight cores in the run above, against the
30 minutes that CI aims at.

## Running it

The project needs the `signoff` command (the project's sign-off, on PATH), and
ngspice 45 with d_cosim and Icarus Verilog, xschem, Icarus Verilog and the IHP
SG13G2 kit under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is on
the list of open items in `signoff/pending`.

Set up a fresh machine and run the main job (the amplitude search at typical,
coarse 32, with its figures printed):

    python3 -m pip install numpy pytest && make sim

Run the tests (unit tests, the whole sign-off, then the open items):

    make test

`.ci/run` installs what the tests use and calls `make test`. `make` alone
builds the netlists, the compiled search logic and the stress probes into
`build/`, which is never committed.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (schematics and symbols) |
| spice/ | the level above (`dco`) and the coil model |
| rtl/ | the search logic |
| bench/ | ngspice benches, their post scripts and the measurement code |
| signoff/ | sign-off configuration, the locked limits and the open items |
| tests/ | unit tests and their cases |
| doc/ | the datasheet, design notes, the review table and one note per design failure |

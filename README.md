# DCO: class-C LC oscillator for a 2.4 GHz transmitter on IHP SG13G2

This is a digitally controlled LC oscillator for the transmitter of a low-power
2.4 GHz radio, built on IHP SG13G2 with sg13_lv devices at 1.2 V (1.08 to
1.32 V, -40 to 85 C). A cross-coupled NMOS pair runs in class C: its gates are
AC-coupled from the opposite drains and biased well below VDD, and a 10 pF tail
capacitor holds the source, so the pair conducts only near the voltage peaks.
A 4-bit binary current DAC sets the tail current, a 6-bit binary coarse bank and
a 63-unit thermometer fine array tune the tank, and a search in SystemVerilog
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

RESULTS_TABLE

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
| doc/ | design notes, the review table and one note per design failure |

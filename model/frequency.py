import math

import numpy as np

from bench.waveform import MeasureError, read_table

from . import circuit, spice

REFERENCE = 2.4e9       # AC frequency of the bank capacitances
SWEEP = (1.8e9, 3.2e9)  # coil admittance
BITS = 6


def coil_deck(points=281):
    return f"""
vct ct 0 0
xcoil p n ct coil
iac n p dc 0 ac 1
.ac lin {points} {SWEEP[0]:.6g} {SWEEP[1]:.6g}
.control
set wr_singlescale
set wr_vecnames
run
let zr = real(v(p)-v(n))
let zi = imag(v(p)-v(n))
wrdata coil.txt zr zi
.endc
"""


def coil_admittance(table):
    """Differential admittance of the coil alone against frequency, as a function."""
    frequency = table["frequency"]
    admittance = 1 / (table["zr"] + 1j * table["zi"])

    def at(f):
        if not SWEEP[0] <= f <= SWEEP[1]:
            raise MeasureError(f"{f:.4g} Hz lies outside the coil sweep")
        return np.interp(f, frequency, admittance.real) + 1j * np.interp(f, frequency, admittance.imag)
    return at


def bank_deck(name, instance, sources, rows, vdd):
    """AC admittance at REFERENCE of one bank between its tank nodes, which are held at VDD
    through 1 kH, for each row: the list of code sources driven high, the rest low."""
    lines = [instance, "vsup vdd 0 {vdd}", "lfeed_p vdd p 1k", "lfeed_n vdd n 1k", "iac n p dc 0 ac 1"]
    lines += [f"v{source} {source}_src 0 0\nr{source} {source}_src {source} 1k" for source in sources]
    lines += [f".ac lin 1 {REFERENCE:.6g} {REFERENCE:.6g}",
              ".control", "set wr_singlescale", "set wr_vecnames", "setplot new", "set keep = $curplot",
              f"let g = 0 * vector({len(rows)})", f"let b = 0 * vector({len(rows)})"]
    for row, high in enumerate(rows):
        lines += [f"alter v{source} dc = {vdd * (source in high):.6g}" for source in sources]
        lines += ["run", "set result = $curplot", "setplot $keep",
                  "let y = 1/({$result}.v(p)-{$result}.v(n))",
                  f"let g[{row}] = real(y)", f"let b[{row}] = imag(y)", "destroy $result"]
    lines += [f"wrdata {name}.txt g b", ".endc"]
    return "\n".join(lines) + "\n"


COARSE = [f"c{k}" for k in range(BITS - 1, -1, -1)]
FINE = [f"f{k}" for k in range(circuit.FINE_UNITS - 1, -1, -1)]


def coarse_deck(vdd):
    instance = f"xbank p n {' '.join(COARSE)} vdd 0 coarse_bank"
    rows = [[]] + [[f"c{k}"] for k in range(BITS)]
    return bank_deck("coarse", instance, COARSE, rows, vdd)


def fine_deck(vdd):
    instance = "xbank p n " + " ".join(FINE) + " vdd 0 fine_array"
    rows = [[]] + [[f"f{k}"] for k in range(circuit.FINE_UNITS)]
    return bank_deck("fine", instance, FINE, rows, vdd)


def steps(table, count):
    """Capacitance with every cell off and the step of each cell alone (F), from the rows."""
    omega = 2 * math.pi * REFERENCE
    susceptance = table["b"]
    if len(susceptance) != count + 1:
        raise MeasureError(f"{len(susceptance)} bank rows, not {count + 1}")
    capacitance = susceptance / omega
    return float(capacitance[0]), capacitance[1:] - capacitance[0]


def driven_deck(coarse, fine, code, swing, frequency, cycles=24, settle=12):
    """The DCO without its banks, its tank driven by an ideal differential sine of SWING volts
    peak to peak at FREQUENCY, for settle + cycles periods. The coil stays, so that the
    common mode of the tank moves as it does in oscillation; that moves the active blocks'
    capacitance by 10 fF at coarse 32. The source current is written for its fundamental."""
    period = 1 / frequency
    return (circuit.PARAMETERS + spice.circuit_without({"xcoarse", "xfine"}, "dco_active")
            + circuit.oscillator("oscillator_active", "dco_active") + f"""
vsup vdd 0 {{vdd}}
xo vdd p n oscillator_active coarse={coarse} fine={fine} code={code}
vdrive p n dc 0 sin(0 {swing / 2:.6g} {frequency:.9g})
.tran {period / 100:.4e} {(settle + cycles) * period:.6e} 0 {period / 100:.4e}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save p n vdrive#branch
run
let current = -vdrive#branch
wrdata driven.txt current
.endc
""")


def fundamental(table, swing, frequency, cycles=24):
    """Conductance and capacitance (S, F) that the driven circuit presents to the differential
    tank voltage, from the last CYCLES periods of the current."""
    time, current = table["time"], table["current"]
    period = 1 / frequency
    start = time[-1] - cycles * period
    if start <= 0:
        raise MeasureError("the driven run is shorter than its window")
    grid = np.linspace(start, start + cycles * period, cycles * 200, endpoint=False)
    sample = np.interp(grid, time, current)
    omega = 2 * math.pi * frequency
    amplitude = swing / 2
    in_phase = 2 * np.mean(sample * np.sin(omega * grid))
    quadrature = 2 * np.mean(sample * np.cos(omega * grid))
    return in_phase / amplitude, quadrature / (omega * amplitude)


def resonance(coil, capacitance):
    """Frequency at which the coil's susceptance cancels capacitance's."""
    def residual(f):
        return coil(f).imag + 2 * math.pi * f * capacitance
    low, high = SWEEP
    if residual(low) * residual(high) > 0:
        raise MeasureError(f"no resonance between {low:.3g} and {high:.3g} Hz")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if residual(low) * residual(middle) <= 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)

from bench.waveform import MeasureError, frequency, read_table, swing_pp, window

from . import circuit

STEP = 5e-12      # the trapezoidal rule runs 0.44% slow at 20 ps and 0.04% at 5 ps, at 2.4 GHz
SETTLE = 8e-9
SPAN = 7e-9


def deck(name, coarse, fine, code):
    """One oscillator kicked to near its settled swing; its tank voltage is written."""
    return circuit.PARAMETERS + circuit.oscillator() + f"""
vsup vdd 0 {{vdd}}
xosc vdd p n oscillator coarse={coarse} fine={fine} code={code}
bkick n p i = 1.0e-12/(50e-12*sqrt(2*pi))*exp(-0.5*((time-0.3e-9)/50e-12)^2)
.tran {STEP:.3g} {SETTLE + SPAN:.4g} 0 {STEP:.3g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save p n
run
let tank = v(p)-v(n)
wrdata {name}.txt tank
.endc
"""


SWING_MIN = 0.2   # Vpp; below it the tank is ringing down, not oscillating
DRIFT = 0.05      # largest change of swing between the halves of the span


def measure(path):
    """Frequency (Hz) and differential swing (Vpp) over the settled span, which must hold a
    steady oscillation."""
    table = read_table(path, ["time", "tank"])
    time, tank = window(table["time"], table["tank"], start=SETTLE, stop=SETTLE + SPAN)
    half = SETTLE + SPAN / 2
    first = swing_pp(*window(time, tank, stop=half))
    second = swing_pp(*window(time, tank, start=half))
    if min(first, second) < SWING_MIN or abs(second - first) > DRIFT * first:
        raise MeasureError(f"no steady oscillation: {first:.3f} then {second:.3f} Vpp")
    return frequency(time, tank, cycles_min=10), swing_pp(time, tank)

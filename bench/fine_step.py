"""Fine and coarse steps of the tank from the fine_step bench's admittance table."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from waveform import MeasureError, read_table, show

UNITS = 63
BITS = 6
COLUMNS = ("coarse", "fine", "unit", "g", "b", "coil_g", "coil_b", "freq")


def read_states(path):
    """Capacitance without the coil, per state, and the coil's inductance."""
    table = read_table(path, need=COLUMNS)
    freq = table["freq"]
    if np.any(freq <= 0) or np.ptp(freq) > 1e-9 * freq[0]:
        raise MeasureError(f"{path}: rows are not at one positive frequency")
    omega = 2 * math.pi * freq[0]
    capacitance = (table["b"] - table["coil_b"]) / omega
    coil = 1 / (table["coil_g"] + 1j * table["coil_b"])
    inductance = coil.imag / omega
    if np.any(inductance <= 0) or np.ptp(inductance) > 1e-6 * inductance[0]:
        raise MeasureError(f"{path}: the coil's inductance is not positive and equal in every row")

    def row(coarse, fine, unit=-1):
        hits = np.nonzero((table["coarse"] == coarse) & (table["fine"] == fine) & (table["unit"] == unit))[0]
        if len(hits) != 1:
            raise MeasureError(f"{path}: {len(hits)} rows for coarse {coarse} fine {fine} unit {unit}, not 1")
        return capacitance[hits[0]]

    low = row(0, 0)
    units = np.array([row(0, 1, k) for k in range(UNITS)]) - low
    bits = np.array([row(2**j, 0) for j in range(BITS)]) - low
    high = row(2**BITS - 1, UNITS)
    return dict(low=low, high=high, units=units, bits=bits, inductance=float(inductance[0]))


def largest_coarse_step(bits):
    """Largest C(k+1) - C(k) over the coarse codes, from the bit steps."""
    weights = np.array([[(code >> j) & 1 for j in range(len(bits))] for code in range(2**len(bits))])
    capacitance = weights @ bits
    return float(np.max(np.diff(capacitance)))


def figures(states):
    low = states["low"]
    if low <= 0:
        raise MeasureError(f"C(coarse 0, fine 0) is {low:.4g} F")
    coarse_step = largest_coarse_step(states["bits"])
    if coarse_step <= 0:
        raise MeasureError(f"the largest coarse step is {coarse_step:.4g} F")
    top = 1 / (2 * math.pi * math.sqrt(states["inductance"] * low))
    return {
        "step_khz": top / 2 * np.max(states["units"]) / low / 1e3,
        "range_coarse_lsb": float(np.sum(states["units"]) / coarse_step),
        "c_low_pf": low * 1e12,
        "c_high_pf": states["high"] * 1e12,
        "unit_ff": float(np.mean(states["units"]) * 1e15),
        "coarse_step_ff": coarse_step * 1e15,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    for name, value in figures(read_states(Path(folder) / "fine_step.txt")).items():
        show(name, value)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"fine_step: {error}", file=sys.stderr)
        sys.exit(1)

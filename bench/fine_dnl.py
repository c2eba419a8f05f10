"""Fine-array DNL from the fine_dnl bench's admittance table."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from waveform import MeasureError, read_table, show

UNITS = 63


def unit_steps(path):
    """Capacitance step of each unit turned on alone, in order of F index."""
    table = read_table(path, need=("unit", "b", "freq"))
    freq = table["freq"]
    if np.any(freq <= 0) or np.ptp(freq) > 1e-9 * freq[0]:
        raise MeasureError(f"{path}: rows are not at one positive frequency")
    capacitance = table["b"] / (2 * math.pi * freq[0])
    units = table["unit"]
    expected = np.arange(-1, UNITS)
    if len(units) != len(expected) or np.any(np.sort(units) != expected):
        raise MeasureError(f"{path}: rows are not exactly all off and each of the {UNITS} units alone")
    order = np.argsort(units)
    capacitance = capacitance[order]
    return capacitance[1:] - capacitance[0]


def dnl(steps):
    """Largest |step / mean step - 1|."""
    mean = float(np.mean(steps))
    if not mean > 0:
        raise MeasureError(f"the mean unit step is {mean:.4g} F")
    return float(np.max(np.abs(steps / mean - 1)))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    steps = unit_steps(Path(folder) / "fine_dnl.txt")
    show("dnl_lsb", dnl(steps))
    show("unit_ff", float(np.mean(steps)) * 1e15)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"fine_dnl: {error}", file=sys.stderr)
        sys.exit(1)

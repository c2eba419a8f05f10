import math

import numpy as np

from bench.waveform import MeasureError

from .isf import cycle_average
from .noise import device_name, device_totals, read_raw


def densities(folder, count, labels=("low", "carrier")):
    """Per device, the squared short-circuit noise current (A^2/Hz) at each bias point,
    for each analysis frequency."""
    table = {}
    for label in labels:
        for index in range(count):
            for vector, value in device_totals(read_raw(folder / f"noise_{index}_{label}.raw")).items():
                name = device_name(vector)
                rows = table.setdefault(name, {}).setdefault(label, np.zeros(count))
                rows[index] += value * value
    for name, rows in table.items():
        if set(rows) != set(labels):
            raise MeasureError(f"{name} is missing from a noise run")
    return table


def contributions(phases, sensitivity, table, signs=None):
    """Phase-noise numerator of each device (rad^2/s^2 per Hz): the cyclostationary white part
    weighted by the ISF squared, and the baseband part through the ISF's mean. A device with
    no sign along the cycle (.noise gives magnitudes only) has its baseband samples added as
    if all in phase, an upper bound."""
    parts = {}
    for name, rows in table.items():
        white = cycle_average(phases, sensitivity ** 2 * rows["carrier"])
        amplitude = np.sqrt(rows["low"])
        if signs is not None and name in signs:
            baseband = cycle_average(phases, sensitivity * np.sign(signs[name]) * amplitude) ** 2
        else:
            baseband = cycle_average(phases, np.abs(sensitivity) * amplitude) ** 2
        parts[name] = (white, baseband)
    return parts


BOLTZMANN = 1.380649e-23


def coil_part(phases, sensitivity, conductance, temperature):
    """The coil's loss, which the frozen runs leave out with the coil: 4kT Re(Y) of the coil
    at the carrier, stationary. Its baseband noise only circulates through the coil, which
    shorts the tank there, so it adds no baseband part."""
    density = 4 * BOLTZMANN * (temperature + 273.15) * conductance
    return cycle_average(phases, sensitivity ** 2 * density), 0.0


def ssb(numerator, offset):
    """L(offset) in dBc/Hz from the summed numerator."""
    if numerator <= 0:
        raise MeasureError("no noise to estimate from")
    return 10 * math.log10(numerator / (2 * (2 * math.pi * offset) ** 2))

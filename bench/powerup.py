import numpy as np

from search import NEED, measure
from waveform import MeasureError, logic_edge, post


def measure_powerup(table):
    time, supply = table["time"], table["v(vdd)"]
    final = supply[-1]
    if supply[0] > 0.01 * final:
        raise MeasureError(f"VDD starts at {supply[0]:.3g} V, not from 0 V")
    up = time[np.argmax(supply >= final * (1 - 1e-6))]
    enable = logic_edge(time, table["v(en)"], "EN")
    if enable < up:
        raise MeasureError(f"EN rises {(up - enable) * 1e9:.4g} ns before VDD is up")
    return {"ramp_ns": up * 1e9, "wait_ns": (enable - up) * 1e9, **measure(table)}


if __name__ == "__main__":
    post("powerup", "powerup.txt", NEED + ["v(vdd)"], measure_powerup)

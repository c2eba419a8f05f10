import numpy as np

from waveform import logic_edge, post, window

UNITS = ["unit0", "unit1", "unit2", "unit3"]  # Vds - Vdsat of the DAC's bit devices


def measure(table):
    time = table["time"]
    enable = logic_edge(time, table["v(en)"], "EN")
    t, *margins = window(time, *(table[name] for name in UNITS), start=enable)
    return {"margin_mv": 1e3 * min(float(np.min(margin)) for margin in margins)}


if __name__ == "__main__":
    post("tail", "tail.txt", ["time", "v(en)", *UNITS], measure)

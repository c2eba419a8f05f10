import numpy as np

from waveform import MeasureError, post, window

START, STOP = 100e-9, 190e-9  # the bias nodes have left the operating point by then


def measure(table):
    time = table["time"]
    if np.max(table["v(en)"]) > 0.1:
        raise MeasureError("EN rose during the run")
    t, pin, vth = window(time, table["ipin"], table["ivth"], start=START, stop=STOP)
    span = t[-1] - t[0]
    return {
        "idle_ua": np.trapezoid(pin, t) / span * 1e6,
        "vth_ua": np.trapezoid(vth, t) / span * 1e6,
    }


if __name__ == "__main__":
    post("idle", "idle.txt", ["time", "v(en)", "ipin", "ivth"], measure)

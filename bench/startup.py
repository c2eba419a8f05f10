import numpy as np

from waveform import MeasureError, envelope, logic_edge, post, swing_pp, window

START_VPP = 0.4
SPAN = 20e-9  # settled swing over the last part of the run


def measure(table):
    time = table["time"]
    enable = logic_edge(time, table["v(en)"], "EN")
    tank = table["v(outp)"] - table["v(outn)"]
    times, swings = envelope(time, tank)
    reached = np.nonzero(swings >= START_VPP)[0]
    if len(reached) == 0:
        raise MeasureError(f"the swing never reached {START_VPP} Vpp")
    t, settled = window(time, tank, start=time[-1] - SPAN)
    return {
        "t_start_ns": (times[reached[0]] - enable) * 1e9,
        "swing_vpp": swing_pp(t, settled),
    }


if __name__ == "__main__":
    post("startup", "startup.txt", ["time", "v(outp)", "v(outn)", "v(en)"], measure)

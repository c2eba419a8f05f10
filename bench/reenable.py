import numpy as np

from waveform import MeasureError, crossings, envelope, post, swing_pp, window

START_VPP = 0.4
SETTLE = 5e-9
SPAN = 20e-9


def measure(table):
    time = table["time"]
    high = float(np.max(table["v(en)"]))
    rises = crossings(time, table["v(en)"], 0.5 * high, "rise")
    falls = crossings(time, table["v(en)"], 0.5 * high, "fall")
    if len(rises) != 2 or len(falls) != 1:
        raise MeasureError(f"EN has {len(rises)} rising and {len(falls)} falling edges, not 2 and 1")
    tank = table["v(outp)"] - table["v(outn)"]
    done_rises = crossings(time, table["v(done)"], 0.5 * high, "rise")
    figures = {}
    for run, (enable, stop) in enumerate(zip(rises, [falls[0], time[-1]]), start=1):
        t, v = window(time, tank, start=enable, stop=stop)
        times, swings = envelope(t, v)
        reached = np.nonzero(swings >= START_VPP)[0]
        if len(reached) == 0:
            raise MeasureError(f"run {run}: the swing never reached {START_VPP} Vpp")
        done = done_rises[(done_rises > enable) & (done_rises < stop)]
        if len(done) != 1:
            raise MeasureError(f"run {run}: DONE rose {len(done)} times, not once")
        t, v = window(time, tank, start=done[0] + SETTLE, stop=done[0] + SETTLE + SPAN)
        figures[f"t_start{run}_ns"] = (times[reached[0]] - enable) * 1e9
        figures[f"t_done{run}_ns"] = (done[0] - enable) * 1e9
        figures[f"swing{run}_vpp"] = swing_pp(t, v)
        figures[f"saturated{run}"] = int(np.interp(done[0] + SETTLE, time, table["v(sat)"]) > 0.5 * high)
    return figures


if __name__ == "__main__":
    post("reenable", "reenable.txt", ["time", "v(outp)", "v(outn)", "v(done)", "v(sat)", "v(en)"], measure)

import numpy as np

from waveform import MeasureError, crossings, frequency, logic_edge, post, swing_pp, window

SETTLE = 5e-9    # after done; the last code was set a clock earlier
SPAN = 20e-9     # window of the settled figures
NEED = ["time", "v(outp)", "v(outn)", "v(bufp)", "v(bufn)", "v(done)", "v(sat)", "v(en)", "psup",
        "v(da3)", "v(da2)", "v(da1)", "v(da0)"]


def measure(table):
    time = table["time"]
    high = table["v(en)"][-1]
    enable = logic_edge(time, table["v(en)"], "EN")
    done = crossings(time, table["v(done)"], 0.5 * high, "rise")
    if len(done) == 0:
        raise MeasureError("the search never finished (done stayed low)")
    start = done[0] + SETTLE
    t, outp, outn, bufp, bufn, power = window(time, table["v(outp)"], table["v(outn)"], table["v(bufp)"],
                                              table["v(bufn)"], table["psup"], start=start, stop=start + SPAN)
    tank = outp - outn
    return {
        "t_done_ns": (done[0] - enable) * 1e9,
        "swing_vpp": swing_pp(t, tank),
        "fout_ghz": frequency(t, tank) * 1e-9,
        "out_swing_pct": 100 * min(swing_pp(t, bufp, refine=False), swing_pp(t, bufn, refine=False)) / high,
        "power_mw": np.trapezoid(power, t) / (t[-1] - t[0]) * 1e3,
        "code": sum(int(table[f"v(da{bit})"][-1] > 0.5 * high) << bit for bit in range(4)),
        "saturated": int(table["v(sat)"][-1] > 0.5 * high),
    }


if __name__ == "__main__":
    post("search", "search.txt", NEED, measure)

import numpy as np

from waveform import MeasureError, crossings, envelope, post

BEFORE = 30e-9     # settled swing before the step
AFTER = 50e-9      # settled swing at the end of the run
BAND = 0.02        # settling band, share of the settled swing


def measure(table):
    time = table["time"]
    code_edges = crossings(time, table["v(da0)"], 0.5 * max(table["v(clk)"]), "both")
    if len(code_edges) != 1:
        raise MeasureError(f"the code's lowest bit moved {len(code_edges)} times, not once")
    step = code_edges[0]
    judge = crossings(time, table["v(clk)"], 0.5 * max(table["v(clk)"]), "fall")
    judge = judge[judge > step]
    if len(judge) == 0:
        raise MeasureError("no falling clock edge after the step")
    times, swings = envelope(time, table["v(outp)"] - table["v(outn)"])
    before = swings[(times > step - BEFORE) & (times < step)]
    final = swings[times > time[-1] - AFTER]
    after = times > step
    if len(before) < 10 or len(final) < 10 or time[-1] - step < 2 * AFTER:
        raise MeasureError("the run is too short around the step")
    start, end = before.mean(), final.mean()
    if abs(end - start) < 0.01 * end:
        raise MeasureError(f"the swing moved by {100 * (end - start) / end:.2g}% only")
    outside = np.nonzero(after & (np.abs(swings - end) > BAND * end))[0]
    settle = times[outside[-1]] - step if len(outside) else 0.0
    peak = swings[after].max() if end > start else swings[after].min()
    return {
        "settle_ns": settle * 1e9,
        "overshoot_pct": max(0.0, 100 * (peak - end) / (end - start)),
        "judge_error_pct": 100 * abs(np.interp(judge[0], times, swings) - end) / end,
        "swing_before_vpp": start,
        "swing_after_vpp": end,
    }


if __name__ == "__main__":
    post("step", "step.txt", ["time", "v(outp)", "v(outn)", "v(da0)", "v(clk)"], measure)

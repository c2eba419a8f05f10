import numpy as np

from waveform import MeasureError, crossings, post, swing_pp, window

DECISIONS = 10  # swing levels in the staircase of bench/trip.sp
SPAN = 5e-9  # swing taken over the last cycles before each judging edge
SETTLE = 5e-9  # ABOVE read this long after the judging edge


def decisions(table):
    """Swing before each falling clock edge and the ABOVE level after it."""
    time = table["time"]
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    vdd = float(np.median(table["v(vdd)"]))
    edges = crossings(time, table["v(clk)"], 0.5 * vdd, "fall")
    edges = edges[(edges > SPAN) & (edges + SETTLE <= time[-1])]
    if len(edges) != DECISIONS:
        raise MeasureError(f"{len(edges)} judged clock edges, not {DECISIONS}: the run is cut short or the clock is wrong")

    tank = table["v(outp)"] - table["v(outn)"]
    swings, above = [], []
    for edge in edges:
        t, v = window(time, tank, start=edge - SPAN, stop=edge)
        swings.append(swing_pp(t, v))
        level = np.interp(edge + SETTLE, time, table["v(above)"]) / vdd
        if 0.2 < level < 0.8:
            raise MeasureError(f"ABOVE is undecided ({level:.2f} of VDD) {SETTLE * 1e9:.0f} ns after the edge at {edge * 1e9:.1f} ns")
        above.append(level >= 0.8)
    return np.array(swings), np.array(above)


def measure(table):
    swings, above = decisions(table)
    if np.any(np.diff(swings) <= 0):
        raise MeasureError("the swing does not rise from one judged edge to the next")
    if not above.any():
        raise MeasureError(f"ABOVE never went high, up to {swings[-1]:.4f} Vpp")
    first = int(np.argmax(above))
    if first == 0:
        raise MeasureError(f"ABOVE was already high at {swings[0]:.4f} Vpp, the lowest swing")

    # The threshold lies between the last swing judged below and the first judged above.
    return {"trip_vpp": 0.5 * (swings[first - 1] + swings[first])}


if __name__ == "__main__":
    post("trip", "trip.txt", ["time", "v(outp)", "v(outn)", "v(clk)", "v(above)", "v(vdd)"], measure)

import numpy as np

from staircase import pk_ref_before
from waveform import MeasureError, crossings, post, swing_pp, window

SEARCH_FROM = 60e-9  # the first judging edge of the successive approximation
DECISIONS = 7  # judged edges from there on, the last one on a level within 1 mV of the threshold
SPAN = 5e-9  # swing taken over the last cycles before each judging edge
SETTLE = 5e-9  # ABOVE read this long after the judging edge
RESOLUTION = 0.004  # Vpp, widest bracket accepted around the threshold


def judged_edges(table):
    """The falling clock edges of the successive approximation."""
    time = table["time"]
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    vdd = float(np.median(table["v(vdd)"]))
    edges = crossings(time, table["v(clk)"], 0.5 * vdd, "fall")
    edges = edges[(edges > SEARCH_FROM) & (edges + SETTLE <= time[-1])]
    if len(edges) != DECISIONS:
        raise MeasureError(f"{len(edges)} judged clock edges, not {DECISIONS}: the run is cut short or the clock is wrong")
    return edges


def decisions(table):
    """Swing before each judged falling clock edge and the ABOVE level after it."""
    time = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    edges = judged_edges(table)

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
    if above.all():
        raise MeasureError(f"ABOVE was high at every level, down to {swings.min():.4f} Vpp")
    if not above.any():
        raise MeasureError(f"ABOVE never went high, up to {swings.max():.4f} Vpp")

    # The threshold lies between the highest swing judged below and the lowest judged above.
    below, over = swings[~above].max(), swings[above].min()
    if abs(over - below) > RESOLUTION:
        raise MeasureError(f"the threshold is bracketed by {below:.4f} and {over:.4f} Vpp, wider than {RESOLUTION * 1e3:.0f} mV")
    return {"trip_vpp": 0.5 * (below + over), "bracket_mv": (over - below) * 1e3}


def pk_ref_at_trip(table):
    """PK minus REF in mV at the threshold, from the two edges of the final bracket, each taken as
    the staircase bench takes it before a judging edge. The trip swing is the bracket's middle, so
    PK minus REF there is the mean of the two."""
    swings, above = decisions(table)
    if above.all() or not above.any():
        raise MeasureError("ABOVE did not bracket the threshold")
    edges = judged_edges(table)
    tank = table["v(outp)"] - table["v(outn)"]
    difference = table["v(pk)"] - table["v(ref)"]
    below = np.flatnonzero(~above)[np.argmax(swings[~above])]
    over = np.flatnonzero(above)[np.argmin(swings[above])]
    ends = [pk_ref_before(table["time"], tank, difference, edges[index]) for index in (below, over)]
    return 1e3 * 0.5 * (ends[0] + ends[1])


def figures(table):
    return measure(table) | {"pkref_trip_mv": pk_ref_at_trip(table)}


if __name__ == "__main__":
    post("trip", "trip.txt", ["time", "v(outp)", "v(outn)", "v(clk)", "v(above)", "v(vdd)", "v(pk)", "v(ref)"], figures)

import numpy as np

from waveform import MeasureError, crossings, post, swing_pp, window

START = 8  # START_CODE of the search logic
TOP = 15  # highest DAC code
SPAN = 5e-9  # swing over the last cycles before each judging edge, as the trip testbench takes it
PK_SPAN = 2e-9  # PK minus REF over the whole tank cycles in this window before each judging edge
SETTLE = 5e-9  # ABOVE read this long after each judging edge, as the trip testbench reads it
NEED = ["time", "v(outp)", "v(outn)", "v(xdut.pk)", "v(xdut.ref)", "v(clk)", "v(en)", "v(above)",
        "v(da3)", "v(da2)", "v(da1)", "v(da0)", "v(code_last)"]


def pk_ref_before(time, tank, difference, edge, span=PK_SPAN):
    """Mean of difference over the whole tank cycles between edge - span and edge. Whole cycles
    cancel the ripple at twice the tank frequency that the peak detector leaves on PK."""
    t, v, d = window(time, tank, difference, start=edge - span, stop=edge)
    rises = crossings(t, v, 0.0, "rise")
    if len(rises) < 2:
        raise MeasureError(f"fewer than two tank cycles in the {span * 1e9:.0f} ns before the edge at {edge * 1e9:.1f} ns")
    first, last = rises[0], rises[-1]
    inside = (t > first) & (t < last)
    grid = np.concatenate([[first], t[inside], [last]])
    values = np.concatenate([[np.interp(first, t, d)], d[inside], [np.interp(last, t, d)]])
    return float(np.trapezoid(values, grid) / (last - first))


def judging_edges(table):
    """The code judged at each falling clock edge that the search logic reads, in order: the start
    code at the last edge before the first step, every later code at the first edge after its step."""
    time = table["time"]
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    high = table["v(en)"][-1]
    if high < 0.5 * table["v(clk)"].max():
        raise MeasureError("EN is low at the end of the run")

    last = table["v(code_last)"]
    if np.ptp(last) > 1e-6 or abs(last[0] - round(last[0])) > 1e-6:
        raise MeasureError("the highest code of the run is not one whole constant")
    last = int(round(last[0]))
    if not START < last <= TOP:
        raise MeasureError(f"the highest code {last} is not above the start code {START} and at most {TOP}")

    code = sum((table[f"v(da{bit})"] > 0.5 * high).astype(int) << bit for bit in range(4))
    if code[0] != START:
        raise MeasureError(f"the run starts at code {code[0]}, not {START}")
    if code.max() > last:
        raise MeasureError(f"the code reaches {code.max()}, above the highest code {last}")
    changes = np.nonzero(np.diff(code))[0]
    if np.any(code[changes + 1] - code[changes] != 1):
        raise MeasureError("the code moves by other than one step up")
    steps = time[changes + 1]
    falls = crossings(time, table["v(clk)"], 0.5 * high, "fall")

    if len(steps) == 0:
        raise MeasureError(f"the code never leaves {START}")
    before = falls[falls < steps[0]]
    if len(before) == 0:
        raise MeasureError("no falling clock edge before the first step")
    edges = [before[-1]]
    for number, at in enumerate(steps):
        until = steps[number + 1] if number + 1 < len(steps) else np.inf
        found = falls[(falls > at) & (falls < until)]
        if len(found) == 0:
            break
        if np.isfinite(until) and len(found) != 1:
            raise MeasureError(f"{len(found)} falling clock edges on code {START + number + 1}, not one")
        edges.append(found[0])
    if len(edges) < last - START + 1:
        raise MeasureError(f"{len(edges)} judging edges for the {last - START + 1} codes {START} to {last}: the run is cut short")
    if np.interp(edges[0], time, table["v(en)"]) < 0.5 * high:
        raise MeasureError("EN is low at the first judging edge")
    return np.arange(START, START + len(edges)), np.array(edges)


def measure(table):
    codes, edges = judging_edges(table)
    time = table["time"]
    tank = table["v(outp)"] - table["v(outn)"]
    difference = table["v(xdut.pk)"] - table["v(xdut.ref)"]
    high = table["v(en)"][-1]
    if edges[-1] + SETTLE > time[-1]:
        raise MeasureError(f"the run ends {(time[-1] - edges[-1]) * 1e9:.1f} ns after the last judging edge, before ABOVE is read")
    figures = {}
    for code, edge in zip(codes, edges):
        t, v = window(time, tank, start=edge - SPAN, stop=edge)
        figures[f"swing_code{code}_vpp"] = swing_pp(t, v)
        figures[f"pkref_code{code}_mv"] = 1e3 * pk_ref_before(time, tank, difference, edge)
        level = np.interp(edge + SETTLE, time, table["v(above)"]) / high
        if 0.2 < level < 0.8:
            raise MeasureError(f"ABOVE is undecided ({level:.2f} of VDD) after the edge at {edge * 1e9:.1f} ns")
        figures[f"above_code{code}"] = int(level >= 0.8)
    return figures


if __name__ == "__main__":
    post("staircase", "staircase.txt", NEED, measure)

import numpy as np

from waveform import MeasureError, logic_edge, post, window

STOP = 300e-9  # the deck's tstop, so that a run cut short fails
DRAINS = [f"v(xdut.xdac.x{bit})" for bit in range(4)]  # drain of each bit device
VDSATS = [f"vdsat{bit}" for bit in range(4)]  # Vdsat of its replica at the same gate and drain
COLUMNS = ["time", "v(en)", "v(xdut.tail)", "v(xdut.nb)", *DRAINS, *VDSATS]


def measure(table):
    time = table["time"]
    enable = logic_edge(time, table["v(en)"], "EN")
    _, tail, *columns = window(time, table["v(xdut.tail)"], *(table[name] for name in DRAINS + VDSATS),
                               start=enable, stop=STOP)
    drains, vdsats = columns[:4], columns[4:]

    # A replica without gate drive or a swapped column shows as a Vdsat that is not positive,
    # or as a drain above the tail, which a bit with its tail switch on never reaches.
    for bit, (drain, vdsat) in enumerate(zip(drains, vdsats)):
        if np.min(vdsat) <= 0:
            raise MeasureError(f"replica {bit} has a Vdsat of {np.min(vdsat):.3g} V")
        if np.max(drain - tail) > 0.05:
            raise MeasureError(f"X{bit} rises {np.max(drain - tail):.3g} V above TAIL")

    margins = [np.min(drain - vdsat) for drain, vdsat in zip(drains, vdsats)]
    drops = [np.max(tail - drain) for drain in drains]
    return {"margin_mv": 1e3 * float(min(margins)), "switch_drop_mv": 1e3 * float(max(drops))}


if __name__ == "__main__":
    post("tail", "tail.txt", COLUMNS, measure)

import numpy as np

from retune import band_change
from waveform import MeasureError, logic_edge, post

FINAL = 20e-9    # NB taken as settled over the end of the run


def measure(table):
    time = table["time"]
    band = logic_edge(time, table["v(band)"], "band change")
    if band - time[0] < 20e-9 or time[-1] - band < 2 * FINAL:
        raise MeasureError("the run is too short around the band change")
    figures = band_change(time, table["v(outp)"] - table["v(outn)"], time[0], band)
    bias = table["v(xdut.nb)"]
    before = bias[time < band].mean()
    final = bias[time > time[-1] - FINAL].mean()
    after = bias[time > band]
    # the excursion beyond the final NB, in the direction NB moves
    figures["nb_overshoot_mv"] = 1e3 * ((after.max() - final) if final >= before else (final - after.min()))
    return figures


if __name__ == "__main__":
    post("retune_forced", "retune_forced.txt", ["time", "v(outp)", "v(outn)", "v(band)", "v(xdut.nb)"], measure)

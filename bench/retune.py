from waveform import MeasureError, envelope, logic_edge, post

SETTLED = 0.5    # last share of each band's interval taken as settled


def band_change(time, tank, start, band):
    """Settled swings before and after the change, which falls at band, and the largest swing after it."""
    times, swings = envelope(time, tank)
    figures = {}
    for name, begin, stop in (("swing_from_vpp", start, band), ("swing_to_vpp", band, time[-1])):
        part = swings[(times > begin + SETTLED * (stop - begin)) & (times < stop)]
        if len(part) < 10:
            raise MeasureError(f"too few cycles for {name}")
        figures[name] = part.mean()
    after = swings[times > band]
    if len(after) < 10:
        raise MeasureError("too few cycles after the band change")
    figures["swing_peak_vpp"] = after.max()
    return figures


def measure(table):
    time = table["time"]
    done = logic_edge(time, table["v(done)"], "done")
    band = logic_edge(time, table["v(band)"], "band change")
    if not done < band:
        raise MeasureError("the band change is not after the search")
    return band_change(time, table["v(outp)"] - table["v(outn)"], done, band)


if __name__ == "__main__":
    post("retune", "retune.txt", ["time", "v(outp)", "v(outn)", "v(done)", "v(en)", "v(band)"], measure)

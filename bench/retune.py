from waveform import MeasureError, envelope, logic_edge, post


def measure(table):
    time = table["time"]
    done = logic_edge(time, table["v(done)"], "done")
    bands = (logic_edge(time, table["v(c5)"], "C5", "fall"), logic_edge(time, table["v(c4)"], "C4", "fall"))
    if not done < bands[0] < bands[1]:
        raise MeasureError("the band changes are not after the search, 48 to 16 and then 16 to 0")
    times, swings = envelope(time, table["v(outp)"] - table["v(outn)"])
    figures = {}
    for name, start, stop in (("swing_48_vpp", done, bands[0]), ("swing_16_vpp", bands[0], bands[1]),
                              ("swing_0_vpp", bands[1], time[-1])):
        part = swings[(times > start + 0.5 * (stop - start)) & (times < stop)]
        if len(part) < 10:
            raise MeasureError(f"too few cycles for {name}")
        figures[name] = part.mean()
    return figures


if __name__ == "__main__":
    post("retune", "retune.txt", ["time", "v(outp)", "v(outn)", "v(done)", "v(en)", "v(c5)", "v(c4)"], measure)

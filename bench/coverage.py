from waveform import frequency, post, window

SPAN = 30e-9  # settled part at the end of each run


def settled_frequency(table):
    time = table["time"]
    t, tank = window(time, table["v(outp)"] - table["v(outn)"], start=time[-1] - SPAN)
    return frequency(t, tank)


def measure(low, high):
    return {"f_low_ghz": settled_frequency(low) * 1e-9, "f_high_ghz": settled_frequency(high) * 1e-9}


if __name__ == "__main__":
    post("coverage", ["coverage_low.txt", "coverage_high.txt"], ["time", "v(outp)", "v(outn)"], measure)

from waveform import MeasureError, frequency, post, window

SPAN = 40e-9  # settled part at the end of each run


def settled(table):
    time = table["time"]
    t, tank, supply = window(time, table["v(outp)"] - table["v(outn)"], table["v(vdd)"], start=time[-1] - SPAN)
    return frequency(t, tank), supply.mean()


def measure(low, high):
    f_low, v_low = settled(low)
    f_high, v_high = settled(high)
    if v_high - v_low < 1e-3:
        raise MeasureError(f"the supply moved by {1e3 * (v_high - v_low):.3g} mV between the runs")
    return {"mhz_per_v": abs(f_high - f_low) / (v_high - v_low) * 1e-6}


if __name__ == "__main__":
    post("pushing", ["pushing_low.txt", "pushing_high.txt"], ["time", "v(outp)", "v(outn)", "v(vdd)"], measure)

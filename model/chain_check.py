"""The model's bias-chain term for one device against a direct reading of the same thing.

Model: the device's share of .noise of sum K_x i_x on the bias block and DAC at their DC point
(model/sensitivity.py). Direct: a transient of the oscillator with a small DC current beside
the device (between its drain and source), which gives df/dI for that very current, times
the device's own drain-current noise at its bias, from .noise of the device alone:

    L = (df/dI)^2 S_I / (2 fm^2)

The two agree only if the lines' sensitivities, the short-circuit currents and their
correlation are all read right. Run: python3 -m model.chain_check (signoff's environment).
"""

import math
import re
import sys
from pathlib import Path

from bench.waveform import MeasureError, read_table

from . import sensitivity, spice
from .noise import read_raw

DEVICE = "xm3"          # the PB diode, the largest bias-chain term at coarse 32
NODE = "xbias.pb"       # its drain, in the DCO; its source is VDD
BESIDE = 0.2e-6         # a quarter of a percent of its 83 uA: well inside the linear range
LINES = ("nb", "vg", "ibd")   # the lines PB reaches; with NB held, none of it reaches TAIL
OFFSET = 1e6


def geometry(netlist_text, device=DEVICE):
    """Model and instance parameters of a device of the bias block, from the netlist."""
    inside = re.search(r"^\.subckt bias .*?^\.ends", netlist_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not inside:
        raise MeasureError("no bias subcircuit in the netlist")
    line = re.search(rf"^{device}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$", inside.group(0),
                     re.MULTILINE | re.IGNORECASE)
    if not line:
        raise MeasureError(f"no {device} in the bias subcircuit")
    return line.group(5), line.group(6)


def expanded(path):
    """A netlist's text with its .include lines replaced by the files they name."""
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            lines.append(expanded(Path(words[1]) if Path(words[1]).is_absolute() else path.parent / words[1]))
        else:
            lines.append(line)
    return "\n".join(lines)


def lone_deck(model, parameters, gate, drain):
    """The device alone with its gate and drain held at their voltages, source and bulk at
    VDD; .noise of its drain current."""
    return (f"vsup vdd 0 {{vdd}}\nvgate g 0 {gate:.9g}\nvdrain d 0 {drain:.9g}\n"
            f"xlone sense g vdd vdd {model} {parameters}\nvsense sense d 0\n"
            "bout out 0 v = i(vsense)\nvin in 0 0 ac 1\nrin in 0 1k\n"
            ".control\nset num_threads=1\nset filetype=ascii\n"
            f"noise v(out) vin lin 2 {OFFSET:.9g} {OFFSET * 1.0001:.9g} 1\n"
            "setplot noise1\nwrite lone.raw\n.endc\n")


def level_deck(coarse, code, level):
    """The bias block and DAC at their DC point, as in the model; writes the drain's voltage."""
    return "\n".join(sensitivity.chain_circuit(coarse, code, level) + [
        ".control", "set wr_singlescale", "set wr_vecnames", "op", f"wrdata level.txt v({NODE})", ".endc"]) + "\n"


def check(setting, coarse, code, fine=32):
    """Both figures in dBc/Hz at 1 MHz, and the sensitivities read on the way."""
    lines = {line: sensitivity.LINES[line] for line in LINES}
    body, steps = sensitivity.deck(coarse, fine, code, lines, extra=[("beside", NODE, BESIDE)])
    spice.run(setting, "sensitivity", body, "oscillators with a current into each line and beside the device")
    slopes, _, level, _ = sensitivity.measure(setting.folder / "sensitivity.txt", steps)

    model_slopes = {line: slopes.get(line, 0.0) for line in sensitivity.ALL_LINES}
    spice.run(setting, "chain", sensitivity.noise_deck(coarse, code, level, model_slopes, {"low": OFFSET}),
              "bias chain noise through the sensitivities")
    term = sensitivity.chain_noise(setting.folder, "low").get(f"xbias.{DEVICE}")
    if term is None:
        raise MeasureError(f"xbias.{DEVICE} is missing from the chain noise")
    modelled = 10 * math.log10(term / (2 * OFFSET ** 2))

    spice.run(setting, "level", level_deck(coarse, code, level), "the DC point")
    voltage = float(read_table(setting.folder / "level.txt", [f"v({NODE})"])[f"v({NODE})"][0])
    model, parameters = geometry(expanded(setting.netlist))
    spice.run(setting, "lone", lone_deck(model, parameters, voltage, voltage), "the device alone")
    values = read_raw(setting.folder / "lone.raw")
    density = values.get("onoise_spectrum")
    if density is None:
        raise MeasureError("no output noise in the lone device's run")
    # a current into PB is a current out of the device's drain node, beside it
    direct = 10 * math.log10(slopes["beside"] ** 2 * density ** 2 / (2 * OFFSET ** 2))
    return modelled, direct, slopes


def main():
    try:
        setting = spice.Setting()
        modelled, direct, slopes = check(setting, 32, 10)
    except (MeasureError, spice.SimulationError) as error:
        sys.exit(f"chain check: {error}")
    print(f"sensitivity to a current beside xbias.{DEVICE}: {slopes['beside']:+.3e} Hz/A")
    print(f"xbias.{DEVICE} at 1 MHz: model {modelled:.2f} dBc/Hz, direct {direct:.2f} dBc/Hz, "
          f"difference {modelled - direct:+.2f} dB")


if __name__ == "__main__":
    main()

"""Static frequency sensitivity of the oscillator to currents into its bias lines, and the
low-frequency noise of the bias chain through it.

A slow current into a bias line moves the swing, and with it the nonlinear capacitance of the
pair, banks and detector, so it moves the frequency without making a differential current in
the tank. The frozen ISF runs cannot see that, so every source of the bias chain counts here:

    L(fm) = (2 pi)^2 S_out / (2 (2 pi fm)^2),   out = sum over lines x of K_x i_x

with K_x = df/dI_x (Hz/A) from transients of the oscillator with a small current into x, and
i_x the short-circuit noise current that the bias block and tail DAC push into line x, from
.noise at their DC point. One .noise of out keeps the correlation of lines that share a
source (the PB mirror feeds NB, VG and IBD at once).
"""

import math

import numpy as np

from bench.waveform import MeasureError, read_table

from . import circuit
from .isf import phase_difference
from .noise import device_name, device_totals, read_raw

# Lines of the DCO stepped in the oscillator, with the current (A) into each: about 1% of the
# swing or less. NB is the gate line of the tail DAC, VG the pair's gate bias and IBD the
# detector's bias. TAIL, the DAC's output, where a current in stands for less DAC current, is
# not stepped: NB acts on the oscillator only through the DAC's current, so
# K_tail = K_nb / (dI_tail/dI_nb), the second factor from the DC point (tail_gain).
LINES = {"nb": 1e-6, "vg": 5e-6, "ibd": 0.3e-6}
ALL_LINES = ("nb", "vg", "ibd", "tail")
STEP = 20e-12        # max time step; the oscillators share every step, so the integration
#                      error of the frequency cancels in their difference
SETTLE = 12e-9       # from the kick to the window: the tail and gate bias settle a step on
#                      NB in about 12 ns at ff_hot (note "Sensitivity read before the tail had settled")
SPAN = 6e-9          # window over which the phase of each oscillator is read against the first
AGREE = 0.2          # largest change of a sensitivity between the window's halves, share
FLOOR = 2e3          # Hz; shifts under it are read as noise of the reading
KICK = "1.0e-12/(50e-12*sqrt(2*pi))*exp(-0.5*((time-0.3e-9)/50e-12)^2)"


def deck(coarse, fine, code, lines=LINES, extra=()):
    """One unperturbed oscillator and one for each line with its current in; EXTRA adds
    (name, node inside the DCO, current) for other injection points, such as a current beside
    one device."""
    steps = [(name, name, current) for name, current in lines.items()] + list(extra)
    names = ["ref"] + [name for name, _, _ in steps]
    body = circuit.PARAMETERS + circuit.oscillator() + "vsup vdd 0 {vdd}\n"
    for index, name in enumerate(names):
        body += (f"x{name} vdd p_{name} n_{name} oscillator coarse={coarse} fine={fine} code={code}\n"
                 f"bkick_{name} n_{name} p_{name} i = {KICK}\n")
    for name, node, current in steps:
        body += f"istep_{name} 0 x{name}.xdco.{node} dc {current:.6g}\n"
    means = [f"xref.xdco.{line}" for line in ALL_LINES]
    tanks = " ".join(f"d_{name}" for name in names)
    body += "".join(f"bd_{name} d_{name} 0 v = v(p_{name})-v(n_{name})\n" for name in names)
    body += f"""
.tran {STEP:.3g} {SETTLE + SPAN:.4g} 0 {STEP:.3g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {tanks} {' '.join(means)}
run
wrdata sensitivity.txt {' '.join(f'v({name})' for name in tanks.split())} {' '.join(f'v({node})' for node in means)}
.endc
"""
    return body, steps


def measure(path, steps):
    """Sensitivity of each step (Hz/A), the DC means of the reference's lines, and its swing."""
    columns = ["time", "v(d_ref)"] + [f"v(d_{name})" for name, _, _ in steps]
    means = {line: f"v(xref.xdco.{line})" for line in ALL_LINES}
    table = read_table(path, columns + list(means.values()))
    time = table["time"]
    if time[-1] < (SETTLE + SPAN) * (1 - 1e-9):
        raise MeasureError("the sensitivity run ends early")
    reference = table["v(d_ref)"]
    keep = time >= SETTLE
    if np.ptp(reference[keep]) < 0.2:
        raise MeasureError(f"the reference oscillator swings {np.ptp(reference[keep]):.3f} Vpp")
    half = SETTLE + SPAN / 2
    sensitivity, halves = {}, {}
    for name, _, current in steps:
        at, difference = phase_difference(time, table[f"v(d_{name})"], reference)
        shifts = []
        for start, stop in ((SETTLE, half), (half, SETTLE + SPAN), (SETTLE, SETTLE + SPAN)):
            inside = (at >= start) & (at <= stop)
            if inside.sum() < 8:
                raise MeasureError(f"too few crossings to read {name} between {start:.3g} and {stop:.3g} s")
            shifts.append(np.polyfit(at[inside], difference[inside], 1)[0] / (2 * math.pi))
        first, second, whole = shifts
        if abs(second - first) > AGREE * max(abs(first), abs(second)) + FLOOR:
            raise MeasureError(f"the shift for {name} is still settling: {first:.4g} then {second:.4g} Hz")
        sensitivity[name] = whole / current
        halves[name] = (first / current, second / current)
    level = {}
    for line, column in means.items():
        inside = time >= SETTLE
        level[line] = float(np.trapezoid(table[column][inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return sensitivity, halves, level, float(np.ptp(reference[keep]))


def chain_circuit(coarse, code, level, held=ALL_LINES):
    """The bias block and tail DAC at their DC point, with the lines in HELD held at their
    mean voltages by sources vhold_LINE, whose currents are the lines' short-circuit currents."""
    sources = [f"vc{k} c{k} 0 {{vdd*({circuit.bit(coarse, k)})}}" for k in range(5, 2, -1)]
    sources += [f"vd{k} d{k} 0 {{vdd*({circuit.bit(code, k)})}}" for k in range(3, -1, -1)]
    return circuit.PARAMETERS.splitlines() + [
        "vsup vdd 0 {vdd}", "giref vdd iref vdd 0 {iref/vdd}", "riref vdd iref 10meg", "ven en 0 {vdd}",
        *sources, "xbias iref en c5 c4 c3 nb vg ibd vdd 0 bias", "xdac tail nb d3 d2 d1 d0 vdd 0 tail_dac",
        *(f"vhold_{line} {line} 0 {level[line]:.9g}" for line in held)]


def gain_deck(coarse, code, level, current=LINES["nb"]):
    """DC change of the DAC's current (into TAIL, held) for a current into NB, which is free."""
    lines = chain_circuit(coarse, code, level, ("vg", "ibd", "tail")) + [
        "inb 0 nb dc 0", ".control", "set wr_singlescale", "set wr_vecnames", "op",
        "let before = i(vhold_tail)", f"alter inb dc = {current:.6g}", "op",
        f"let gain = (i(vhold_tail) - op1.before) / {current:.6g}", "wrdata gain.txt gain", ".endc"]
    return "\n".join(lines) + "\n"


def tail_gain(path):
    """dI_dac/dI_nb (A/A), positive: the held source's current is the current that the DAC
    does not take, so it falls as the DAC takes more."""
    gain = -float(read_table(path, ["gain"])["gain"][0])
    if not gain > 0:
        raise MeasureError(f"a current into NB moves the DAC's current by {gain:.4g} A/A")
    return gain


def with_tail(sensitivity, gain):
    """The sensitivities with TAIL's: a current into TAIL is less DAC current."""
    return {**sensitivity, "tail": -sensitivity["nb"] / gain}


def noise_deck(coarse, code, level, sensitivity, frequencies):
    """.noise of sum K_x i_x (Hz) on the bias block and DAC at their DC point, each line held,
    at each frequency, one ascii raw file each."""
    out = "+".join(f"({sensitivity[line]:.9g})*i(vhold_{line})" for line in ALL_LINES)
    lines = chain_circuit(coarse, code, level) + [
        f"bout out 0 v = {out}", "vin in 0 0 ac 1", "rin in 0 1k",
        ".control", "set num_threads=1", "set filetype=ascii"]
    for label, frequency in frequencies.items():
        lines += [f"noise v(out) vin lin 2 {frequency:.9g} {frequency * 1.0001:.9g} 1",
                  "setplot noise1", f"write chain_{label}.raw", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def chain_noise(folder, label):
    """Frequency noise (Hz^2/Hz) that each device of the bias chain makes, by its name in
    the DC deck (xbias.xm3, xdac.xm0, riref)."""
    totals = device_totals(read_raw(folder / f"chain_{label}.raw"))
    found = {}
    for vector, value in totals.items():
        name = device_name(vector)
        found[name] = found.get(name, 0.0) + value * value
    return found


def frozen_name(name):
    """The DC deck's device name as the frozen runs name it."""
    return f"xo.{name}" if name == "riref" else f"xo.xdco_open.{name}"

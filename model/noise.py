import math
import re

import numpy as np

from bench.waveform import MeasureError, crossings

from . import circuit, spice

LOW = 1e6            # offset of the phase-noise figure; flicker and white noise at baseband
STATE = {"p": "v(pa)", "n": "v(na)", "g1": "v(xa.xdco.xcore.g1)", "g2": "v(xa.xdco.xcore.g2)",
         "tail": "v(xa.xdco.tail)"}
FORCED = {"g1": "xo.xdco_open.xcore.g1", "g2": "xo.xdco_open.xcore.g2", "tail": "xo.xdco_open.tail"}


def bias_points(table, phases, before):
    """Node voltages of the settled cycle that ends one period before `before` (no charge
    yet), at each phase (rad from the rising zero crossing of the tank voltage)."""
    time = table["time"]
    tank = table["v(da)"]
    rises = crossings(time, tank, 0.0, "rise")
    rises = rises[rises < before]
    if len(rises) < 3:
        raise MeasureError("no settled cycle before the first charge")
    start, period = rises[-3], rises[-2] - rises[-3]
    points = []
    for phase in phases:
        at = start + phase / (2 * math.pi) * period
        points.append({name: float(np.interp(at, time, table[column])) for name, column in STATE.items()})
    return points


def frozen(coarse, fine, code):
    """The DCO without its coil, to be frozen at a bias point: every state node is held at
    its voltage through 1 kH, open at the noise frequencies. Both tank nodes are shorted to
    VDD through 1 uF, and out carries the differential short-circuit current, 1 V per A.
    Returns the subcircuits and the top level apart."""
    circuits = circuit.PARAMETERS + spice.circuit_without({"xcoil"}, "dco_open") + \
        circuit.oscillator("oscillator_open", "dco_open")
    top = ["vsup vdd 0 {vdd}", f"xo vdd p n oscillator_open coarse={coarse} fine={fine} code={code}",
           "vin in 0 0 ac 1", "rin in 0 1k"]
    for name, node in [("p", "p"), ("n", "n")] + list(FORCED.items()):
        top += [f"vforce_{name} force_{name} 0 0", f"lforce_{name} force_{name} {node} 1k"]
    top += ["cshort_p p short_p 1u", "vshort_p short_p vdd 0",
            "cshort_n n short_n 1u", "vshort_n short_n vdd 0",
            "bout out 0 v = 0.5*(i(vshort_p)-i(vshort_n))"]
    return circuits, top


def hold(point):
    return [f"alter vforce_{name} dc = {value:.9g}" for name, value in point.items()]


def deck(coarse, fine, code, points, frequencies):
    """.noise at each bias point and frequency, one ascii raw file each."""
    circuits, top = frozen(coarse, fine, code)
    lines = top + [".control", "set num_threads=1", "set filetype=ascii"]
    for index, point in enumerate(points):
        lines += hold(point)
        for label, frequency in frequencies.items():
            lines += [f"noise v(out) vin lin 2 {frequency:.9g} {frequency * 1.0001:.9g} 1",
                      "setplot noise1", f"write noise_{index}_{label}.raw", "destroy all"]
    lines.append(".endc")
    return circuits + "\n".join(lines) + "\n"


def probe_deck(coarse, fine, code, points, nodes, frequency=LOW):
    """.noise at each bias point with three probe resistors for each node, whose noise
    currents go into the node only (x), into the node and straight to out (b), and straight
    to out only (d). Their contributions give the real part of the node's transfer to out,
    sign included: Re T = (b - x - d) / 2d. The probes are shorted loops, so they load
    nothing."""
    circuits, top = frozen(coarse, fine, code)
    lines, direct = top[:-1], []
    for index, node in enumerate(nodes):
        for kind in "xbd":
            name = f"{kind}{index}"
            lines += [f"rprobe_{name} probe_{name} 0 1k", f"vprobe_{name} probe_{name} 0 0"]
            if kind in "xb":
                lines.append(f"fprobe_{name} 0 {node} vprobe_{name} 1")
            if kind in "bd":
                direct.append(f"i(vprobe_{name})")
    lines.append(top[-1] + "".join(f"+{term}" for term in direct))
    lines += [".control", "set num_threads=1", "set filetype=ascii"]
    for index, point in enumerate(points):
        lines += hold(point)
        lines += [f"noise v(out) vin lin 2 {frequency:.9g} {frequency * 1.0001:.9g} 1",
                  "setplot noise1", f"write probe_{index}.raw", "destroy all"]
    lines.append(".endc")
    return circuits + "\n".join(lines) + "\n"


def probe_transfer(values, count):
    """Real part of each probed node's transfer to out, from one probe run's raw values."""
    found = {}
    for name, value in values.items():
        match = re.search(r"rprobe_([xbd])(\d+)$", name)
        if match:
            found[match.group(1), int(match.group(2))] = value * value
    transfer = []
    for index in range(count):
        try:
            node, both, direct = (found[kind, index] for kind in "xbd")
        except KeyError:
            raise MeasureError(f"probe {index} is missing from the noise run") from None
        transfer.append((both - node - direct) / (2 * direct))
    return np.array(transfer)


def read_raw(path):
    """An ascii raw file as {name: first value}; names may hold spaces."""
    text = path.read_text() if path.is_file() else ""
    head, found, values = text.partition("Values:\n")
    if not found:
        raise MeasureError(f"{path}: missing or without values")
    names = re.findall(r"^\t\d+\t(.+?)\t\S+$", head.split("Variables:\n", 1)[-1], re.MULTILINE)
    numbers = values.split()
    count = int(re.search(r"No\. Variables: (\d+)", head).group(1))
    if len(names) != count or len(numbers) < count + 1:
        raise MeasureError(f"{path}: truncated")
    data = [float(word) for word in numbers[1:count + 1]]
    return dict(zip(names, data))


def device_totals(values):
    """Noise density (A/sqrt(Hz)) of each device at the output, its parts left out."""
    names = [name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"
             and "rprobe_" not in name]
    known, totals = set(names), {}
    for name in names:
        cuts = [index for index, letter in enumerate(name) if letter == "_" and index > len("onoise_")]
        if any(name[:cut] in known for cut in cuts):
            continue
        totals[name[len("onoise_"):]] = values[name]
    if not totals:
        raise MeasureError("no device noise in the noise run")
    total = values.get("onoise_spectrum")
    probes = sum(value * value for name, value in values.items() if "rprobe_" in name)
    if total is None or abs(math.sqrt(sum(v * v for v in totals.values()) + probes) - total) > 0.02 * total:
        raise MeasureError("the device noise does not add up to the total")
    return totals


def device_name(vector):
    """xo.xdco.xcore.xm1 from n.xo.xdco.xcore.xm1.nsg13_lv_nmos (a kit device), r.xo.riref as
    xo.riref (a plain element)."""
    parts = vector.split(".")
    if parts[0] == "n" and len(parts) > 2:
        return ".".join(parts[1:-1])
    if parts[0] in ("r", "c", "l", "v", "i", "b", "g", "e", "f", "h", "d", "m", "q"):
        return ".".join(parts[1:])
    return vector

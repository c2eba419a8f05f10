import re

from bench.waveform import MeasureError


def read_subcircuits(*texts):
    """Subcircuit name -> (ports, {instance: (nodes, master)}), all lower case."""
    circuits = {}
    for text in texts:
        lines = []
        for line in text.lower().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.startswith("*"):
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                current = circuits[words[1]] = (ports, {})
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0][0] in "xrcm":
                plain = [word for word in words[1:] if "=" not in word]
                current[1][words[0]] = (plain[:-1], plain[-1]) if words[0][0] == "x" else (plain[:2], "")
    return circuits


def noise_terminals(circuits, top, path):
    """The two top-level node names across which the noise of device PATH (xo.xdco.xcore.xm1)
    flows: drain and source of a MOS, the two ends of a resistor."""
    names = path.lower().split(".")
    mapping, prefix = {}, ""
    ports, instances = circuits[top]
    for depth, name in enumerate(names):
        if name not in instances:
            raise MeasureError(f"{path}: no instance {name}")
        nodes, master = instances[name]
        actual = [mapping.get(node, node if node == "0" else prefix + node) for node in nodes]
        if depth == len(names) - 1:
            pair = (0, 2) if re.search(r"mos", master) else (0, 1)
            return actual[pair[0]], actual[pair[1]]
        if master not in circuits:
            raise MeasureError(f"{path}: no subcircuit {master}")
        ports, instances = circuits[master]
        if len(ports) != len(actual):
            raise MeasureError(f"{path}: {master} has {len(ports)} ports, not {len(actual)}")
        mapping = dict(zip(ports, actual))
        prefix = prefix + name + "."
    raise MeasureError(f"{path}: empty")

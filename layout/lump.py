"""Reduce a merged extracted netlist for the whole-DCO transients.

Magic's netlist of the fine array holds about 5,700 wiring capacitors, most of
them under 0.1 fF, and a ring of dummy units; simulated as drawn it doubles the
CPU time of every whole-DCO transient. This keeps every device that the
schematic has and every capacitance that a signal node sees, in fewer elements:

- a device whose terminals are all one net (a shorted dummy) is dropped;
- a net that touches no device and no port (a floating dummy body or metal
  island, tied to ground by Magic's 1e15 ohm) keeps its tie and its
  capacitance as one capacitor to VSS, and a signal node sees its coupling
  into such a body as capacitance to VSS;
- a capacitor to a stiff net (VSS, VDD or a fine-code line, all held by
  sources in the benches) becomes the same capacitor to VSS;
- a coupling capacitor under LUMP between two signal nets becomes one to VSS at
  each end (Miller factor 1);
- the capacitors to VSS of each net are summed into one.

Coupling capacitors of LUMP and more between signal nets stay as drawn.
"""
import re
from collections import OrderedDict

from merge import number, rewrite

LUMP = 0.1e-15
STIFF = re.compile(r"^(VSS|VDD|0|F\d+)$")


def terminals(words):
    nodes = [word for word in words[1:] if "=" not in word]
    return nodes[:-1]


def reduce(lines):
    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1:
        raise SystemExit("expected one .subckt")
    ports = set(header[0].split()[2:])
    devices, caps, tied = [], [], []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        kind = words[0][0].upper()
        if kind == "X":
            devices.append(words)
        elif kind == "C" and len(words) == 4:
            caps.append((words[1], words[2], number(words[3])))
        elif kind == "R" and words[0].startswith("Rfloat"):
            tied.append(line)
        else:
            raise SystemExit(f"unexpected line: {line}")

    kept = [words for words in devices if len(set(terminals(words))) > 1]
    live = set(ports)
    for words in kept:
        live.update(terminals(words))

    ground, coupling = OrderedDict(), OrderedDict()
    for a, b, value in caps:
        if STIFF.match(a) and STIFF.match(b):
            continue
        floating = a not in live or b not in live
        if floating or STIFF.match(a) or STIFF.match(b) or value < LUMP:
            # A floating body keeps its capacitance as one capacitor to VSS,
            # and a signal node sees its coupling into the body as one to VSS.
            for node in (a, b):
                if not STIFF.match(node):
                    ground[node] = ground.get(node, 0.0) + value
        else:
            pair = tuple(sorted((a, b)))
            coupling[pair] = coupling.get(pair, 0.0) + value

    out = ["* written by layout/lump.py from the merged extracted netlist", header[0]]
    out += [" ".join(words) for words in kept]
    out += tied
    out += [f"Cg{i} {node} VSS {value:.6g}" for i, (node, value) in enumerate(ground.items())]
    out += [f"Cc{i} {a} {b} {value:.6g}" for i, ((a, b), value) in enumerate(coupling.items())]
    out.append(".ends")
    dropped = len(devices) - len(kept)
    print(f"lump.py: {len(kept)} devices kept, {dropped} shorted dropped; "
          f"{len(caps)} capacitors became {len(ground)} to VSS and {len(coupling)} coupling; "
          f"{len(tied)} floating nets kept with their ties")
    return out


if __name__ == "__main__":
    rewrite(reduce, "usage: lump.py MERGED.spice REDUCED.spice")

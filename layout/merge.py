import re
import sys
from collections import OrderedDict
from pathlib import Path

# Magic writes every gate finger as a device of its own, several hundred in the
# tail DAC, and each costs as much CPU time in a transient as a whole
# multi-finger device. Fingers that share their nets, length and model are
# written back as one device with the widths, finger counts and junction
# areas summed. Every other line, the parasitic capacitors included, is kept.
MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.I)
SUMMED = ("w", "ng", "ad", "as", "pd", "ps")


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip(), re.I)
    if not match:
        raise SystemExit(f"unreadable value {text!r}")
    return float(match.group(1)) * scale.get((match.group(2) or "").lower(), 1.0)


def merge(lines):
    out, groups = [], OrderedDict()
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            out.append(line)
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes[-1] if nodes else ""
        if not MOS.match(model) or len(nodes) != 5:
            out.append(line)
            continue
        drain, gate, source, bulk = nodes[:4]
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        ends = tuple(sorted((drain, source)))
        key = (model, gate, bulk, ends, values.get("l"), values.get("pre_layout"))
        if key not in groups:
            groups[key] = {"w": 0.0, "ng": 0, "drains": {end: 0 for end in ends},
                           "area": {end: 0.0 for end in ends}, "perimeter": {end: 0.0 for end in ends}}
            out.append(key)
        group = groups[key]
        group["w"] += number(values["w"])
        group["ng"] += int(number(values.get("ng", "1")))
        group["drains"][drain] += 1
        group["area"][drain] += number(values.get("ad", "0"))
        group["area"][source] += number(values.get("as", "0"))
        group["perimeter"][drain] += number(values.get("pd", "0"))
        group["perimeter"][source] += number(values.get("ps", "0"))

    merged, count = [], 0
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, gate, bulk, ends, length, layout = item
        group = groups[item]
        # the end that most fingers have as their drain stays the drain
        drain, source = sorted(ends, key=lambda end: -group["drains"][end])
        count += 1
        if drain == source:
            ad = as_ = group["area"][drain] / 2
            pd = ps = group["perimeter"][drain] / 2
        else:
            ad, as_ = group["area"][drain], group["area"][source]
            pd, ps = group["perimeter"][drain], group["perimeter"][source]
        words = [f"XM{count}", drain, gate, source, bulk, model, f"w={group['w']:.6g}", f"l={length}",
                 f"ng={group['ng']}", f"ad={ad:.6g}", f"as={as_:.6g}", f"pd={pd:.6g}", f"ps={ps:.6g}"]
        if layout is not None:
            words.append(f"pre_layout={layout}")
        merged.append(" ".join(words))
    return merged


def logical(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def rewrite(transform, usage):
    """Reads the netlist named first on the command line and writes transform's lines to the second."""
    if len(sys.argv) != 3:
        raise SystemExit(usage)
    source = Path(sys.argv[1])
    if not source.is_file():
        raise SystemExit(f"{source}: missing")
    lines = transform(logical(source.read_text()))
    Path(sys.argv[2]).parent.mkdir(parents=True, exist_ok=True)
    Path(sys.argv[2]).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    rewrite(merge, "usage: merge.py EXTRACTED.spice MERGED.spice")

import cmath
import math
import re

import pytest

from conftest import ROOT

NETLIST = ROOT / "build" / "xschem" / "fine_array.spice"

# RPPD FIGURES AT THE HIGHEST SHEET RESISTANCE (res_wcs)
SHEET = 286.0  # ohm per square
WIDENING = 0.006  # um, electrical minus drawn width
HEAD = 0.86  # um of contact head counted in the capacitance
CONTACT = 35.0  # ohm um per head
AREA = 90e-18  # F per um2
EDGE = 25e-18  # F per um
OMEGA = 2 * math.pi * 2.4e9

# Up to this omega RC per piece, a chain of end-lumped pieces stays within 0.55 fF and
# 10% of a distributed line's admittance, whatever the number of pieces.
RC_LIMIT = 0.8
C_TOLERANCE = 0.55e-15
G_TOLERANCE = 0.10


def unit_lines():
    text = NETLIST.read_text()
    match = re.search(r"^\.subckt fine_unit .*?^\.ends", text, re.S | re.M)
    assert match, f"{NETLIST} holds no fine_unit subcircuit"
    return [line.split() for line in match.group(0).splitlines() if line.startswith("X")]


def size(line, name):
    found = [word for word in line if word.startswith(name + "=")]
    assert len(found) == 1, f"{line[0]} has no single {name}"
    return float(found[0].split("=")[1]) * 1e6


def piece(width, length):
    """Resistance and capacitance of one rppd piece, sizes in um."""
    resistance = SHEET * length / (width + WIDENING) + 2 * CONTACT / width
    capacitance = AREA * width * (length + HEAD) + EDGE * 2 * (length + HEAD + width)
    return resistance, capacitance


def omega_rc(width, length):
    resistance, capacitance = piece(width, length)
    return OMEGA * resistance * capacitance


def chain_admittance(pieces):
    """Admittance at the first end of resistors in series, the far end grounded, each with
    half of its capacitance at either end as the kit's model puts it."""
    node = None
    for resistance, capacitance in reversed(pieces):
        half = 1j * OMEGA * capacitance / 2
        beyond = 0 if node is None else 1 / (node + half)
        node = 1 / (resistance + beyond) + half
    return node


def line_admittance(resistance, capacitance):
    """Admittance at one end of a uniform RC line whose far end is grounded."""
    gamma = cmath.sqrt(1j * OMEGA * resistance * capacitance)
    return gamma / resistance / cmath.tanh(gamma)


def agrees(pieces):
    model = chain_admittance(pieces)
    line = line_admittance(sum(r for r, _ in pieces), sum(c for _, c in pieces))
    c_error = abs(model.imag - line.imag) / OMEGA
    g_error = abs(model.real - line.real) / line.real
    return c_error <= C_TOLERANCE and g_error <= G_TOLERANCE


def bias_chain(lines, node):
    """Resistors from node to VSS, in order, as (width, length) in um."""
    resistors = [line for line in lines if line[4] in ("rhigh", "rppd", "rsil")]
    chain = []
    while node != "VSS":
        found = [line for line in resistors if node in line[1:3]]
        assert len(found) == 1, f"{node} meets {len(found)} bias resistors, not 1"
        line = found[0]
        resistors.remove(line)
        assert line[4] == "rppd" and line[3] == "VSS", f"{line[0]} is no rppd on VSS"
        chain.append((size(line, "w"), size(line, "l")))
        node = line[2] if line[1] == node else line[1]
    return chain


# BIAS RESISTORS
# A long piece is seen only near the node at 2.4 GHz, while the kit's model lumps
# half of it there.
@pytest.mark.parametrize("node", ["SWP", "SWN"])
def test_bias_resistor_pieces_are_short(node):
    chain = bias_chain(unit_lines(), node)
    assert len(chain) >= 1
    for width, length in chain:
        assert omega_rc(width, length) <= RC_LIMIT, f"{node}: a {width} x {length} um piece is too long"


def test_bias_resistors_are_matched():
    lines = unit_lines()
    assert bias_chain(lines, "SWP") == bias_chain(lines, "SWN")


@pytest.mark.parametrize("node", ["SWP", "SWN"])
def test_switch_node_has_mim_to_vss(node):
    mims = [line for line in unit_lines() if line[3] == "cap_cmim" and {line[1], line[2]} == {node, "VSS"}]
    assert len(mims) == 1


# THE RULE ITSELF
def test_rc_of_known_pieces():
    assert omega_rc(0.5, 30) == pytest.approx(0.763, abs=0.01)
    assert omega_rc(0.5, 60) > 3 * RC_LIMIT


def test_line_limits():
    resistance, capacitance = 50e3, 3e-15
    short = line_admittance(resistance * 1e-3, capacitance * 1e-3)
    assert short.real == pytest.approx(1e3 / resistance, rel=1e-4)
    assert short.imag / OMEGA == pytest.approx(capacitance * 1e-3 / 3, rel=1e-3)
    long = line_admittance(resistance * 1e3, capacitance * 1e3)
    assert long.real == pytest.approx(math.sqrt(OMEGA * capacitance / resistance / 2), rel=1e-6)


@pytest.mark.parametrize("count", range(1, 11))
def test_pieces_at_the_limit_follow_the_line(count):
    length = 1.0
    while omega_rc(0.5, length + 0.1) <= RC_LIMIT:
        length += 0.1
    assert agrees([piece(0.5, length)] * count)


def test_one_long_piece_misses_the_line():
    assert not agrees([piece(0.5, 60)])
    assert agrees([piece(0.5, 30)] * 2)

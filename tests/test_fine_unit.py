import math
import re

import pytest

from conftest import ROOT

NETLIST = ROOT / "build" / "xschem" / "fine_array.spice"

# RHIGH FIGURES AT TYPICAL
SHEET = 1360.0  # ohm per square
NARROWING = 0.04  # um, drawn minus electrical width
AREA = 90e-18  # F per um2
EDGE = 25e-18  # F per um
OMEGA = 2 * math.pi * 2.4e9
RC_LIMIT = 2.0  # omega RC up to which the end model holds within 0.4 fF


def unit_lines():
    text = NETLIST.read_text()
    match = re.search(r"^\.subckt fine_unit .*?^\.ends", text, re.S | re.M)
    assert match, f"{NETLIST} holds no fine_unit subcircuit"
    return [line.split() for line in match.group(0).splitlines() if line.startswith("X")]


def size(line, name):
    found = [word for word in line if word.startswith(name + "=")]
    assert len(found) == 1, f"{line[0]} has no single {name}"
    return float(found[0].split("=")[1]) * 1e6


def omega_rc(width, length):
    """omega RC of an rhigh body, sizes in um."""
    resistance = SHEET * length / (width - NARROWING)
    capacitance = AREA * width * length + EDGE * 2 * length
    return OMEGA * resistance * capacitance


# BIAS RESISTORS
# A long resistor is seen only near the node at 2.4 GHz, while the kit model
# lumps half of it there.
@pytest.mark.parametrize("node", ["SWP", "SWN"])
def test_bias_resistor_is_short(node):
    resistors = [line for line in unit_lines() if line[4] in ("rhigh", "rppd") and node in line[1:3]]
    assert len(resistors) == 1
    line = resistors[0]
    assert line[4] == "rhigh" and {line[1], line[2]} == {node, "VSS"}
    assert omega_rc(size(line, "w"), size(line, "l")) <= RC_LIMIT


@pytest.mark.parametrize("node", ["SWP", "SWN"])
def test_switch_node_has_mim_to_vss(node):
    mims = [line for line in unit_lines() if line[3] == "cap_cmim" and {line[1], line[2]} == {node, "VSS"}]
    assert len(mims) == 1


def test_rc_of_known_resistors():
    assert omega_rc(0.5, 20) == pytest.approx(1.69, abs=0.02)
    assert omega_rc(0.5, 188) > 10 * RC_LIMIT

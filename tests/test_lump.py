import subprocess
import sys

import pytest

from conftest import ROOT, run_netlist_script

SCRIPT = ROOT / "layout" / "lump.py"

MERGED = """* a cell, merged
.subckt cell OUTP OUTN F0 VDD VSS
XM1 VSS VSS VSS VSS sg13_lv_nmos w=2e-06 l=0.13u ng=1
XM2 swp F0 swn VSS sg13_lv_nmos w=2e-06 l=0.13u ng=1
X1 OUTP swp cap_cmim l=2u w=2u
X2 OUTN swn cap_cmim l=2u w=2u
X3 VSS VSS cap_cmim l=2u w=2u
X4 swp VSS VSS rppd l=30u w=0.5u
Rfloat0 body 0 1e15
C1 OUTP VSS 10f
C2 OUTP F0 2f
C3 OUTP OUTN 0.05f
C4 OUTP swp 0.5f
C5 OUTP swp 0.25f
C6 body VSS 3f
C7 body OUTN 0.02f
C8 F0 VDD 1f
.ends
"""


def lump(tmp_path, text=MERGED):
    return run_netlist_script("lump.py", tmp_path, text, "reduced")


def capacitors(out):
    found = {}
    for line in out.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("C"):
            found[tuple(words[1:3])] = float(words[3])
    return found


def test_devices_kept_and_shorted_dummies_dropped(tmp_path):
    run, out = lump(tmp_path)
    assert run.returncode == 0, run.stderr
    names = [line.split()[0] for line in out.read_text().splitlines() if line.startswith(("X", "R"))]
    assert names == ["XM2", "X1", "X2", "X4", "Rfloat0"]


def test_capacitance_lumped_to_vss_and_large_coupling_kept(tmp_path):
    run, out = lump(tmp_path)
    assert run.returncode == 0, run.stderr
    caps = capacitors(out)
    # OUTP: 10f to VSS, 2f to a stiff fine-code line, 0.05f to OUTN under the lumping bound
    assert caps[("OUTP", "VSS")] == pytest.approx(12.05e-15)
    # OUTN: 0.05f from OUTP and 0.02f into the floating body
    assert caps[("OUTN", "VSS")] == pytest.approx(0.07e-15)
    # the body keeps its own capacitance and its coupling, as one to VSS
    assert caps[("body", "VSS")] == pytest.approx(3.02e-15)
    # parallel couplings between signal nets are summed and kept
    assert caps[("OUTP", "swp")] == pytest.approx(0.75e-15)
    # a capacitor between two stiff nets loads nothing and goes
    assert not any(set(pair) <= {"F0", "VDD", "VSS"} for pair in caps)
    assert len(caps) == 4


def test_an_unknown_line_fails(tmp_path):
    run, _ = lump(tmp_path, MERGED.replace("C8 F0 VDD 1f", "L1 OUTP OUTN 1n"))
    assert run.returncode != 0 and "unexpected line" in run.stderr


def test_a_missing_netlist_fails(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0 and "missing" in run.stderr

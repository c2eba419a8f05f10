import subprocess
import sys

import pytest

from conftest import ROOT, run_netlist_script

SCRIPT = ROOT / "layout" / "merge.py"

EXTRACTED = """* a cell, extracted by Magic
.subckt cell A B G VSS
X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=5u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=3p pd=6u as=1p ps=4u w=5u l=0.13u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=5u l=0.5u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=2u l=0.13u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=2u l=0.13u pre_layout=0
X5 A B VSS rppd l=6u w=0.5u
C0 A VSS 2.5f
.ends
"""


def merge(tmp_path, text=EXTRACTED):
    return run_netlist_script("merge.py", tmp_path, text, "merged")


def devices(out):
    found = []
    for line in out.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            found.append((tuple(words[1:5]), dict(word.split("=") for word in words[6:])))
    return found


def test_fingers_on_the_same_nets_become_one_device(tmp_path):
    run, out = merge(tmp_path)
    assert run.returncode == 0, run.stderr
    merged = devices(out)
    assert len(merged) == 3
    [(nodes, joined)] = [(nodes, value) for nodes, value in merged if value["l"] == "0.13u" and nodes[0] != "VSS"]
    assert float(joined["w"]) == pytest.approx(10e-6)
    assert joined["ng"] == "2"
    # each net keeps its own junction: A has 1p + 1p, B has 2p + 3p, whichever end is the drain
    area = {nodes[0]: float(joined["ad"]), nodes[2]: float(joined["as"])}
    assert area["A"] == pytest.approx(2e-12) and area["B"] == pytest.approx(5e-12)


def test_other_lengths_and_lines_are_kept(tmp_path):
    run, out = merge(tmp_path)
    text = out.read_text()
    assert "X5 A B VSS rppd l=6u w=0.5u" in text
    assert "C0 A VSS 2.5f" in text
    assert any(value["l"] == "0.5u" and value["ng"] == "1" for _, value in devices(out))
    [dummy] = [value for nodes, value in devices(out) if nodes == ("VSS", "VSS", "VSS", "VSS")]
    assert float(dummy["w"]) == pytest.approx(4e-6) and dummy["ng"] == "2"


def test_unreadable_value_or_missing_file_fails(tmp_path):
    run, _ = merge(tmp_path, EXTRACTED.replace("w=5u l=0.5u", "w=five l=0.5u"))
    assert run.returncode != 0
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0 and "missing" in run.stderr

import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "bench" / "stress_probes.py"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"

CELL = """.subckt pair D G S B
XM1 D G S B sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 D N S B sg13_lv_nmos w=1u l=0.13u ng=1 m=1
R1 N S 1k
XC1 D N cap_cmim w=2e-6 l=2e-6 m=1
.ends
"""
TOP = ".subckt top D G S\nx1 D G S 0 pair\n.ends\n"


def generate(tmp_path, harness="xdut d g s top\n", cells=(CELL, TOP)):
    files = []
    for index, text in enumerate(cells):
        files.append(tmp_path / f"cell{index}.spice")
        files[-1].write_text(text)
    (tmp_path / "harness.spice").write_text(harness)
    out = tmp_path / "stress.spice"
    run = subprocess.run([sys.executable, str(SCRIPT), str(out), str(tmp_path / "harness.spice"), *map(str, files)],
                         capture_output=True, text=True)
    return run, out


def test_every_terminal_pair_of_every_device_is_probed(tmp_path):
    run, out = generate(tmp_path)
    assert run.returncode == 0, run.stderr
    text = out.read_text()
    assert "xdut.x1.xm1" in text and "xdut.x1.xm2" in text
    for pair in ["v(g)-v(s)", "v(g)-v(d)", "v(g)-0", "v(d)-v(s)", "v(xdut.x1.n)-v(s)", "v(xdut.x1.n)-v(d)",
                 "v(xdut.x1.n)-0"]:
        assert f"abs({pair})" in text


def test_unknown_subcircuit_and_wrong_port_count_fail(tmp_path):
    run, _ = generate(tmp_path, cells=(CELL.replace("sg13_lv_nmos", "mystery_fet"), TOP))
    assert run.returncode != 0 and "unknown subcircuit" in run.stderr
    run, _ = generate(tmp_path, cells=(CELL, TOP.replace("x1 D G S 0 pair", "x1 D G S pair")))
    assert run.returncode != 0 and "ports" in run.stderr
    run, _ = generate(tmp_path, harness="xother d g s top\n")
    assert run.returncode != 0


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("drain, gate, source, worst", [
    (1.3, 0.9, 0.1, 1.2),    # drain-source; drain-bulk (1.3) is no pair
    (0.2, 1.45, 0.1, 1.45),  # gate-bulk of XM1
    (0.9, -0.8, 0.3, 1.7),   # gate-drain of XM1
    (0.1, 0.4, 1.25, 1.25),  # gate-bulk of XM2, through R1 from the source
])
def test_ngspice_gives_the_worst_pair(tmp_path, drain, gate, source, worst):
    run, out = generate(tmp_path)
    assert run.returncode == 0, run.stderr
    deck = tmp_path / "deck.sp"
    deck.write_text(f"""stress probe test
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerCAP.lib cap_typ
{CELL}{TOP}
vd d 0 pwl(0 0 1n {drain} 2n 0)
vg g 0 pwl(0 0 1n {gate} 2n 0)
vs s 0 {source}
xdut d g s top
.tran 10p 3n
.control
run
.endc
.include {out}
.end
""")
    shutil.copy(f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=120)
    found = re.search(r"stress_v = (\S+)", result.stdout)
    assert found, result.stdout[-2000:] + result.stderr[-2000:]
    assert float(found[1]) == pytest.approx(worst, abs=2e-3)


def test_a_dummy_with_every_terminal_on_ground_is_left_out(tmp_path):
    cell = CELL.replace(".ends", "XM3 0 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1\n.ends")
    run, out = generate(tmp_path, cells=(cell, TOP))
    assert run.returncode == 0, run.stderr
    assert "xdut.x1.xm3" not in out.read_text()
    assert "xdut.x1.xm2" in out.read_text()

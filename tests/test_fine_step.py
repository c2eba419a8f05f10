import math
import os
import subprocess
import sys

import pytest

import fine_step
from conftest import ROOT
from waveform import MeasureError

CASES = ROOT / "tests" / "cases"

# KNOWN TANK
# The cases hold a 1.5 nH coil, 2.15 pF at coarse 0 fine 0, 0.6 fF units with one of 0.75 fF,
# and binary bits of 21.7 fF with one bit 1 fF heavy.
INDUCTANCE = 1.5e-9
LOW = 2.15e-12
TOP = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * LOW))


def figures(path):
    return fine_step.figures(fine_step.read_states(path))


@pytest.mark.parametrize("case", ["fine_step_top_bit.txt", "fine_step_low_bit.txt"])
def test_known_tank(case):
    result = figures(CASES / case)
    assert result["c_low_pf"] == pytest.approx(2.15, rel=1e-6)
    assert result["c_high_pf"] == pytest.approx(3.57, rel=1e-6)
    assert result["step_khz"] == pytest.approx(TOP / 2 * 0.75e-15 / LOW / 1e3, rel=1e-3)
    assert result["coarse_step_ff"] == pytest.approx(22.7, rel=1e-4)
    assert result["range_coarse_lsb"] == pytest.approx((62 * 0.6 + 0.75) / 22.7, rel=1e-4)


def test_inductance_is_the_coil():
    states = fine_step.read_states(CASES / "fine_step_top_bit.txt")
    assert states["inductance"] == pytest.approx(INDUCTANCE, rel=1e-9)


def test_largest_coarse_step_either_end():
    lsb = 21.7e-15
    top_heavy = [lsb * 2**j for j in range(6)]
    top_heavy[5] += 2e-15
    low_heavy = [lsb * 2**j for j in range(6)]
    low_heavy[1] += 2e-15
    assert fine_step.largest_coarse_step(top_heavy) == pytest.approx(lsb + 2e-15)
    assert fine_step.largest_coarse_step(low_heavy) == pytest.approx(lsb + 2e-15)
    light = [lsb * 2**j for j in range(6)]
    light[5] -= 2e-15
    assert fine_step.largest_coarse_step(light) == pytest.approx(lsb + 2e-15)


def test_simulated_tank_is_plausible():
    result = figures(CASES / "fine_step_tt.txt")
    assert 2.0 < result["c_low_pf"] < 2.3
    assert 0.5 < result["unit_ff"] < 0.7
    assert 1.5 < result["range_coarse_lsb"] < 2.0


# BROKEN INPUTS
def lines(case):
    return (CASES / case).read_text().splitlines(keepends=True)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        fine_step.read_states(tmp_path / "fine_step.txt")


def test_garbled_number(tmp_path):
    text = lines("fine_step_top_bit.txt")
    text[5] = text[5].replace("e-02", "e-0x", 1)
    path = tmp_path / "fine_step.txt"
    path.write_text("".join(text))
    with pytest.raises(MeasureError):
        fine_step.read_states(path)


@pytest.mark.parametrize("keep", [1, 40, 71])
def test_truncated_table(tmp_path, keep):
    path = tmp_path / "fine_step.txt"
    path.write_text("".join(lines("fine_step_top_bit.txt")[:keep]))
    with pytest.raises(MeasureError):
        fine_step.read_states(path)


def test_cut_mid_row(tmp_path):
    text = "".join(lines("fine_step_top_bit.txt"))
    path = tmp_path / "fine_step.txt"
    path.write_text(text[: len(text) - 40])
    with pytest.raises(MeasureError):
        fine_step.read_states(path)


def test_duplicate_state(tmp_path):
    text = lines("fine_step_top_bit.txt")
    path = tmp_path / "fine_step.txt"
    path.write_text("".join(text + [text[3]]))
    with pytest.raises(MeasureError):
        fine_step.read_states(path)


def test_script_fails_on_missing_table(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "bench" / "fine_step.py")], cwd=ROOT,
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert run.returncode != 0
    assert "step_khz" not in run.stdout


def test_script_prints_figures(tmp_path):
    (tmp_path / "fine_step.txt").write_text((CASES / "fine_step_top_bit.txt").read_text())
    run = subprocess.run([sys.executable, str(ROOT / "bench" / "fine_step.py")], cwd=ROOT,
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert run.returncode == 0
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["c_low_pf"]) == pytest.approx(2.15, rel=1e-5)

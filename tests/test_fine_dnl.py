import os
import subprocess
import sys

import numpy as np
import pytest

import fine_dnl
from conftest import ROOT
from waveform import MeasureError

CASES = ROOT / "tests" / "cases"


# KNOWN STEPS
# 61 units of 0.6 fF, and units 10 and 50 set apart, one above and one below.
def expected(first, second):
    mean = (61 * 0.6 + first + second) / 63
    return max(abs(first / mean - 1), abs(second / mean - 1))


def test_low_unit_is_worst():
    steps = fine_dnl.unit_steps(CASES / "fine_dnl_low_worst.txt")
    assert steps[10] == pytest.approx(0.66e-15, rel=1e-6)
    assert steps[50] == pytest.approx(0.51e-15, rel=1e-6)
    assert fine_dnl.dnl(steps) == pytest.approx(expected(0.66, 0.51), rel=1e-5)


def test_high_unit_is_worst():
    steps = fine_dnl.unit_steps(CASES / "fine_dnl_high_worst.txt")
    assert fine_dnl.dnl(steps) == pytest.approx(expected(0.54, 0.69), rel=1e-5)


def test_worst_in_either_order():
    steps = np.full(63, 0.6e-15)
    steps[2], steps[60] = 0.5e-15, 0.65e-15
    forward = fine_dnl.dnl(steps)
    assert fine_dnl.dnl(steps[::-1]) == pytest.approx(forward)
    assert forward == pytest.approx(1 - 0.5e-15 / np.mean(steps))


def test_rows_in_any_order(tmp_path):
    text = (CASES / "fine_dnl_low_worst.txt").read_text().splitlines(keepends=True)
    path = tmp_path / "fine_dnl.txt"
    path.write_text("".join([text[0]] + text[:0:-1]))
    steps = fine_dnl.unit_steps(path)
    assert steps[10] == pytest.approx(0.66e-15, rel=1e-6)


def test_simulated_sample():
    steps = fine_dnl.unit_steps(CASES / "fine_dnl_tt_sample_1.txt")
    assert np.mean(steps) == pytest.approx(0.60e-15, rel=0.1)
    assert fine_dnl.dnl(steps) < 0.1


# BROKEN INPUTS
def test_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        fine_dnl.unit_steps(tmp_path / "fine_dnl.txt")


def test_garbled_number(tmp_path):
    text = (CASES / "fine_dnl_low_worst.txt").read_text().replace("e-03", "e-O3", 1)
    path = tmp_path / "fine_dnl.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        fine_dnl.unit_steps(path)


@pytest.mark.parametrize("keep", [1, 2, 63])
def test_truncated_table(tmp_path, keep):
    text = (CASES / "fine_dnl_low_worst.txt").read_text().splitlines(keepends=True)
    path = tmp_path / "fine_dnl.txt"
    path.write_text("".join(text[:keep]))
    with pytest.raises(MeasureError):
        fine_dnl.unit_steps(path)


def test_cut_mid_row(tmp_path):
    text = (CASES / "fine_dnl_low_worst.txt").read_text()
    path = tmp_path / "fine_dnl.txt"
    path.write_text(text[: len(text) - 30])
    with pytest.raises(MeasureError):
        fine_dnl.unit_steps(path)


def test_dead_array():
    with pytest.raises(MeasureError):
        fine_dnl.dnl(np.zeros(63))


def test_script_fails_on_missing_table(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "bench" / "fine_dnl.py")], cwd=ROOT,
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert run.returncode != 0
    assert "dnl_lsb" not in run.stdout

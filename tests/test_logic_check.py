import subprocess
import sys

import pytest

import logic_check
from conftest import ROOT
from logic_check import CheckError

CASES = ROOT / "tests" / "cases"


def read_case(name):
    return logic_check.read_figure((CASES / name).read_text(), "logic.failures")


# FIGURE LINES
def test_figure_is_read():
    assert read_case("logic_three_failures.log") == 3


@pytest.mark.parametrize("case", ["logic_no_figure.log", "logic_garbled.log", "logic_twice.log"])
def test_bad_figure_fails(case):
    with pytest.raises(CheckError):
        read_case(case)


# SIMULATIONS THAT DO NOT FINISH CLEANLY
@pytest.mark.parametrize("case, says", [
    ("logic_crash_tb.sv", "exit status"),
    ("logic_endless_tb.sv", "timed out"),
    ("logic_broken_tb.sv", "did not compile"),
])
def test_bad_simulation_fails(tmp_path, case, says):
    with pytest.raises(CheckError, match=says):
        logic_check.simulate("logic.failures", [CASES / case], tmp_path)


def test_missing_simulator_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "bench" / "logic_check.py")], cwd=ROOT,
                         env={"PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert run.returncode != 0
    assert "=" not in run.stdout
    assert "iverilog could not run" in run.stderr

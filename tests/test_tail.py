import subprocess
import sys

import numpy as np
import pytest

import tail
from conftest import ROOT, uneven_time, write_table
from waveform import MeasureError

VDD = 1.2
ENABLE = 20e-9


def tail_table(dips=(0.0, 0.0, 0.0, 0.0), drops=(0.004, 0.006, 0.008, 0.010), stop=300e-9):
    """The tail at 0.30 V after enable, each drain its drop below the tail, and each Vdsat at
    0.13 V with a 5 ns bump of its dip at 150 ns."""
    time = np.append(uneven_time(stop, step=50e-12)[:-1], stop)
    on = time > ENABLE
    level = np.where(on, 0.30, 0.0)
    table = {"time": time, "v(en)": np.where(on, VDD, 0.0), "v(xdut.tail)": level,
             "v(xdut.nb)": np.where(on, 0.45, 0.0)}
    bump = np.exp(-((time - 150e-9) / 5e-9) ** 2)
    for bit in range(4):
        table[f"v(xdut.xdac.x{bit})"] = level - np.where(on, drops[bit], 0.0)
        table[f"vdsat{bit}"] = 0.13 + dips[bit] * bump
    return table


def run_post(tmp_path):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "tail.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)


# KNOWN ANSWERS
def test_margin_is_the_lowest_drain_less_vdsat_from_enable():
    figures = tail.measure(tail_table(dips=(0.0, 0.0, 0.05, 0.0)))
    # 0.30 V less the 8 mV drop of bit 2 and 0.13 + 0.05 V of Vdsat
    assert figures["margin_mv"] == pytest.approx(300 - 8 - 130 - 50, abs=0.5)
    assert figures["switch_drop_mv"] == pytest.approx(10, abs=1e-6)


def test_worst_bit_is_taken_in_either_order():
    low_first = tail.measure(tail_table(dips=(0.06, 0.0, 0.0, 0.03), drops=(0.010, 0.0, 0.0, 0.004)))
    low_last = tail.measure(tail_table(dips=(0.03, 0.0, 0.0, 0.06), drops=(0.004, 0.0, 0.0, 0.010)))
    assert low_first["margin_mv"] == pytest.approx(low_last["margin_mv"], abs=1e-6)
    assert low_first["margin_mv"] == pytest.approx(300 - 10 - 130 - 60, abs=0.5)


def test_time_before_enable_is_left_out():
    table = tail_table()
    # before enable the drains sit at 0 V, far below any Vdsat
    assert tail.measure(table)["margin_mv"] == pytest.approx(300 - 10 - 130, abs=0.5)


def test_post_script_prints_the_figures(tmp_path):
    write_table(tmp_path / "tail.txt", tail_table(dips=(0.0, 0.05, 0.0, 0.0)))
    run = run_post(tmp_path)
    assert run.returncode == 0, run.stderr
    assert float(run.stdout.split("margin_mv =")[1].split()[0]) == pytest.approx(300 - 6 - 180, abs=0.5)


# IMPLAUSIBLE RUNS
def test_replica_without_vdsat_fails():
    table = tail_table()
    table["vdsat1"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="replica 1"):
        tail.measure(table)


def test_tail_column_holding_a_vdsat_fails():
    table = tail_table()
    table["v(xdut.tail)"] = table["vdsat0"]
    with pytest.raises(MeasureError, match="above TAIL"):
        tail.measure(table)


def test_run_cut_short_fails():
    with pytest.raises(MeasureError, match="ends at"):
        tail.measure(tail_table(stop=200e-9))


# MISSING AND GARBLED INPUT
def test_missing_table_fails(tmp_path):
    run = run_post(tmp_path)
    assert run.returncode != 0 and "missing" in run.stderr


def test_missing_replica_column_fails(tmp_path):
    table = tail_table()
    del table["vdsat2"]
    write_table(tmp_path / "tail.txt", table)
    run = run_post(tmp_path)
    assert run.returncode != 0 and "vdsat2" in run.stderr
    assert run.stdout == ""


def test_garbled_number_fails(tmp_path):
    path = write_table(tmp_path / "tail.txt", tail_table())
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e-", "e~", 1)
    path.write_text("\n".join(lines) + "\n")
    run = run_post(tmp_path)
    assert run.returncode != 0 and "unreadable" in run.stderr
    assert run.stdout == ""

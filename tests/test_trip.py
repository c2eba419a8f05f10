import shutil
import subprocess
import sys

import numpy as np
import pytest

import trip
from conftest import ROOT, uneven_time, write_table
from waveform import MeasureError

VDD = 1.2
LEVELS = [0.75, 0.805, 0.82, 0.83, 0.84, 0.85, 0.86, 0.87, 0.895, 0.95]
FIRST_FALL, PERIOD = 10e-9, 40e-9


def trip_table(threshold=0.853, levels=LEVELS, inverted=False, above_level=VDD, stop=376e-9):
    """The bench's run as it should look: the swing steps at each rising clock edge and ABOVE
    takes the decision 1 ns after each falling edge."""
    time = uneven_time(stop)
    phase = (time - FIRST_FALL) % PERIOD
    clk = np.where((time >= FIRST_FALL) & (phase < PERIOD / 2), 0.0, VDD)

    rises = np.maximum(0, np.floor((time - FIRST_FALL - PERIOD / 2) / PERIOD) + 1).astype(int)
    vpp = np.array(levels)[np.minimum(rises, len(levels) - 1)]
    carrier = 0.25 * vpp * np.sin(2 * np.pi * 2.41e9 * time)

    decided = np.floor((time - FIRST_FALL - 1e-9) / PERIOD).astype(int)
    judged = np.array(levels)[np.clip(decided, 0, len(levels) - 1)]
    high = (judged >= threshold) != inverted
    above = np.where((decided >= 0) & high, above_level, 0.0)
    return {"time": time, "v(outp)": VDD + carrier, "v(outn)": VDD - carrier,
            "v(clk)": clk, "v(above)": above, "v(vdd)": np.full_like(time, VDD)}


def cut(table, stop):
    keep = table["time"] <= stop
    return {name: column[keep] for name, column in table.items()}


def run_post(tmp_path, source=None):
    if source is not None:
        shutil.copy(source, tmp_path / "trip.txt")
    return subprocess.run([sys.executable, str(ROOT / "bench" / "trip.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)


# KNOWN ANSWERS
def test_trip_lies_between_the_last_low_and_the_first_high_swing():
    assert trip.measure(trip_table(0.853))["trip_vpp"] == pytest.approx(0.855, rel=1e-3)
    assert trip.measure(trip_table(0.81))["trip_vpp"] == pytest.approx(0.8125, rel=1e-3)


def test_trip_reads_the_differential_swing_not_one_side():
    table = trip_table(0.853)
    table["v(outn)"] = np.full_like(table["time"], VDD)
    assert trip.measure(table)["trip_vpp"] == pytest.approx(0.5 * 0.855, rel=1e-3)


def test_post_script_prints_the_figure(tmp_path):
    write_table(tmp_path / "trip.txt", trip_table(0.853))
    run = run_post(tmp_path)
    assert run.returncode == 0, run.stderr
    assert float(run.stdout.split("trip_vpp =")[1]) == pytest.approx(0.855, rel=1e-3)


# WRONG POLARITY OR NO DECISION
def test_inverted_above_is_high_at_the_lowest_swing_and_fails():
    with pytest.raises(MeasureError, match="already high"):
        trip.measure(trip_table(0.853, inverted=True))


def test_above_that_never_rises_fails():
    with pytest.raises(MeasureError, match="never went high"):
        trip.measure(trip_table(1.0))


def test_undecided_above_fails():
    with pytest.raises(MeasureError, match="undecided"):
        trip.measure(trip_table(0.853, above_level=0.5 * VDD))


def test_falling_swing_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        trip.measure(trip_table(0.853, levels=LEVELS[::-1]))


# MISSING, GARBLED AND TRUNCATED INPUT
def test_run_cut_short_fails():
    with pytest.raises(MeasureError, match="cut short"):
        trip.measure(cut(trip_table(0.853), 200e-9))


def test_missing_table_fails(tmp_path):
    run = run_post(tmp_path)
    assert run.returncode != 0 and "missing" in run.stderr


@pytest.mark.parametrize("case", ["trip_garbled.txt", "trip_truncated.txt", "trip_no_clock_column.txt"])
def test_bad_table_fails(tmp_path, case):
    run = run_post(tmp_path, ROOT / "tests" / "cases" / case)
    assert run.returncode != 0
    assert run.stdout == ""

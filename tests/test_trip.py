import shutil
import subprocess
import sys

import numpy as np
import pytest

import trip
from conftest import ROOT, uneven_time, write_table
from waveform import MeasureError

VDD = 1.2
FIRST, STEP = 0.83, 0.032  # the bench's first level and first step
FALLS = 25e-9 + 40e-9 * np.arange(8)  # falling clock edges; the last seven are judged
CAPTURE = 5e-9  # the bench takes ABOVE this long after each judged edge


def levels(threshold, inverted=False):
    """Swing judged at each falling edge as the bench's successive approximation sets it."""
    level, judged = FIRST, [FIRST]
    for bit in range(7):
        judged.append(level)
        high = (level >= threshold) != inverted
        if bit < 6:
            level += STEP / 2**bit * (-1 if high else 1)
    return np.array(judged)


def trip_table(threshold=0.8337, inverted=False, above_level=VDD, stop=312e-9, flip=None):
    """The bench's run as it should look: the swing changes 5 ns after each judged edge and ABOVE
    takes the decision 1 ns after each falling edge. flip inverts the decision of one edge."""
    judged = levels(threshold, inverted)
    time = uneven_time(stop)
    clk = np.where(((time - 5e-9) % 40e-9 < 20e-9) & (time >= 5e-9), VDD, 0.0)

    changes = FALLS + CAPTURE
    index = np.clip(np.searchsorted(changes, time) , 0, len(judged) - 1)
    vpp = judged[index]
    carrier = 0.25 * vpp * np.sin(2 * np.pi * 2.41e9 * time)

    decided = np.searchsorted(FALLS + 1e-9, time) - 1
    high = (judged[np.clip(decided, 0, len(judged) - 1)] >= threshold) != inverted
    if flip is not None:
        high = np.where(decided == flip, ~high, high)
    above = np.where((decided >= 0) & high, above_level, 0.0)
    return {"time": time, "v(outp)": VDD + carrier, "v(outn)": VDD - carrier,
            "v(clk)": clk, "v(above)": above, "v(vdd)": np.full_like(time, VDD),
            "v(pk)": 0.6 + 0.16 * (vpp - threshold), "v(ref)": np.full_like(time, 0.6)}


def cut(table, stop):
    keep = table["time"] <= stop
    return {name: column[keep] for name, column in table.items()}


def run_post(tmp_path, source=None):
    if source is not None:
        shutil.copy(source, tmp_path / "trip.txt")
    return subprocess.run([sys.executable, str(ROOT / "bench" / "trip.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)


# KNOWN ANSWERS
@pytest.mark.parametrize("threshold", [0.8337, 0.8121, 0.8502])
def test_trip_is_bracketed_within_a_millivolt(threshold):
    figures = trip.measure(trip_table(threshold))
    assert figures["trip_vpp"] == pytest.approx(threshold, abs=1e-3)
    assert 0 < figures["bracket_mv"] <= 1.1


def test_trip_reads_the_differential_swing_not_one_side():
    table = trip_table(0.8337)
    table["v(outn)"] = np.full_like(table["time"], VDD)
    assert trip.measure(table)["trip_vpp"] == pytest.approx(0.5 * 0.8337, abs=1e-3)


def test_post_script_prints_the_figure(tmp_path):
    write_table(tmp_path / "trip.txt", trip_table(0.8337))
    run = run_post(tmp_path)
    assert run.returncode == 0, run.stderr
    assert float(run.stdout.split("trip_vpp =")[1].split()[0]) == pytest.approx(0.8337, abs=1e-3)


# WRONG POLARITY OR NO DECISION
def test_inverted_above_fails():
    with pytest.raises(MeasureError, match="bracketed|every level|never"):
        trip.measure(trip_table(0.8337, inverted=True))


def test_above_that_never_rises_fails():
    with pytest.raises(MeasureError, match="never went high"):
        trip.measure(trip_table(1.0))


def test_above_that_never_falls_fails():
    with pytest.raises(MeasureError, match="high at every level"):
        trip.measure(trip_table(0.5))


def test_undecided_above_fails():
    with pytest.raises(MeasureError, match="undecided"):
        trip.measure(trip_table(0.8337, above_level=0.5 * VDD))


def test_decision_far_from_the_threshold_fails():
    # the second judged edge sits 28 mV above the threshold; a low decision there leaves no bracket
    with pytest.raises(MeasureError, match="bracketed"):
        trip.measure(trip_table(0.8337, flip=2))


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

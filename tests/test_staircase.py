import re
import subprocess
import sys

import numpy as np
import pytest

import landing_record
import staircase
import trip
from conftest import ROOT, uneven_time, write_table
from test_trip import CAPTURE, FALLS, levels, trip_table
from waveform import MeasureError

VDD = 1.32
FREQUENCY = 2.41e9
FIRST_STEP = 365e-9 + 73e-12  # the deck's first code step
SWINGS = {8: 0.713, 9: 0.858, 10: 0.997, 11: 1.133}  # Vpp, set per code
OFFSETS = {8: -14.7, 9: 7.7, 10: 30.4, 11: 53.1}  # mV, PK minus REF at the judging edge
DRIFT = 0.5e6  # V/s: PK minus REF rises 10 mV over the 20 ns from the judging edge to the next step
RIPPLE = 0.02  # V, at twice the tank frequency on PK
ABOVE_FROM = 0.0  # V, the comparator's threshold on PK minus REF in the synthetic runs


def stair_table(last=11, stop=None, clock_period=40e-9, swings=SWINGS, offsets=OFFSETS):
    """The staircase bench's run as it should look: code 8 until the first step, then one code a clock,
    each settling within 2 ns; the comparator's falling edge 20 ns after each step."""
    stop = stop or FIRST_STEP + (last - 9) * 40e-9 + 26e-9
    time = uneven_time(stop)
    phase = (time - 5e-9) % clock_period
    clk = np.where((time >= 5e-9) & (phase < 0.5 * clock_period), VDD, 0.0)
    steps = FIRST_STEP + 40e-9 * np.arange(last - 8)
    code = 8 + np.searchsorted(steps, time, side="right")
    since = time - np.concatenate([[FIRST_STEP - 40e-9], steps])[code - 8]

    swing = np.array([swings[value] for value in code])
    before = np.array([swings[max(value - 1, 8)] for value in code])
    swing = swing - (swing - before) * np.exp(-np.maximum(since, 0.0) / 0.4e-9)
    # PK minus REF takes the value of the table at the judging edge, 20 ns after the step, and drifts on.
    difference = 1e-3 * np.array([offsets[value] for value in code]) + DRIFT * (since - 20e-9)
    carrier = np.sin(2 * np.pi * FREQUENCY * time)
    pk = 0.6 + difference + 0.5 * RIPPLE * np.sin(4 * np.pi * FREQUENCY * time + 0.7)
    table = {"time": time, "v(outp)": 0.9 + 0.25 * swing * carrier, "v(outn)": 0.9 - 0.25 * swing * carrier,
             "v(xdut.pk)": pk, "v(xdut.ref)": np.full_like(time, 0.6), "v(clk)": clk,
             "v(en)": np.where(time > 10e-9, VDD, 0.0), "v(code_last)": np.full_like(time, float(last))}
    # ABOVE takes each decision 1 ns after the falling edge and holds it to the next
    falls = 5e-9 + clock_period / 2 + clock_period * np.arange(int(stop / clock_period) + 1)
    decided = np.searchsorted(falls + 1e-9, time) - 1
    judged_code = np.where(decided >= 0, code[np.searchsorted(time, falls[np.clip(decided, 0, None)]) - 1], 8)
    judged = 1e-3 * np.array([offsets[value] for value in judged_code])
    table["v(above)"] = np.where((decided >= 0) & (judged > ABOVE_FROM), VDD, 0.0)
    for bit in range(4):
        table[f"v(da{bit})"] = VDD * ((code >> bit) & 1)
    return table


def cut(table, stop):
    keep = table["time"] <= stop
    return {name: column[keep] for name, column in table.items()}


def run_post(tmp_path, table=None):
    if table is not None:
        write_table(tmp_path / "staircase.txt", table)
    return subprocess.run([sys.executable, str(ROOT / "bench" / "staircase.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)


# KNOWN ANSWERS
@pytest.fixture(scope="module")
def staircase_figures():
    return staircase.measure(stair_table())


def test_every_code_is_judged_once(staircase_figures):
    names = [f"{kind}_code{code}{unit}" for code in SWINGS for kind, unit in (("swing", "_vpp"), ("pkref", "_mv"), ("above", ""))]
    assert sorted(staircase_figures) == sorted(names)


def test_comparator_decision_after_each_judging_edge(staircase_figures):
    assert [staircase_figures[f"above_code{code}"] for code in SWINGS] == [0, 1, 1, 1]


def test_undecided_comparator_fails():
    table = stair_table()
    table["v(above)"] = np.where(table["v(above)"] > 0, 0.5 * VDD, 0.0)
    with pytest.raises(MeasureError, match="undecided"):
        staircase.measure(table)


@pytest.mark.parametrize("code", list(SWINGS))
def test_differential_swing_of_the_judged_code(staircase_figures, code):
    assert staircase_figures[f"swing_code{code}_vpp"] == pytest.approx(SWINGS[code], rel=1e-3)


@pytest.mark.parametrize("code", list(SWINGS))
def test_pk_minus_ref_just_before_the_falling_edge(staircase_figures, code):
    # The window ends at the edge, so its mean sits about 1 ns of drift (0.5 mV) under the edge's value;
    # the rising edge 20 ns later would read 10 mV higher, and REF minus PK would change the sign.
    assert staircase_figures[f"pkref_code{code}_mv"] == pytest.approx(OFFSETS[code] - 0.5, abs=0.3)


def test_ripple_at_twice_the_tank_frequency_averages_out():
    time = uneven_time(10e-9)
    tank = np.sin(2 * np.pi * FREQUENCY * time)
    for phase in (0.0, 1.1, 2.3):
        ripple = 0.003 + 0.02 * np.sin(4 * np.pi * FREQUENCY * time + phase)
        assert staircase.pk_ref_before(time, tank, ripple, 9e-9) == pytest.approx(0.003, abs=2e-5)


def test_post_script_prints_every_code(tmp_path):
    run = run_post(tmp_path, stair_table(last=10))
    assert run.returncode == 0, run.stderr
    printed = dict(re.findall(r"(\w+) = (\S+)", run.stdout))
    assert sorted(printed) == sorted(f"{kind}_code{code}{unit}" for code in (8, 9, 10) for kind, unit in (("swing", "_vpp"), ("pkref", "_mv"), ("above", "")))
    assert float(printed["swing_code9_vpp"]) == pytest.approx(SWINGS[9], rel=1e-3)


# TIMING FAULTS
def test_clock_at_twice_the_rate_fails():
    with pytest.raises(MeasureError, match="falling clock edges"):
        staircase.measure(stair_table(clock_period=20e-9))


def test_code_that_never_steps_fails():
    table = stair_table()
    for bit in range(4):
        table[f"v(da{bit})"] = np.full_like(table["time"], VDD * ((8 >> bit) & 1))
    with pytest.raises(MeasureError, match="never leaves"):
        staircase.measure(table)


def test_code_that_skips_fails():
    table = stair_table()
    table["v(da0)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="other than one step"):
        staircase.measure(table)


# MISSING, GARBLED AND TRUNCATED INPUT
@pytest.mark.parametrize("stop", [FIRST_STEP + 40e-9 + 10e-9, FIRST_STEP + 40e-9 + 30e-9, FIRST_STEP + 80e-9 + 22e-9, 300e-9])
def test_run_cut_short_fails(stop):
    with pytest.raises(MeasureError, match="cut short|never leaves|before ABOVE"):
        staircase.measure(cut(stair_table(), stop))


def test_highest_code_not_whole_fails():
    table = stair_table()
    table["v(code_last)"] = np.full_like(table["time"], 10.5)
    with pytest.raises(MeasureError, match="whole"):
        staircase.measure(table)


def test_missing_table_fails(tmp_path):
    run = run_post(tmp_path)
    assert run.returncode != 0 and "missing" in run.stderr


@pytest.mark.parametrize("column", ["v(xdut.pk)", "v(xdut.ref)", "v(code_last)", "v(clk)", "v(above)"])
def test_missing_column_fails(tmp_path, column):
    table = stair_table(last=9)
    del table[column]
    run = run_post(tmp_path, table)
    assert run.returncode != 0 and "no column" in run.stderr
    assert run.stdout == ""


def test_garbled_table_fails(tmp_path):
    path = write_table(tmp_path / "staircase.txt", stair_table(last=9))
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    run = run_post(tmp_path)
    assert run.returncode != 0 and run.stdout == ""


# TRIP TESTBENCH: PK MINUS REF AT THE THRESHOLD
def trip_with_detector(threshold, offset_mv, slope=0.16):
    """The trip bench's run with PK minus REF following the swing before each edge, offset_mv at the threshold."""
    table, judged = trip_table(threshold), levels(threshold)
    time = table["time"]
    swing = judged[np.clip(np.searchsorted(FALLS + CAPTURE, time), 0, len(judged) - 1)]
    table["v(ref)"] = np.full_like(time, 0.6)
    table["v(pk)"] = 0.6 + 1e-3 * offset_mv + slope * (swing - threshold) + 0.01 * np.sin(4 * np.pi * 2.41e9 * time)
    return table


@pytest.mark.parametrize("offset_mv", [2.5, -3.0])
def test_pk_minus_ref_at_the_trip(offset_mv):
    # the bracket is within 1 mV of swing, so 0.16 V/V moves PK minus REF by 0.1 mV at most
    figures = trip.figures(trip_with_detector(0.8337, offset_mv))
    assert figures["pkref_trip_mv"] == pytest.approx(offset_mv, abs=0.15)
    assert figures["trip_vpp"] == pytest.approx(0.8337, abs=1e-3)


def test_trip_without_detector_columns_fails():
    table = trip_with_detector(0.8337, 2.5)
    del table["v(pk)"]
    with pytest.raises(KeyError):
        trip.figures(table)


# SEARCH TIMING OF THE DECK
def test_deck_steps_where_the_search_logic_does():
    rtl = (ROOT / "rtl" / "dco_search.sv").read_text()
    start = int(re.search(r"START_CODE = 4'd(\d+)", rtl)[1])
    hold = int(re.search(r"HOLD_CYCLES = (\d+)", rtl)[1])
    deck = (ROOT / "bench" / "staircase.sp").read_text()
    param = dict(re.findall(r"\b(\w+)=([\w.]+)", "\n".join(re.findall(r"(?m)^\.param (.*)", deck))))
    seconds = lambda text: float(text.replace("n", "e-9").replace("p", "e-12"))
    ten, tsearch, period = seconds(param["ten"]), seconds(param["tsearch"]), seconds(param["period"])
    first_edge = 5e-9 + period * np.ceil((ten - 5e-9) / period)  # first rising clock edge after EN
    assert int(param["start"]) == start == staircase.START == landing_record.START
    # two synchroniser edges, then HOLD_CYCLES edges in HOLD; the next edge may raise the code
    assert tsearch == pytest.approx(first_edge + (2 + hold) * period, abs=1e-12)


# LANDING ARITHMETIC
def figures_of(swings, differences, first=8, above_from=0.0):
    found = {}
    for index, (swing, difference) in enumerate(zip(swings, differences)):
        found[f"swing_code{first + index}_vpp"] = swing
        found[f"pkref_code{first + index}_mv"] = difference
        found[f"above_code{first + index}"] = int(difference > above_from)
    return found


STAIR = ([0.71, 0.85, 0.98, 1.11], [-15.0, 5.0, 25.0, 45.0])  # codes 8 to 11


def test_trip_in_the_search_is_interpolated_in_pk_minus_ref():
    trip_swing, bracketed = landing_record.trip_in_search(*STAIR, 0.0)
    assert trip_swing == pytest.approx(0.71 + 15 / 20 * 0.14)
    assert bracketed


def test_landing_at_nominal_and_at_three_sigma():
    row = landing_record.landing_row(figures_of(*STAIR), 4.5, 11)
    assert row["trip"] == pytest.approx(0.71 + 19.5 / 20 * 0.14)  # 0.8465
    assert row["nominal"] == (9, 0.85, False)
    assert row["high"] == (10, 0.98, False)  # 0.8602 is past code 9
    assert row["low"] == (9, 0.85, False)
    assert row["margin_low_mv"] == pytest.approx(50.0)
    assert row["margin_high_mv"] == pytest.approx(20.0)


def test_comparator_of_the_run_is_reported_beside_the_threshold():
    row = landing_record.landing_row(figures_of(*STAIR, above_from=10.0), 4.5, 11)
    assert row["nominal"][0] == 9 and row["comparator"] == 10
    figures = figures_of(*STAIR)
    del figures["above_code9"]
    with pytest.raises(landing_record.LandingError, match="above_code9"):
        landing_record.landing_row(figures, 4.5, 11)


def test_trip_below_the_start_code_lands_there():
    row = landing_record.landing_row(figures_of(*STAIR), -20.0, 11)
    assert not row["bracketed"]
    assert row["nominal"][0] == row["low"][0] == 8
    assert row["trip"] == pytest.approx(0.71 - 5 / 20 * 0.14)


def test_trip_above_every_code_of_a_short_run_fails():
    with pytest.raises(landing_record.LandingError, match="last of the run"):
        landing_record.landing_row(figures_of(*STAIR), 60.0, 11)


def test_trip_above_the_top_code_runs_out_of_codes():
    swings = [0.40 + 0.05 * k for k in range(8)]
    differences = [-60.0 + 7.0 * k for k in range(8)]
    row = landing_record.landing_row(figures_of(swings, differences), 0.0, 15)
    assert row["nominal"] == (15, pytest.approx(0.75), True)


def test_run_that_stops_before_its_last_code_fails():
    with pytest.raises(landing_record.LandingError, match="not to 12"):
        landing_record.landing_row(figures_of(*STAIR), 0.0, 12)


def test_missing_or_falling_figures_fail():
    figures = figures_of(*STAIR)
    del figures["pkref_code10_mv"]
    with pytest.raises(landing_record.LandingError, match="pkref_code10_mv"):
        landing_record.landing_row(figures, 0.0, 11)
    with pytest.raises(landing_record.LandingError, match="does not rise"):
        landing_record.landing_row(figures_of([0.71, 0.85, 0.84, 1.11], STAIR[1]), 0.0, 11)
    with pytest.raises(landing_record.LandingError, match="fewer than two"):
        landing_record.landing_row({}, 0.0, 11)


def test_post_log_is_read_strictly():
    assert landing_record.read_figures("swing_code8_vpp = 0.713\npkref_code8_mv = -14.7\n") == {"swing_code8_vpp": 0.713, "pkref_code8_mv": -14.7}
    for garbled in ("swing_code8_vpp = 0.7x3\n", "staircase: the run is cut short\n", "swing_code8_vpp 0.713\n"):
        with pytest.raises(ValueError):
            landing_record.read_figures(garbled)


def result(kind, corner, coarse, figures=None, fault=None):
    return {"kind": kind, "corner": corner, "coarse": coarse, "cpu_s": 100.0, "figures": figures or {}, "fault": fault}


def rows_for(stairs, monkeypatch):
    """Staircase results at ff_hot, each given its swings at codes 9 and 10, all against a trip
    threshold of 0 mV, which puts the trip 5% of the way from code 9 to code 10."""
    monkeypatch.setattr(landing_record, "search_threshold", lambda runs: (0.0, -1.0, 1.0))
    results = [result("trip", "ff_hot", 32, {"trip_vpp": 0.83, "pkref_trip_mv": 0.0})]
    for coarse, (nine, ten) in stairs:
        results.append(result("staircase", "ff_hot", coarse, figures_of([0.71, nine, ten, 1.11], [-20.0, -1.0, 19.0, 39.0])))
    rows, _ = landing_record.landings(results)
    return rows


@pytest.fixture
def last_eleven(monkeypatch):
    monkeypatch.setitem(landing_record.LAST, "ff_hot", 11)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_picks_the_extremes_in_either_order(reverse, last_eleven, monkeypatch):
    # at 3 sigma high both land on code 10, at 3 sigma low both on code 9
    stairs = [(1, (0.835, 0.99)), (2, (0.845, 0.98))]
    (top, bottom), = landing_record.worst(rows_for(stairs[::-1] if reverse else stairs, monkeypatch)).values()
    assert top == (1, (10, 0.99, False))
    assert bottom == (1, (9, 0.835, False))
    stairs = [(1, (0.845, 0.98)), (2, (0.835, 0.99))]
    (top, bottom), = landing_record.worst(rows_for(stairs[::-1] if reverse else stairs, monkeypatch)).values()
    assert top == (2, (10, 0.99, False))
    assert bottom == (2, (9, 0.835, False))


def test_failed_runs_are_rows_and_fail_the_record(tmp_path, monkeypatch, last_eleven):
    results = [result("trip", "ff_hot", 32, fault="trip: the run is cut short"),
               result("staircase", "ff_hot", 16, figures_of(*STAIR)),
               result("staircase", "ff_hot", 17, fault="ngspice: Timestep too small"),
               result("staircase", "ff_hot", 61, figures_of(*STAIR))]
    monkeypatch.setattr(landing_record, "run_all", lambda jobs: results)
    out = tmp_path / "landing.rst"
    assert landing_record.main([str(out), "--corners", "ff_hot"]) == 1
    text = out.read_text()
    assert text.startswith(".. Written by bench/landing_record.py")
    assert "Timestep too small" in text and "no trip run" in text
    assert "2 of 4 runs failed" in text


def test_record_that_ran_passes(tmp_path, monkeypatch, last_eleven):
    results = [result("trip", "ff_hot", 16, {"trip_vpp": 0.83, "pkref_trip_mv": 0.0}),
               result("staircase", "ff_hot", 16, figures_of(*STAIR))]
    monkeypatch.setattr(landing_record, "run_all", lambda jobs: results)
    assert landing_record.main([str(tmp_path / "landing.rst"), "--corners", "ff_hot"]) == 0


def test_plan_covers_every_code_at_ff_hot_and_the_eighths_elsewhere():
    jobs = landing_record.plan()
    assert len([job for job in jobs if job[:2] == ("staircase", "ff_hot")]) == 64
    assert [job[2] for job in jobs if job[:2] == ("staircase", "ss_cold")] == [0, 7, 8, 15, 16, 23, 24, 31, 32, 39, 40, 47, 48, 55, 56, 63]
    assert [job[2] for job in jobs if job[:2] == ("trip", "tt")] == [32]
    assert landing_record.plan(["ff_hot"], {16, 61}) == [("staircase", "ff_hot", 16), ("staircase", "ff_hot", 61),
                                                          ("trip", "ff_hot", 32)]


# THRESHOLD INSIDE THE SEARCH
@pytest.mark.parametrize("reverse", [False, True])
def test_threshold_lies_between_the_decisions_of_every_staircase(reverse):
    # one staircase trips between -15 and 5 mV, the other between 3 and 23 mV: 3 to 5 mV is left
    runs = [figures_of(*STAIR, above_from=4.0), figures_of([0.71, 0.85, 0.98, 1.11], [-17.0, 3.0, 23.0, 43.0], above_from=4.0)]
    middle, below, above = landing_record.search_threshold(runs[::-1] if reverse else runs)
    assert (below, above) == (3.0, 5.0)
    assert middle == pytest.approx(4.0)


def test_threshold_that_moves_between_staircases_is_reported_reversed():
    runs = [figures_of(*STAIR, above_from=10.0), figures_of([0.71, 0.85, 0.98, 1.11], [-15.0, 4.0, 25.0, 45.0])]
    _, below, above = landing_record.search_threshold(runs)
    assert below > above


def test_threshold_without_both_decisions_fails():
    with pytest.raises(landing_record.LandingError, match="only one way"):
        landing_record.search_threshold([figures_of(*STAIR, above_from=100.0)])

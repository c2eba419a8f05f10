import numpy as np
import pytest

from conftest import ROOT, uneven_time, write_table
from waveform import MeasureError, crossings, envelope, extrema, frequency, logic_edge, read_table, swing_pp, window


def sine(time, vpp, freq, offset=0.0, phase=0.3):
    return offset + 0.5 * vpp * np.sin(2 * np.pi * freq * time + phase)


def test_swing_and_frequency_of_an_unevenly_sampled_sine():
    time = uneven_time(20e-9)
    tank = sine(time, 0.9, 2.41e9, offset=1.2)
    assert swing_pp(time, tank) == pytest.approx(0.9, rel=2e-4)
    assert frequency(time, tank) == pytest.approx(2.41e9, rel=1e-5)


def test_peaks_are_interpolated_between_coarse_samples():
    time = np.arange(0, 10e-9, 40e-12)  # ten samples a cycle
    tank = sine(time, 1.0, 2.37e9)
    cycles = np.floor(time * 2.37e9).astype(int)
    raw = np.mean([tank[cycles == n].max() - tank[cycles == n].min() for n in range(1, cycles.max())])
    assert raw < 0.99
    assert swing_pp(time, tank) == pytest.approx(1.0, rel=2e-3)


def test_extrema_find_maxima_and_minima_at_the_right_times():
    time = uneven_time(4e-9)
    tank = sine(time, 2.0, 1e9, phase=0.0)
    high_times, highs = extrema(time, tank, "max")
    low_times, lows = extrema(time, tank, "min")
    assert high_times[:2] == pytest.approx([0.25e-9, 1.25e-9], abs=2e-12)
    assert low_times[:2] == pytest.approx([0.75e-9, 1.75e-9], abs=2e-12)
    assert highs == pytest.approx(1.0, abs=1e-4)
    assert lows == pytest.approx(-1.0, abs=1e-4)


def test_crossings_tell_rising_from_falling_edges():
    time = np.linspace(0.01e-9, 1.01e-9, 1001)
    value = sine(time, 2.0, 2e9, phase=0.0)
    assert crossings(time, value, 0.0, "rise") == pytest.approx([0.5e-9, 1.0e-9], abs=1e-14)
    assert crossings(time, value, 0.0, "fall") == pytest.approx([0.25e-9, 0.75e-9], abs=1e-14)
    with pytest.raises(ValueError):
        crossings(time, value, 0.0, "up")


def test_logic_edge_wants_exactly_one_edge():
    time = np.linspace(0, 10e-9, 1001)
    rise = np.where(time > 3e-9, 1.2, 0.0)
    assert logic_edge(time, rise, "EN") == pytest.approx(3e-9, abs=1e-11)
    assert logic_edge(time, 1.2 - rise, "C5", "fall") == pytest.approx(3e-9, abs=1e-11)
    with pytest.raises(MeasureError):
        logic_edge(time, np.zeros_like(time), "EN")
    with pytest.raises(MeasureError):
        logic_edge(time, rise + np.where((time > 1e-9) & (time < 2e-9), 1.2, 0.0), "EN")


def test_envelope_follows_a_growing_oscillation():
    time = uneven_time(20e-9)
    grow = 0.01 * np.exp(time / 4e-9)
    times, swings = envelope(time, grow * np.sin(2 * np.pi * 2.4e9 * time))
    expected = 0.01 * np.exp(times / 4e-9) * (1 + np.exp(-0.5 / 2.4e9 / 4e-9))
    assert swings[5:] == pytest.approx(expected[5:], rel=5e-3)


def test_window_refuses_a_run_that_stops_short():
    time = np.linspace(0, 10e-9, 11)
    t, value = window(time, time * 2, start=2e-9, stop=5e-9)
    assert t[0] == pytest.approx(2e-9) and t[-1] == pytest.approx(5e-9)
    with pytest.raises(MeasureError):
        window(time, time, start=2e-9, stop=12e-9)


def test_too_few_cycles_fail():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(MeasureError):
        frequency(time, sine(time, 1.0, 2e9))
    with pytest.raises(MeasureError):
        swing_pp(time, sine(time, 1.0, 2e9))


def test_read_table_by_name(tmp_path):
    path = write_table(tmp_path / "t.txt", {"time": np.arange(3.0), "v(outp)": np.ones(3)})
    table = read_table(path, ["time", "V(OUTP)"])
    assert table["v(outp)"] == pytest.approx([1, 1, 1])


@pytest.mark.parametrize("case", ["table_garbled.txt", "table_truncated.txt", "table_header_only.txt", "table_nan.txt"])
def test_bad_tables_fail(case):
    with pytest.raises(MeasureError):
        read_table(ROOT / "tests" / "cases" / case)


def test_missing_table_and_column_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt")
    path = write_table(tmp_path / "t.txt", {"time": np.arange(3.0)})
    with pytest.raises(MeasureError):
        read_table(path, ["time", "v(outn)"])

import subprocess
import sys

import numpy as np
import pytest

import coverage as coverage_post
import powerup
import pushing
import retune
import search
import startup
import step
from conftest import ROOT, uneven_time
from waveform import MeasureError

VDD = 1.2


def logic(time, at, high=VDD):
    return np.where(time > at, high, 0.0)


def tank(time, vpp, freq=2.4e9):
    return 0.25 * vpp * np.sin(2 * np.pi * freq * time), -0.25 * vpp * np.sin(2 * np.pi * freq * time)


def search_table(done_at=300e-9, vpp=0.9, bufp=1.14, bufn=1.10, code=12, stop=400e-9):
    time = uneven_time(stop)
    outp, outn = tank(time, vpp)
    square = np.sign(np.sin(2 * np.pi * 2.4e9 * time))
    table = {"time": time, "v(outp)": VDD + outp, "v(outn)": VDD + outn,
             "v(bufp)": 0.6 + 0.5 * bufp * square, "v(bufn)": 0.6 - 0.5 * bufn * square,
             "v(done)": logic(time, done_at), "v(sat)": 0 * time, "v(en)": logic(time, 50e-9),
             "psup": np.full_like(time, 4.2e-3)}
    for bit in range(4):
        table[f"v(da{bit})"] = np.full_like(time, VDD * ((code >> bit) & 1))
    return table


def test_search_known_answers():
    figures = search.measure(search_table())
    assert figures["t_done_ns"] == pytest.approx(250, abs=0.05)
    assert figures["swing_vpp"] == pytest.approx(0.9, rel=1e-3)
    assert figures["fout_ghz"] == pytest.approx(2.4, rel=1e-5)
    assert figures["out_swing_pct"] == pytest.approx(100 * 1.10 / VDD, rel=1e-3)
    assert figures["power_mw"] == pytest.approx(4.2, rel=1e-9)
    assert figures["code"] == 12


def test_search_takes_the_smaller_buffer_swing_in_either_order():
    one = search.measure(search_table(bufp=1.14, bufn=1.10))["out_swing_pct"]
    other = search.measure(search_table(bufp=1.10, bufn=1.14))["out_swing_pct"]
    assert one == pytest.approx(other) == pytest.approx(100 * 1.10 / VDD, rel=1e-3)


def test_search_that_never_finishes_or_stops_short_fails():
    with pytest.raises(MeasureError):
        search.measure(search_table(done_at=1.0))
    with pytest.raises(MeasureError):
        search.measure(search_table(done_at=380e-9))


def powerup_table(ramp=1e-6, enable=3e-6, start=0.0):
    table = search_table(done_at=enable + 300e-9, stop=enable + 400e-9)
    time = table["time"]
    table["v(vdd)"] = np.clip(start + (VDD - start) * time / ramp, start, VDD)
    table["v(en)"] = logic(time, enable)
    return table


def test_powerup_known_answers():
    figures = powerup.measure_powerup(powerup_table())
    assert figures["ramp_ns"] == pytest.approx(1000, abs=1)
    assert figures["wait_ns"] == pytest.approx(2000, abs=1)
    assert figures["swing_vpp"] == pytest.approx(0.9, rel=1e-3)
    assert figures["code"] == 12


def test_powerup_from_a_settled_supply_or_with_en_before_vdd_fails():
    with pytest.raises(MeasureError, match="not from 0 V"):
        powerup.measure_powerup(powerup_table(start=0.5 * VDD))
    with pytest.raises(MeasureError, match="before VDD is up"):
        powerup.measure_powerup(powerup_table(ramp=3.5e-6))


def startup_table(tau=8e-9, start=1e-3, final=0.3, stop=320e-9):
    time = uneven_time(stop)
    enable = 20e-9
    amplitude = np.where(time < enable, start, np.minimum(start * np.exp((time - enable) / tau), final))
    outp, outn = 0.5 * amplitude * np.sin(2 * np.pi * 2.4e9 * time), -0.5 * amplitude * np.sin(2 * np.pi * 2.4e9 * time)
    return {"time": time, "v(outp)": VDD + outp, "v(outn)": VDD + outn, "v(en)": logic(time, enable)}


def test_startup_known_answer():
    figures = startup.measure(startup_table())
    # 2 mVpp growing e-fold every 8 ns reaches 0.4 Vpp after 8 ns x ln(200)
    assert figures["t_start_ns"] == pytest.approx(8 * np.log(200), abs=0.6)  # within a cycle
    assert figures["swing_vpp"] == pytest.approx(0.6, rel=1e-3)


def test_startup_twice_as_slow_is_seen():
    fast = startup.measure(startup_table(tau=8e-9))["t_start_ns"]
    slow = startup.measure(startup_table(tau=16e-9))["t_start_ns"]
    assert slow == pytest.approx(2 * fast, rel=0.03)


def test_startup_that_never_starts_fails():
    with pytest.raises(MeasureError):
        startup.measure(startup_table(final=0.15))


def band_table(freq, stop=150e-9):
    time = uneven_time(stop)
    outp, outn = tank(time, 0.9, freq)
    return {"time": time, "v(outp)": VDD + outp, "v(outn)": VDD + outn}


def test_coverage_keeps_the_runs_apart():
    figures = coverage_post.measure(band_table(2.18e9), band_table(2.79e9))
    assert figures == pytest.approx({"f_low_ghz": 2.18, "f_high_ghz": 2.79}, rel=1e-5)
    swapped = coverage_post.measure(band_table(2.79e9), band_table(2.18e9))
    assert swapped == pytest.approx({"f_low_ghz": 2.79, "f_high_ghz": 2.18}, rel=1e-5)


def supply_table(freq, vdd, stop=150e-9):
    table = band_table(freq, stop)
    table["v(vdd)"] = np.full_like(table["time"], vdd)
    return table


def test_pushing_known_slope_in_both_directions():
    up = pushing.measure(supply_table(2.4e9, 1.175), supply_table(2.4e9 + 0.5e6, 1.225))
    down = pushing.measure(supply_table(2.4e9 + 0.5e6, 1.175), supply_table(2.4e9, 1.225))
    assert up["mhz_per_v"] == pytest.approx(10, rel=0.02)
    assert down["mhz_per_v"] == pytest.approx(10, rel=0.02)


def test_pushing_without_a_supply_step_fails():
    with pytest.raises(MeasureError):
        pushing.measure(supply_table(2.4e9, 1.2), supply_table(2.4e9, 1.2))


def step_table(before=0.80, after=0.88, tau=3e-9, ring=0.0, stop=510e-9, at=260e-9):
    time = uneven_time(stop)
    after_step = np.clip(time - at, 0, None)
    vpp = np.where(time < at, before, after - (after - before) * np.exp(-after_step / tau) * np.cos(ring * after_step))
    clock = np.where(np.mod(time - 20e-9, 40e-9) < 20e-9, VDD, 0.0)
    return {"time": time, "v(outp)": VDD + 0.25 * vpp * np.sin(2 * np.pi * 2.4e9 * time),
            "v(outn)": VDD - 0.25 * vpp * np.sin(2 * np.pi * 2.4e9 * time),
            "v(da0)": logic(time, at), "v(clk)": clock}


def test_step_first_order_known_answers():
    figures = step.measure(step_table(tau=3e-9))
    # 0.08 Vpp step settling into 2% of 0.88 Vpp after tau x ln(0.08 / 0.0176)
    assert figures["settle_ns"] == pytest.approx(3 * np.log(0.08 / 0.0176), abs=0.4)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=0.5)
    assert figures["judge_error_pct"] == pytest.approx(100 * 0.08 * np.exp(-20 / 3) / 0.88, abs=0.05)


def test_step_ringing_shows_as_overshoot_and_late_settling():
    slow = step.measure(step_table(tau=20e-9, ring=2 * np.pi / 20e-9))
    assert slow["overshoot_pct"] > 10
    assert slow["settle_ns"] > 20
    assert slow["judge_error_pct"] > 1


def test_step_with_no_code_change_fails():
    table = step_table()
    table["v(da0)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        step.measure(table)


def retune_table(done_at=450e-9, band=560e-9, swings=(0.9, 1.0), stop=680e-9, kick=0.0):
    time = uneven_time(stop)
    after = time - band
    vpp = np.where(time < band, swings[0], swings[1] + kick * np.exp(-np.clip(after, 0, None) / 5e-9))
    return {"time": time, "v(outp)": VDD + 0.25 * vpp * np.sin(2 * np.pi * 2.4e9 * time),
            "v(outn)": VDD - 0.25 * vpp * np.sin(2 * np.pi * 2.4e9 * time),
            "v(done)": logic(time, done_at), "v(en)": logic(time, 10e-9), "v(band)": logic(time, band)}


def test_retune_swings_before_and_after_the_change():
    figures = retune.measure(retune_table())
    assert figures["swing_from_vpp"] == pytest.approx(0.9, rel=1e-3)
    assert figures["swing_to_vpp"] == pytest.approx(1.0, rel=1e-3)
    assert figures["swing_peak_vpp"] == pytest.approx(1.0, rel=2e-3)


def test_retune_peak_after_the_change_is_caught():
    figures = retune.measure(retune_table(kick=0.5))
    assert figures["swing_peak_vpp"] == pytest.approx(1.5, rel=2e-2)
    assert figures["swing_to_vpp"] == pytest.approx(1.0, rel=1e-2)


def test_retune_peak_before_the_change_is_not_counted():
    figures = retune.measure(retune_table(swings=(1.2, 0.9)))
    assert figures["swing_peak_vpp"] == pytest.approx(0.9, rel=2e-3)


def test_retune_band_change_before_the_search_ends_fails():
    with pytest.raises(MeasureError):
        retune.measure(retune_table(done_at=600e-9))


@pytest.mark.parametrize("script", ["search", "startup", "coverage", "pushing", "step", "retune", "powerup"])
def test_post_scripts_fail_on_an_empty_run_folder(script, tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "bench" / f"{script}.py")], cwd=ROOT,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert run.returncode != 0
    assert "missing" in run.stderr

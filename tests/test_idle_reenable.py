import numpy as np
import pytest

import idle
import reenable
from conftest import uneven_time
from waveform import MeasureError

VDD = 1.2


# IDLE CURRENT
def idle_table(pin=2e-6, vth=3e-6, en=0.0, stop=200e-9):
    time = uneven_time(stop, step=100e-12)
    return {"time": time, "v(en)": np.full_like(time, en), "ipin": np.where(time < 20e-9, 1e-3, pin),
            "ivth": np.full_like(time, vth)}


def test_idle_current_is_the_mean_after_the_bias_has_left():
    figures = idle.measure(idle_table())
    assert figures["idle_ua"] == pytest.approx(2.0, rel=1e-6)
    assert figures["vth_ua"] == pytest.approx(3.0, rel=1e-6)


def test_idle_with_en_high_fails():
    with pytest.raises(MeasureError, match="EN rose"):
        idle.measure(idle_table(en=VDD))


def test_idle_run_cut_short_fails():
    with pytest.raises(MeasureError, match="before"):
        idle.measure(idle_table(stop=150e-9))


# RE-ENABLE
def reenable_table(first=(60e-9, 400e-9, 0.90), second=(80e-9, 450e-9, 0.94), off=700e-9, on=800e-9,
                   stop=1500e-9, done_twice=True):
    """Two searches: (time to 0.4 Vpp, time to done, settled swing) after each EN rise at 10 ns and on."""
    time = uneven_time(stop, step=20e-12)
    en = np.where(((time > 10e-9) & (time < off)) | (time > on), VDD, 0.0)
    vpp = np.zeros_like(time)
    done = np.zeros_like(time)
    for start, stop_at, (rise, finish, swing) in [(10e-9, off, first), (on, stop, second)]:
        inside = (time > start) & (time < stop_at)
        ramp = np.clip((time - start) / rise, 0, 1) * 0.4 + np.clip((time - start - rise) / 50e-9, 0, 1) * (swing - 0.4)
        vpp = np.where(inside, ramp, vpp)
        if done_twice or start < on:
            done = np.where(inside & (time > start + finish), VDD, done)
    carrier = 0.25 * vpp * np.sin(2 * np.pi * 2.4e9 * time)
    return {"time": time, "v(outp)": VDD + carrier, "v(outn)": VDD - carrier, "v(done)": done,
            "v(sat)": np.zeros_like(time), "v(en)": en}


def test_reenable_measures_both_searches():
    figures = reenable.measure(reenable_table())
    assert figures["t_done1_ns"] == pytest.approx(400, abs=0.1)
    assert figures["t_done2_ns"] == pytest.approx(450, abs=0.1)
    assert figures["swing1_vpp"] == pytest.approx(0.90, rel=2e-3)
    assert figures["swing2_vpp"] == pytest.approx(0.94, rel=2e-3)
    assert figures["t_start1_ns"] == pytest.approx(60, abs=0.5)
    assert figures["t_start2_ns"] == pytest.approx(80, abs=0.5)
    assert figures["saturated1"] == figures["saturated2"] == 0


def test_reenable_without_a_second_done_fails():
    with pytest.raises(MeasureError, match="run 2"):
        reenable.measure(reenable_table(done_twice=False))


def test_reenable_with_one_enable_fails():
    table = reenable_table()
    table["v(en)"] = np.where(table["time"] > 10e-9, VDD, 0.0)
    with pytest.raises(MeasureError, match="EN has"):
        reenable.measure(table)

import subprocess
import sys

import numpy as np
import pytest

import band_record
import retune_forced
from conftest import ROOT, uneven_time
from waveform import MeasureError

VDD = 1.2


def forced_table(swings=(0.9, 1.0), nb=(0.30, 0.33), kick=0.0, start=70e-9, band=100e-9, stop=160e-9):
    time = start + uneven_time(stop - start)
    after = np.clip(time - band, 0, None)
    vpp = np.where(time < band, swings[0], swings[1])
    bias = np.where(time < band, nb[0], nb[1] + kick * np.exp(-after / 3e-9))
    return {"time": time, "v(outp)": VDD + 0.25 * vpp * np.sin(2 * np.pi * 2.4e9 * time),
            "v(outn)": VDD - 0.25 * vpp * np.sin(2 * np.pi * 2.4e9 * time),
            "v(band)": np.where(time > band, VDD, 0.0), "v(xdut.nb)": bias}


def test_forced_swings_before_and_after_the_change():
    figures = retune_forced.measure(forced_table())
    assert figures["swing_from_vpp"] == pytest.approx(0.9, rel=1e-3)
    assert figures["swing_to_vpp"] == pytest.approx(1.0, rel=1e-3)
    assert figures["swing_peak_vpp"] == pytest.approx(1.0, rel=2e-3)


def test_forced_swings_in_the_other_order():
    figures = retune_forced.measure(forced_table(swings=(1.0, 0.9)))
    assert figures["swing_from_vpp"] == pytest.approx(1.0, rel=1e-3)
    assert figures["swing_peak_vpp"] == pytest.approx(0.9, rel=2e-3)


def test_nb_overshoot_on_a_rise():
    figures = retune_forced.measure(forced_table(kick=0.012))
    assert figures["nb_overshoot_mv"] == pytest.approx(12, rel=0.05)


def test_nb_overshoot_on_a_fall_counts_the_dip():
    figures = retune_forced.measure(forced_table(nb=(0.33, 0.30), kick=-0.008))
    assert figures["nb_overshoot_mv"] == pytest.approx(8, rel=0.05)


def test_forced_run_cut_short_fails():
    table = forced_table()
    keep = table["time"] < 120e-9
    with pytest.raises(MeasureError):
        retune_forced.measure({name: column[keep] for name, column in table.items()})


def test_forced_run_without_a_band_change_fails():
    table = forced_table()
    table["v(band)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        retune_forced.measure(table)


def test_forced_post_fails_on_an_empty_run_folder(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "bench" / "retune_forced.py")], cwd=ROOT,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert run.returncode != 0
    assert "missing" in run.stderr


def test_forced_post_fails_on_a_garbled_table(tmp_path):
    (tmp_path / "retune_forced.txt").write_text("time v(outp) v(outn) v(band) v(xdut.nb)\n1e-9 1.2 1.2 x 0.3\n")
    run = subprocess.run([sys.executable, str(ROOT / "bench" / "retune_forced.py")], cwd=ROOT,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert run.returncode != 0


def test_worst_changes_in_both_orders():
    changes = [(7, 56), (15, 0), (63, 8)]
    results = [{"figures": {"stress_v": 1.46}}, {"figures": {"stress_v": 1.49}}, {"figures": {"stress_v": 1.47}}]
    assert band_record.worst(changes, results, 2) == [(15, 0), (63, 8)]
    assert band_record.worst(changes[::-1], results[::-1], 2) == [(15, 0), (63, 8)]


def test_a_failed_screen_run_counts_as_worst():
    changes = [(7, 56), (15, 0)]
    results = [{"figures": {"stress_v": 1.46}}, {"figures": {}}]
    assert band_record.worst(changes, results, 1) == [(15, 0)]


def test_screen_set_covers_every_other_eighth():
    changes = band_record.screen_set([16])
    assert len(changes) == 8 * 7 + 7 + 3
    assert (7, 56) in changes and (63, 0) in changes and (16, 8) in changes and (7, 63) in changes
    assert not any(source // 8 == target // 8 for source, target in changes)


def test_trip_high_vth_follows_the_configuration(tmp_path, monkeypatch):
    config = tmp_path / "dco.toml"
    config.write_text('[[spec]]\nname = "swing_trip_low"\nat = {coarse = 23, vth = 0.719}\n'
                      '[[spec]]\nname = "swing_trip_high"\nat = {coarse = 16, vth = 0.751}\n')
    monkeypatch.setattr(band_record, "LIMITS", config)
    assert band_record.trip_high_vth() == pytest.approx(0.751)
    config.write_text('[[spec]]\nname = "swing_trip_low"\nat = {coarse = 23, vth = 0.719}\n')
    with pytest.raises(SystemExit):
        band_record.trip_high_vth()

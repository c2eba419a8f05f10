import math

import numpy as np
import pytest

from conftest import ROOT, uneven_time, write_table

import sys
sys.path.insert(0, str(ROOT))

from model import agreement, isf, netlist, noise, phase_noise  # noqa: E402
from model import frequency as tank  # noqa: E402
from model.bench import worst_error  # noqa: E402
from bench.waveform import MeasureError  # noqa: E402

F0 = 2.4e9


# AGREEMENT TRANSIENT
def test_agreement_reads_frequency_and_swing(tmp_path):
    time = uneven_time(agreement.SETTLE + agreement.SPAN + 50e-12, 5e-12)
    tank_voltage = 0.45 * np.sin(2 * math.pi * 2.41e9 * time)
    path = write_table(tmp_path / "a.txt", {"time": time, "tank": tank_voltage})
    frequency, swing = agreement.measure(path)
    assert frequency == pytest.approx(2.41e9, rel=1e-5)
    assert swing == pytest.approx(0.9, rel=2e-3)


def test_agreement_fails_on_a_ring_down(tmp_path):
    time = uneven_time(agreement.SETTLE + agreement.SPAN + 50e-12, 5e-12)
    decaying = 0.45 * np.exp(-time / 10e-9) * np.sin(2 * math.pi * 2.41e9 * time)
    path = write_table(tmp_path / "a.txt", {"time": time, "tank": decaying})
    with pytest.raises(MeasureError, match="steady"):
        agreement.measure(path)


@pytest.mark.parametrize("case", ["truncated", "missing", "garbled"])
def test_agreement_fails_on_bad_waveform(tmp_path, case):
    path = tmp_path / "a.txt"
    time = uneven_time(agreement.SETTLE + agreement.SPAN, 5e-12)
    if case == "truncated":
        time = time[: len(time) // 2]
    if case != "missing":
        write_table(path, {"time": time, "tank": 0.45 * np.sin(2 * math.pi * F0 * time)})
    if case == "garbled":
        lines = path.read_text().splitlines()
        lines[len(lines) // 2] = "1.0e-9 0.4#5"
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        agreement.measure(path)


def test_worst_error_in_both_orders():
    rows = [{"error_pct": 0.1}, {"error_pct": -0.3}, {"error_pct": 0.2}]
    assert worst_error(rows) == pytest.approx(0.3)
    assert worst_error(rows[::-1]) == pytest.approx(0.3)


# ISF EXTRACTION
def phase_step_run(gamma, charge=isf.CHARGE, count=6, stop_early=False):
    """Two sines that take phase steps of +gamma(theta)*charge and -gamma(theta)*charge at
    charge pulses spaced as the ISF deck places them."""
    period = 1 / F0
    first = 5 * period + 0.1 * period
    spacing = (isf.SPACING + isf.WALK) * period
    centres = first + spacing * np.arange(count)
    stop = centres[-1] + (isf.SPACING + 2) * period
    if stop_early:
        stop = centres[-1] + 3 * period
    time = uneven_time(stop, 10e-12)
    fine = np.concatenate([centre + np.arange(-40e-12, 40e-12, 2e-12) for centre in centres])
    time = np.unique(np.concatenate([time, fine]))
    shape = np.zeros_like(time)
    step = np.zeros_like(time)
    for centre in centres:
        shape += np.exp(-0.5 * ((time - centre) / isf.WIDTH) ** 2)
        theta = 2 * math.pi * ((centre / period) % 1)
        step += gamma(theta) * charge * 0.5 * (1 + np.tanh((time - centre) / isf.WIDTH))
    a = np.sin(2 * math.pi * F0 * time + step)
    b = np.sin(2 * math.pi * F0 * time - step)
    return time, a, b, shape, centres, period


def test_isf_recovers_a_known_phase_step():
    def gamma(theta):
        return 7e11 * math.cos(theta) + 1e11

    time, a, b, shape, centres, period = phase_step_run(gamma)
    phases, values, measured = isf.sensitivity(time, a, b, shape, 6, isf.CHARGE)
    assert measured == pytest.approx(period, rel=1e-4)
    expected = np.array([gamma(theta) for theta in phases])
    assert values == pytest.approx(expected, rel=0.02, abs=8e9)  # 1% of the peak


def test_isf_catches_a_sign_or_a_factor_of_two():
    def gamma(theta):
        return -4e11 + 0 * theta

    time, a, b, shape, _, _ = phase_step_run(gamma)
    _, values, _ = isf.sensitivity(time, a, b, shape, 6, isf.CHARGE)
    assert np.all(values < 0)
    assert values == pytest.approx(-4e11, rel=0.02)
    _, doubled, _ = isf.sensitivity(time, a, b, shape, 6, isf.CHARGE / 2)
    assert doubled == pytest.approx(2 * values, rel=1e-6)


def test_isf_fails_on_a_truncated_run():
    time, a, b, shape, _, _ = phase_step_run(lambda theta: 5e11, stop_early=True)
    with pytest.raises(MeasureError):
        isf.sensitivity(time, a, b, shape, 6, isf.CHARGE)


def test_isf_fails_when_the_charges_bunch():
    spread = 2 * math.pi * ((isf.WALK * np.arange(12)) % 1)
    isf.check_spread(spread, 12)
    with pytest.raises(MeasureError, match="unsampled"):
        isf.check_spread(2 * math.pi * np.array([0.1, 0.2, 0.3, 0.35, 0.4, 0.5]), 6)


def test_isf_fails_on_a_missing_pulse():
    time, a, b, shape, centres, _ = phase_step_run(lambda theta: 5e11)
    shape[np.abs(time - centres[2]) < 5 * isf.WIDTH] = 0
    with pytest.raises(MeasureError, match="charge pulses"):
        isf.sensitivity(time, a, b, shape, 6, isf.CHARGE)


def test_step_check_fails_on_a_coarse_step():
    centre = 1e-9
    time = np.concatenate([np.arange(0, centre - 30e-12, 10e-12), np.arange(centre - 30e-12, centre + 30e-12, 2e-12),
                           np.arange(centre + 30e-12, 2e-9, 10e-12)])
    shape = np.exp(-0.5 * ((time - centre) / isf.WIDTH) ** 2)
    assert isf.check_steps(time, shape, [centre]) <= isf.MAX_STEP
    coarse = np.arange(0, 2e-9, 5e-12)
    with pytest.raises(MeasureError):
        isf.check_steps(coarse, np.exp(-0.5 * ((coarse - centre) / isf.WIDTH) ** 2), [centre])


def test_cycle_average_of_uneven_samples():
    phases = np.sort(np.random.default_rng(3).uniform(0, 2 * math.pi, 40))
    assert isf.cycle_average(phases, np.cos(phases) ** 2) == pytest.approx(0.5, abs=0.02)
    assert isf.cycle_average(phases, 3 + 0 * phases) == pytest.approx(3)


# TANK
def test_resonance_of_an_ideal_tank():
    inductance, capacitance = 1.5e-9, 2.9e-12

    def coil(f):
        return 1 / (1j * 2 * math.pi * f * inductance)

    expected = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    assert tank.resonance(coil, capacitance) == pytest.approx(expected, rel=1e-9)


def test_fundamental_of_a_known_admittance():
    swing, f = 0.9, 2.4e9
    time = uneven_time(40 / f, 4e-12)
    voltage = swing / 2 * np.sin(2 * math.pi * f * time)
    current = 2e-3 * voltage + 1.2e-12 * swing / 2 * 2 * math.pi * f * np.cos(2 * math.pi * f * time) \
        + 1e-3 * np.sin(3 * 2 * math.pi * f * time)
    conductance, capacitance = tank.fundamental({"time": time, "current": current}, swing, f)
    assert conductance == pytest.approx(2e-3, rel=1e-3)
    assert capacitance == pytest.approx(1.2e-12, rel=1e-3)


def test_bank_steps_need_every_row():
    table = {"b": 2 * math.pi * tank.REFERENCE * np.array([1e-12, 1.1e-12, 1.2e-12])}
    off, steps = tank.steps(table, 2)
    assert off == pytest.approx(1e-12)
    assert steps == pytest.approx([0.1e-12, 0.2e-12])
    with pytest.raises(MeasureError):
        tank.steps(table, 3)


# NOISE
def test_noise_terminals_through_the_hierarchy():
    text = """
.subckt inner a b
xm1 a g b 0 sg13_lv_nmos w=1u l=0.13u
xr1 g b 0 rppd w=0.5e-6 l=6e-6
.ends
.subckt outer p n
xi p mid inner
rload mid n 1k
.ends
.subckt top
xo vdd 0 outer
.ends
"""
    known = netlist.read_subcircuits(text)
    assert netlist.noise_terminals(known, "top", "xo.xi.xm1") == ("vdd", "xo.mid")
    assert netlist.noise_terminals(known, "top", "xo.xi.xr1") == ("xo.xi.g", "xo.mid")
    with pytest.raises(MeasureError):
        netlist.noise_terminals(known, "top", "xo.xj.xm1")


def test_device_names():
    assert noise.device_name("n.xo.xdco.xcore.xm1.nsg13_lv_nmos") == "xo.xdco.xcore.xm1"
    assert noise.device_name("r.xo.riref") == "xo.riref"


def raw_text(names, values):
    lines = ["Title: t", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines += ["Values:", " 0\t" + "\n\t".join(f"{value:.6e}" for value in values)]
    return "\n".join(lines) + "\n"


def test_device_totals_from_a_raw_file(tmp_path):
    names = ["frequency", "onoise_n.xa.xm1.nmos", "onoise_n.xa.xm1.nmos_flicker", "onoise_r.xb.r1",
             "onoise_spectrum"]
    path = tmp_path / "n.raw"
    path.write_text(raw_text(names, [1e6, 3e-12, 2e-12, 4e-12, 5e-12]))
    totals = noise.device_totals(noise.read_raw(path))
    assert totals == {"n.xa.xm1.nmos": 3e-12, "r.xb.r1": 4e-12}


@pytest.mark.parametrize("case", ["truncated", "missing", "unbalanced"])
def test_device_totals_fail(tmp_path, case):
    names = ["frequency", "onoise_n.xa.xm1.nmos", "onoise_r.xb.r1", "onoise_spectrum"]
    values = [1e6, 3e-12, 4e-12, 5e-12 if case != "unbalanced" else 9e-12]
    path = tmp_path / "n.raw"
    text = raw_text(names, values)
    if case == "truncated":
        text = text[: text.index("Values:") + 20]
    if case != "missing":
        path.write_text(text)
    with pytest.raises(MeasureError):
        noise.device_totals(noise.read_raw(path))


def test_phase_noise_of_a_known_white_source():
    # A sine ISF of peak 1/q_max and a flat source give L = Gamma_rms^2 S / (2 q_max^2 w^2).
    phases = np.linspace(0, 2 * math.pi, 32, endpoint=False)
    charge_swing = 1.2e-12
    values = np.cos(phases) / charge_swing
    table = {"pair": {"carrier": np.full(32, 1e-22), "low": np.zeros(32)}}
    white, baseband = phase_noise.contributions(phases, values, table)["pair"]
    expected = 10 * math.log10(0.5 * 1e-22 / (2 * charge_swing ** 2 * (2 * math.pi * 1e6) ** 2))
    assert baseband == 0
    assert phase_noise.ssb(white, 1e6) == pytest.approx(expected, abs=0.01)


def test_coil_loss_as_tank_noise():
    # 4kT/R of the coil's parallel loss at 27 C, under a sine ISF of peak 1/q_max
    phases = np.linspace(0, 2 * math.pi, 24, endpoint=False)
    charge_swing = 1.2e-12
    white, baseband = phase_noise.coil_part(phases, np.cos(phases) / charge_swing, 1 / 274, 27)
    density = 4 * 1.380649e-23 * 300.15 / 274
    assert baseband == 0
    assert white == pytest.approx(0.5 * density / charge_swing ** 2, rel=1e-9)

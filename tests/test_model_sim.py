import math
import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from conftest import ROOT

import sys
sys.path.insert(0, str(ROOT))

from bench.waveform import read_table  # noqa: E402
from model import chain_check, circuit, isf, spice  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
CELLS = ["build/merged/core.spice", "build/merged/tail_dac.spice", "build/reduced/fine_array.spice"] + \
    [f"build/xschem/{cell}.spice" for cell in ("bias", "coarse_bank", "peak_det", "comparator", "buffer")]


def typical_setting(folder):
    """A typical corner laid out as signoff lays it out for a command bench."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join([
        f".lib {KIT}/cornerMOSlv.lib mos_tt", f".lib {KIT}/cornerMOShv.lib mos_tt",
        f".lib {KIT}/cornerRES.lib res_typ", f".lib {KIT}/cornerCAP.lib cap_typ",
        f".lib {KIT}/cornerHBT.lib hbt_typ", f".lib {KIT}/cornerDIO.lib dio_tt",
        ".option seed=1 reltol=3e-4 pivtol=1e-18", ".temp 27", ".param vdd=1.2"]) + "\n")
    netlist = folder / "cells.spice"
    missing = [cell for cell in CELLS if not (ROOT / cell).is_file()]
    if missing:
        pytest.fail(f"build the netlists first (make all): {', '.join(missing)} missing")
    netlist.write_text("".join(f".include {ROOT / cell}\n" for cell in CELLS))
    return spice.Setting({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                          "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2",
                          "SIGNOFF_TEMP": "27"})


# POLY RESISTOR NOISE
def test_rppd_makes_thermal_noise(tmp_path):
    setting = typical_setting(tmp_path)
    spice.run(setting, "rppd", """
vbias top 0 0.6
xr top sense 0 rppd w=0.5e-6 l=6.2e-6 m=1 b=0
vsense sense 0 0
bout out 0 v = i(vsense)
vin in 0 0 ac 1
rin in 0 1k
.control
set wr_singlescale
set wr_vecnames
op
let resistance = 0.6/i(vsense)
noise v(out) vin lin 2 1e6 2e6 1
setplot noise1
let density = onoise_spectrum[0]
setplot op1
wrdata rppd.txt resistance
setplot noise1
wrdata rppd_noise.txt density
.endc
""", "poly resistor noise")
    resistance = read_table(tmp_path / "rppd.txt", ["resistance"])["resistance"][0]
    density = read_table(tmp_path / "rppd_noise.txt", ["density"])["density"][0]
    thermal = math.sqrt(4 * 1.380649e-23 * 300.15 / resistance)
    assert 1e3 < resistance < 1e4
    assert density == pytest.approx(thermal, rel=0.05)


# ISF NUMERICS
PHASES = 6


def isf_run(folder, charge):
    setting = typical_setting(folder)
    body = circuit.PARAMETERS + circuit.oscillator() + isf.deck(32, 32, 10, 1 / 2.39e9, charge=charge,
                                                                 phases=PHASES, settle=12e-9)
    spice.run(setting, "isf", body, "ISF numerics")
    table = read_table(folder / "isf.txt", ["time", "v(da)", "v(db)", "v(shape)"])
    time, shape = table["time"], table["v(shape)"]
    isf.check_steps(time, shape, isf.pulse_centres(time, shape, PHASES))
    return isf.sensitivity(time, table["v(da)"], table["v(db)"], shape, PHASES, isf.CHARGE)


@pytest.fixture(scope="module")
def isf_runs(tmp_path_factory):
    charges = {"zero": 0.0, "single": isf.CHARGE, "double": 2 * isf.CHARGE}
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {name: pool.submit(isf_run, tmp_path_factory.mktemp(name), charge)
                   for name, charge in charges.items()}
        return {name: future.result() for name, future in futures.items()}


def test_zero_charge_gives_no_isf(isf_runs):
    _, single, _ = isf_runs["single"]
    _, zero, _ = isf_runs["zero"]
    assert np.max(np.abs(zero)) < 0.05 * np.max(np.abs(single))


def test_double_charge_doubles_the_phase_shift(isf_runs):
    phases, single, _ = isf_runs["single"]
    again, double, _ = isf_runs["double"]
    assert again == pytest.approx(phases, abs=0.05)
    strong = np.abs(single) > 0.3 * np.max(np.abs(single))
    # sensitivity() divides both by the single charge
    assert double[strong] == pytest.approx(2 * single[strong], rel=0.05)


# BIAS-CHAIN TERM AGAINST A DIRECT TRANSIENT
def test_bias_chain_term_of_pb_diode_matches_a_current_beside_it(tmp_path):
    """The model's term for xbias.xm3 (sensitivities of the lines it feeds, times their
    correlated short-circuit noise) against df/dI of a current beside the device times its
    own drain noise, at tt, coarse 32, DAC code 10: within 1 dB."""
    setting = typical_setting(tmp_path)
    modelled, direct, slopes = chain_check.check(setting, 32, 10)
    assert slopes["beside"] > 0
    assert abs(modelled - direct) < 1.0, f"model {modelled:.2f} against direct {direct:.2f} dBc/Hz"

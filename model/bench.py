import json
import math
import sys

import numpy as np

from bench.waveform import MeasureError, read_table

from . import agreement, isf, netlist, noise, phase_noise, spice
from . import frequency as tank
from .isf import cycle_average

CODE = 10                  # DAC code of every run here; no search runs in this bench
FINE = 32
AGREEMENT = (0, 32, 63)    # coarse codes of the transistor transients
ISF_COARSE = 32
OFFSET = 1e6
BIAS_POINTS = 12           # evenly spaced along the cycle
MISFIT = 0.05              # largest rms misfit of the ISF's Fourier series, share of its peak
SIGNED_BELOW = 10          # dB under the white part that the unsigned baseband remainder must lie
SIGNED_NODES = 40
COIL = "coil loss"


def capacitance(banks, coarse, fine):
    """Bank capacitance at a code: every cell off plus the steps of the cells that are on."""
    total = banks["coarse_off"] + banks["fine_off"]
    total += sum(step for bit, step in enumerate(banks["coarse_steps"]) if coarse >> bit & 1)
    total += sum(banks["fine_steps"][:fine])
    return total


def measure_banks(setting):
    spice.run(setting, "coil", tank.coil_deck(), "coil admittance")
    spice.run(setting, "coarse", tank.coarse_deck(setting.vdd), "coarse bank admittance")
    spice.run(setting, "fine", tank.fine_deck(setting.vdd), "fine array admittance")
    coarse_off, coarse_steps = tank.steps(read_table(setting.folder / "coarse.txt", ["g", "b"]), tank.BITS)
    fine_off, fine_steps = tank.steps(read_table(setting.folder / "fine.txt", ["g", "b"]), 63)
    coil_table = read_table(setting.folder / "coil.txt", ["frequency", "zr", "zi"])
    return coil_table, {"coarse_off": coarse_off, "coarse_steps": list(coarse_steps),
                        "fine_off": fine_off, "fine_steps": list(fine_steps)}


def active_capacitance(setting, coarse, swing):
    name = f"driven_{coarse}"
    spice.run(setting, name, tank.driven_deck(coarse, FINE, CODE, swing, tank.REFERENCE)
              .replace("driven.txt", f"{name}.txt"), "active blocks driven at the tank")
    return tank.fundamental(read_table(setting.folder / f"{name}.txt", ["time", "current"]), swing,
                            tank.REFERENCE)


def frequency_agreement(setting, coil, banks):
    rows = []
    for coarse in AGREEMENT:
        name = f"agreement_{coarse}"
        spice.run(setting, name, agreement.deck(name, coarse, FINE, CODE), "transistor transient")
        measured, swing = agreement.measure(setting.folder / f"{name}.txt")
        conductance, active = active_capacitance(setting, coarse, swing)
        active -= coil(tank.REFERENCE).imag / (2 * math.pi * tank.REFERENCE)
        predicted = tank.resonance(coil, active + capacitance(banks, coarse, FINE))
        rows.append({"coarse": coarse, "swing_vpp": swing, "transient_hz": measured, "model_hz": predicted,
                     "active_f": active, "error_pct": 100 * (predicted - measured) / measured})
    return rows


def sensitivity_function(setting, period):
    body = (noise.circuit.PARAMETERS + noise.circuit.oscillator()
            + isf.deck(ISF_COARSE, FINE, CODE, period))
    spice.run(setting, "isf", body, "impulse sensitivity, two oscillators with opposite charges")
    table = read_table(setting.folder / "isf.txt", ["time", "v(da)", "v(db)", "v(shape)"] + list(noise.STATE.values()))
    centres = isf.pulse_centres(table["time"], table["v(shape)"], isf.PHASES)
    largest = isf.check_steps(table["time"], table["v(shape)"], centres)
    phases, values, period = isf.sensitivity(table["time"], table["v(da)"], table["v(db)"], table["v(shape)"],
                                             isf.PHASES, isf.CHARGE)
    fit, misfit = isf.fourier_fit(phases, values)
    if misfit > MISFIT:
        raise MeasureError(f"the ISF samples lie {100 * misfit:.1f}% of the peak off their Fourier fit")
    settled = (table["time"] > centres[0] - 3e-9) & (table["time"] < centres[0] - 0.1e-9)
    swing = float(np.ptp(table["v(da)"][settled]))
    if swing < agreement.SWING_MIN:
        raise MeasureError(f"the ISF oscillators swing {swing:.3f} Vpp, too little to be oscillating")
    grid = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    points = noise.bias_points(table, grid, centres[0])
    return {"phases": phases, "values": values, "period": period, "misfit": misfit, "grid": grid,
            "fit": fit(grid), "points": points, "swing": swing, "largest_step": largest}


def device_noise(setting, sampled, coil):
    """Noise of every device at each bias point, weighted by the fitted ISF there, and the
    coil's loss."""
    grid, weight, points = sampled["grid"], sampled["fit"], sampled["points"]
    frequencies = {"low": OFFSET, "carrier": 1 / sampled["period"]}
    spice.run(setting, "noise", noise.deck(ISF_COARSE, FINE, CODE, points, frequencies), "noise at bias points")
    table = phase_noise.densities(setting.folder, len(points))
    parts = phase_noise.contributions(grid, weight, table)
    white = sum(part[0] for part in parts.values())

    # SIGNED BASEBAND PART
    # .noise gives magnitudes only, which would add the baseband noise of every sample in
    # phase. The largest devices are signed through probes on their noise terminals, until
    # the unsigned rest lies SIGNED_BELOW dB under the white part or SIGNED_NODES nodes are
    # probed; what stays unsigned stays an upper bound.
    circuits, top = noise.frozen(ISF_COARSE, FINE, CODE)
    known = netlist.read_subcircuits(setting.netlist.read_text(), circuits,
                                     ".subckt top\n" + "\n".join(top) + "\n.ends\n")
    rest = sum(part[1] for part in parts.values())
    chosen, nodes = {}, []
    for name in sorted(parts, key=lambda name: -parts[name][1]):
        if rest < white * 10 ** (-SIGNED_BELOW / 10):
            break
        ends = [node for node in netlist.noise_terminals(known, "top", name) if node not in ("0", "vdd")]
        if len(set(nodes) | set(ends)) > SIGNED_NODES:
            break
        nodes += [node for node in ends if node not in nodes]
        chosen[name] = netlist.noise_terminals(known, "top", name)
        rest -= parts[name][1]
    signs = {}
    if chosen:
        spice.run(setting, "probes", noise.probe_deck(ISF_COARSE, FINE, CODE, points, nodes),
                  "sign of the baseband noise transfer")
        transfer = np.array([noise.probe_transfer(noise.read_raw(setting.folder / f"probe_{index}.raw"), len(nodes))
                             for index in range(len(points))])

        def at(node):
            return np.zeros(len(points)) if node in ("0", "vdd") else transfer[:, nodes.index(node)]
        signs = {name: at(plus) - at(minus) for name, (plus, minus) in chosen.items()}
    parts = phase_noise.contributions(grid, weight, table, signs)
    parts[COIL] = phase_noise.coil_part(grid, weight, coil(1 / sampled["period"]).real, setting.temp)
    return parts, signs


def worst_error(rows):
    return max(abs(row["error_pct"]) for row in rows)


def main():
    try:
        setting = spice.Setting()
        coil_table, banks = measure_banks(setting)
        coil = tank.coil_admittance(coil_table)
        rows = frequency_agreement(setting, coil, banks)
        estimate = next(row["transient_hz"] for row in rows if row["coarse"] == ISF_COARSE)
        sampled = sensitivity_function(setting, 1 / estimate)
        parts, signed = device_noise(setting, sampled, coil)
    except (MeasureError, spice.SimulationError) as error:
        sys.exit(f"model: {error}")

    period, swing = sampled["period"], sampled["swing"]
    total = sum(white + baseband for white, baseband in parts.values())
    estimate = phase_noise.ssb(total, OFFSET)
    inductance = -1 / (2 * math.pi / period * coil(1 / period).imag)
    charge_swing = swing / 2 / ((2 * math.pi / period) ** 2 * inductance)
    record = {"corner": setting.corner, "banks": banks, "agreement": rows,
              "isf": {"phases": list(sampled["phases"]), "rad_per_coulomb": list(sampled["values"]),
                      "misfit": sampled["misfit"], "period_s": period, "swing_vpp": swing,
                      "charge_swing_c": charge_swing, "largest_step_s": sampled["largest_step"]},
              "bias_points": sampled["points"],
              "coil_conductance_s": coil(1 / period).real, "temperature_c": setting.temp,
              "noise": {name: {"white": part[0], "baseband": part[1], "signed": name in signed}
                        for name, part in parts.items()},
              "signs": {name: list(sign) for name, sign in signed.items()},
              "coil": {"frequency": list(coil_table["frequency"]), "zr": list(coil_table["zr"]),
                       "zi": list(coil_table["zi"])}}
    (setting.folder / "model.json").write_text(json.dumps(record, indent=1))

    # REPORT
    for row in rows:
        print(f"model at coarse {row['coarse']}: {row['model_hz'] / 1e9:.5f} GHz against the transient's "
              f"{row['transient_hz'] / 1e9:.5f} GHz at {row['swing_vpp']:.3f} Vpp, {row['error_pct']:+.3f}%")
    gamma = sampled["fit"] * charge_swing
    print(f"ISF at coarse {ISF_COARSE}, {swing:.3f} Vpp: rms {math.sqrt(np.mean(gamma ** 2)):.3f}, "
          f"mean {np.mean(gamma):+.4f}, fit misfit {100 * sampled['misfit']:.1f}%, "
          f"largest step next to a charge {sampled['largest_step'] * 1e12:.2f} ps")
    ranked = sorted(parts.items(), key=lambda item: -sum(item[1]))
    for name, (white, baseband) in ranked[:5]:
        kind = "signed" if name in signed else "stationary" if name == COIL else "unsigned bound"
        print(f"phase noise estimate, contributor {name}: {phase_noise.ssb(white + baseband, OFFSET):.1f} dBc/Hz "
              f"at 1 MHz (white {phase_noise.ssb(white, OFFSET):.1f}, baseband "
              f"{phase_noise.ssb(baseband, OFFSET) if baseband > 0 else float('-inf'):.1f}, {kind})")
    print(f"freq_error_pct = {worst_error(rows):.4f}")
    print(f"pn_1mhz_est_dbc = {estimate:.2f}")


if __name__ == "__main__":
    main()

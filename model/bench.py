import json
import math
import sys

import numpy as np

from bench.waveform import MeasureError, read_table

from . import agreement, isf, netlist, noise, phase_noise, sensitivity, spice
from . import frequency as tank

FINE = 32
ESTIMATES = (0, 32, 63)    # coarse codes: both ends of the band and its middle
SWING_LOW = 0.8            # Vpp; the search lands on the lowest DAC code whose swing reaches it
FIRST_GUESS = 9            # DAC code of the first fixed-code run at the first coarse code
TOP_CODE = 15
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


def active_capacitance(setting, coarse, code, swing):
    name = f"driven_{coarse}"
    spice.run(setting, name, tank.driven_deck(coarse, FINE, code, swing, tank.REFERENCE)
              .replace("driven.txt", f"{name}.txt"), "active blocks driven at the tank")
    return tank.fundamental(read_table(setting.folder / f"{name}.txt", ["time", "current"]), swing,
                            tank.REFERENCE)


def fixed_code(setting, coarse, code):
    """Frequency and settled swing of a transistor transient at one DAC code."""
    name = f"code_{code}"
    spice.run(setting, name, agreement.deck(name, coarse, FINE, code), "transistor transient at a fixed code")
    return agreement.measure(setting.folder / f"{name}.txt")


def landing_code(setting, coarse, guess):
    """The lowest DAC code whose settled swing reaches SWING_LOW at this coarse code, from
    fixed-code transients, and every run made on the way, {code: (Hz, Vpp)}. The DAC has no
    standing current, so the swing grows about as the code, which guides each next run."""
    runs, code = {}, guess
    for _ in range(TOP_CODE):
        if code not in runs:
            runs[code] = fixed_code(setting, coarse, code)
        swing = runs[code][1]
        if swing >= SWING_LOW:
            if code == 1 or runs.get(code - 1, (0, SWING_LOW))[1] < SWING_LOW:
                return code, runs
            code = max(1, min(code - 1, math.ceil(code * SWING_LOW / swing)))
        else:
            if code == TOP_CODE:
                raise MeasureError(f"coarse {coarse}: the top DAC code swings {swing:.3f} Vpp, under "
                                   f"{SWING_LOW} Vpp")
            if runs.get(code + 1, (0, 0))[1] >= SWING_LOW:
                return code + 1, runs
            code = min(TOP_CODE, max(code + 1, math.ceil(code * SWING_LOW / swing)))
    raise MeasureError(f"coarse {coarse}: no landing code found in {TOP_CODE} runs")


def frequency_agreement(setting, coil, banks, coarse, code, measured, swing):
    conductance, active = active_capacitance(setting, coarse, code, swing)
    active -= coil(tank.REFERENCE).imag / (2 * math.pi * tank.REFERENCE)
    predicted = tank.resonance(coil, active + capacitance(banks, coarse, FINE))
    return {"coarse": coarse, "code": code, "swing_vpp": swing, "transient_hz": measured, "model_hz": predicted,
            "active_f": active, "error_pct": 100 * (predicted - measured) / measured}


def static_sensitivity(setting, coarse, code):
    body, steps = sensitivity.deck(coarse, FINE, code)
    spice.run(setting, "sensitivity", body, "oscillators with a small current into each bias line")
    slopes, halves, level, swing = sensitivity.measure(setting.folder / "sensitivity.txt", steps)
    spice.run(setting, "gain", sensitivity.gain_deck(coarse, code, level), "the DAC's current against NB")
    return sensitivity.with_tail(slopes, sensitivity.tail_gain(setting.folder / "gain.txt")), halves, level, swing


def sensitivity_function(setting, coarse, code, period):
    body = (noise.circuit.PARAMETERS + noise.circuit.oscillator()
            + isf.deck(coarse, FINE, code, period))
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


def is_chain(name):
    """Devices of the bias chain, whose low-frequency noise counts through the static
    sensitivity and not through the ISF's mean."""
    return name == "xo.riref" or name.startswith(("xo.xdco_open.xbias.", "xo.xdco_open.xdac."))


def chain_parts(setting, coarse, code, level, slopes, frequencies):
    """{label: {frozen device name: baseband numerator}} of the bias chain."""
    spice.run(setting, "chain", sensitivity.noise_deck(coarse, code, level, slopes, frequencies),
              "bias block and tail DAC at their DC point, noise through the frequency's sensitivity")
    return {label: {sensitivity.frozen_name(name): (2 * math.pi) ** 2 * density
                    for name, density in sensitivity.chain_noise(setting.folder, label).items()}
            for label in frequencies}


def combine(parts, chain):
    """The ISF parts with the baseband part of every bias-chain device taken from CHAIN."""
    combined = {}
    for name, (white, baseband) in parts.items():
        combined[name] = (white, chain.get(name, 0.0)) if is_chain(name) else (white, baseband)
    for name, baseband in chain.items():
        combined.setdefault(name, (0.0, baseband))
    return combined


def device_noise(setting, coarse, code, sampled, coil):
    """Noise of every device at each bias point, weighted by the fitted ISF there, and the
    coil's loss. The baseband part of the bias chain is left to chain_parts."""
    grid, weight, points = sampled["grid"], sampled["fit"], sampled["points"]
    frequencies = {"low": OFFSET, "carrier": 1 / sampled["period"]}
    spice.run(setting, "noise", noise.deck(coarse, FINE, code, points, frequencies), "noise at bias points")
    table = phase_noise.densities(setting.folder, len(points))
    parts = phase_noise.contributions(grid, weight, table)
    white = sum(part[0] for part in parts.values())

    # SIGNED BASEBAND PART
    # .noise gives magnitudes only, which would add the baseband noise of every sample in
    # phase. The largest devices are signed through probes on their noise terminals, until
    # the unsigned rest lies SIGNED_BELOW dB under the white part or SIGNED_NODES nodes are
    # probed; what stays unsigned stays an upper bound. The bias chain is left out: its
    # baseband part comes from the static sensitivity.
    circuits, top = noise.frozen(coarse, FINE, code)
    known = netlist.read_subcircuits(setting.netlist.read_text(), circuits,
                                     ".subckt top\n" + "\n".join(top) + "\n.ends\n")
    rest = sum(part[1] for name, part in parts.items() if not is_chain(name))
    chosen, nodes = {}, []
    for name in sorted((name for name in parts if not is_chain(name)), key=lambda name: -parts[name][1]):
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
        spice.run(setting, "probes", noise.probe_deck(coarse, FINE, code, points, nodes),
                  "sign of the baseband noise transfer")
        transfer = np.array([noise.probe_transfer(noise.read_raw(setting.folder / f"probe_{index}.raw"), len(nodes))
                             for index in range(len(points))])

        def at(node):
            return np.zeros(len(points)) if node in ("0", "vdd") else transfer[:, nodes.index(node)]
        signs = {name: at(plus) - at(minus) for name, (plus, minus) in chosen.items()}
    parts = phase_noise.contributions(grid, weight, table, signs)
    parts[COIL] = phase_noise.coil_part(grid, weight, coil(1 / sampled["period"]).real, setting.temp)
    return parts, signs


def estimate_at(setting, coil, banks, coarse, guess):
    """Phase noise at one coarse code and its landing code, with everything it rests on."""
    setting = setting.inside(f"coarse_{coarse}")
    code, runs = landing_code(setting, coarse, guess)
    measured, swing = runs[code]
    row = frequency_agreement(setting, coil, banks, coarse, code, measured, swing)
    slopes, halves, level, _ = static_sensitivity(setting, coarse, code)
    sampled = sensitivity_function(setting, coarse, code, 1 / measured)
    parts, signed = device_noise(setting, coarse, code, sampled, coil)
    chain = chain_parts(setting, coarse, code, level, slopes, {"low": OFFSET})["low"]
    parts = combine(parts, chain)
    total = sum(white + baseband for white, baseband in parts.values())
    period = sampled["period"]
    inductance = -1 / (2 * math.pi / period * coil(1 / period).imag)
    charge_swing = sampled["swing"] / 2 / ((2 * math.pi / period) ** 2 * inductance)
    return {"coarse": coarse, "code": code, "runs": {str(k): list(v) for k, v in sorted(runs.items())},
            "agreement": row, "estimate_dbc": phase_noise.ssb(total, OFFSET),
            "sensitivity_hz_per_a": slopes, "sensitivity_halves": halves, "line_levels_v": level,
            "isf": {"phases": list(sampled["phases"]), "rad_per_coulomb": list(sampled["values"]),
                    "misfit": sampled["misfit"], "period_s": period, "swing_vpp": sampled["swing"],
                    "charge_swing_c": charge_swing, "largest_step_s": sampled["largest_step"]},
            "bias_points": sampled["points"], "coil_conductance_s": coil(1 / period).real,
            "noise": {name: {"white": part[0], "baseband": part[1], "signed": name in signed,
                             "chain": is_chain(name)} for name, part in parts.items()},
            "signs": {name: list(sign) for name, sign in signed.items()},
            "gamma": sampled["fit"] * charge_swing}


def worst_error(rows):
    return max(abs(row["error_pct"]) for row in rows)


def kind(name, entry):
    if name == COIL:
        return "stationary"
    if entry["chain"]:
        return "bias chain, static sensitivity"
    return "signed" if entry["signed"] else "unsigned bound"


def report(point):
    row = point["agreement"]
    print(f"model at coarse {row['coarse']}, DAC code {row['code']}: {row['model_hz'] / 1e9:.5f} GHz against the "
          f"transient's {row['transient_hz'] / 1e9:.5f} GHz at {row['swing_vpp']:.3f} Vpp, {row['error_pct']:+.3f}%")
    runs = ", ".join(f"{code}: {swing:.3f}" for code, (_, swing) in point["runs"].items())
    print(f"landing code at coarse {point['coarse']}: {point['code']}, the lowest whose settled swing reaches "
          f"{SWING_LOW} Vpp (fixed-code runs, code: Vpp, {runs})")
    slopes = ", ".join(f"{line} {value:+.3e}" for line, value in point["sensitivity_hz_per_a"].items())
    print(f"frequency sensitivity at coarse {point['coarse']} (Hz/A, current into the line): {slopes}")
    gamma = point.pop("gamma")
    isf_record = point["isf"]
    print(f"ISF at coarse {point['coarse']}, {isf_record['swing_vpp']:.3f} Vpp: rms {math.sqrt(np.mean(gamma ** 2)):.3f}, "
          f"mean {np.mean(gamma):+.4f}, fit misfit {100 * isf_record['misfit']:.1f}%, "
          f"largest step next to a charge {isf_record['largest_step_s'] * 1e12:.2f} ps")
    ranked = sorted(point["noise"].items(), key=lambda item: -(item[1]["white"] + item[1]["baseband"]))
    for name, entry in ranked[:5]:
        white, baseband = entry["white"], entry["baseband"]
        print(f"phase noise estimate at coarse {point['coarse']}, contributor {name}: "
              f"{phase_noise.ssb(white + baseband, OFFSET):.1f} dBc/Hz at 1 MHz (white "
              f"{phase_noise.ssb(white, OFFSET) if white > 0 else float('-inf'):.1f}, baseband "
              f"{phase_noise.ssb(baseband, OFFSET) if baseband > 0 else float('-inf'):.1f}, {kind(name, entry)})")
    print(f"phase noise estimate at coarse {point['coarse']}, DAC code {point['code']}: "
          f"{point['estimate_dbc']:.2f} dBc/Hz at 1 MHz")


def main():
    try:
        setting = spice.Setting()
        coil_table, banks = measure_banks(setting)
        coil = tank.coil_admittance(coil_table)
        points, guess = [], FIRST_GUESS
        for coarse in ESTIMATES:
            points.append(estimate_at(setting, coil, banks, coarse, guess))
            guess = points[-1]["code"]
    except (MeasureError, spice.SimulationError) as error:
        sys.exit(f"model: {error}")

    for point in points:
        report(point)
    worst = max(points, key=lambda point: point["estimate_dbc"])
    record = {"corner": setting.corner, "temperature_c": setting.temp, "banks": banks, "estimates": points,
              "worst_coarse": worst["coarse"],
              "coil": {"frequency": list(coil_table["frequency"]), "zr": list(coil_table["zr"]),
                       "zi": list(coil_table["zi"])}}
    (setting.folder / "model.json").write_text(json.dumps(record, indent=1))
    print(f"freq_error_pct = {worst_error([point['agreement'] for point in points]):.4f}")
    print(f"pn_1mhz_est_dbc = {worst['estimate_dbc']:.2f}")


if __name__ == "__main__":
    main()

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from bench.waveform import MeasureError, read_table

from . import bench, isf, noise, phase_noise, spice
from . import frequency as tank

CORNERS = ("tt", "ss_cold", "ff_hot")
SWING = 0.9                 # Vpp, the middle of the window the search lands in
OFFSETS = (1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7)
RUNS = spice.ROOT / "build/records/model"


def corner_setting(corner, folder):
    source = RUNS / "spec/model" / corner
    return spice.Setting({"SIGNOFF_HEADER": str(source / "header.spice"),
                          "SIGNOFF_NETLIST": str(source / "cells.spice"), "SIGNOFF_DIR": str(folder),
                          "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": "0", "SIGNOFF_TEMP": "0"}), source


def frequency_table(setting, record):
    """Model frequency at fine 0, 32 and 63 for every coarse code; the active blocks driven at
    SWING in each coarse eighth, where the bias scales the DAC, at the DAC code that the search
    lands on at coarse 32."""
    table = record["coil"]
    coil = tank.coil_admittance({name: np.array(values) for name, values in table.items()})
    correction = coil(tank.REFERENCE).imag / (2 * math.pi * tank.REFERENCE)
    code = next(point["code"] for point in record["estimates"] if point["coarse"] == 32)
    active = {}
    for eighth in range(8):
        conductance, capacitance = bench.active_capacitance(setting, 8 * eighth, code, SWING)
        active[eighth] = capacitance - correction
    rows = []
    for coarse in range(64):
        row = {"coarse": coarse}
        for fine in (0, 32, 63):
            total = active[coarse // 8] + bench.capacitance(record["banks"], coarse, fine)
            row[f"fine_{fine}"] = tank.resonance(coil, total)
        rows.append(row)
    return rows


def fine_overlap(rows):
    """Fine range over each coarse step, in coarse steps, from coarse c to c + 1."""
    return [(row["fine_0"] - row["fine_63"]) / (row["fine_0"] - after["fine_0"])
            for row, after in zip(rows[:-1], rows[1:])]


def offset_sweep(setting, record, point):
    """Phase noise against offset at one estimate of the bench run: its ISF, bias points and
    baseband signs, .noise at each offset, and the bias chain's noise through the static
    sensitivities at each offset."""
    phases = np.array(point["isf"]["phases"])
    values = np.array(point["isf"]["rad_per_coulomb"])
    fit, _ = isf.fourier_fit(phases, values)
    grid = 2 * math.pi * np.arange(bench.BIAS_POINTS) / bench.BIAS_POINTS
    points = point["bias_points"]
    frequencies = {f"offset{index}": offset for index, offset in enumerate(OFFSETS)}
    carrier = {"carrier": 1 / point["isf"]["period_s"]}
    spice.run(setting, "noise", noise.deck(point["coarse"], bench.FINE, point["code"], points,
                                           {**frequencies, **carrier}), "noise at bias points, every offset")
    chain = bench.chain_parts(setting, point["coarse"], point["code"], point["line_levels_v"],
                              point["sensitivity_hz_per_a"], frequencies)
    signs = {name: np.array(sign) for name, sign in point.get("signs", {}).items()}
    sweep = {}
    for index, offset in enumerate(OFFSETS):
        table = phase_noise.densities(setting.folder, len(points), (f"offset{index}", "carrier"))
        for rows in table.values():
            rows["low"] = rows.pop(f"offset{index}")
        parts = phase_noise.contributions(grid, fit(grid), table, signs)
        parts = bench.combine(parts, chain[f"offset{index}"])
        parts[bench.COIL] = phase_noise.coil_part(grid, fit(grid), point["coil_conductance_s"],
                                                  record["temperature_c"])
        sweep[offset] = {name: phase_noise.ssb(white + baseband, offset) for name, (white, baseband) in parts.items()
                         if white + baseband > 0}
        sweep[offset]["total"] = phase_noise.ssb(sum(sum(part) for part in parts.values()), offset)
    return sweep


def main(document, reuse=False):
    if not reuse:
        run = subprocess.run(["signoff", "sim", "signoff/dco.toml", "model", "--out", str(RUNS), "-j", "3"],
                             cwd=spice.ROOT, capture_output=True, text=True)
        print(run.stdout[-3000:], run.stderr[-3000:])
        # signoff sim exits 1 when a row misses; only a corner without its figures is a failure
        missing = [corner for corner in CORNERS if not (RUNS / "spec/model" / corner / "model.json").is_file()]
        if missing:
            sys.exit(f"model records: the model bench gave no figures at {', '.join(missing)}")
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT, capture_output=True,
                              text=True).stdout.strip()
    results = {}
    for corner in CORNERS:
        setting, source = corner_setting(corner, RUNS / "records" / corner)
        record = json.loads((source / "model.json").read_text())
        try:
            rows = frequency_table(setting, record)
            worst = next(point for point in record["estimates"] if point["coarse"] == record["worst_coarse"])
            sweep = offset_sweep(setting.inside("sweep"), record, worst)
        except (MeasureError, spice.SimulationError) as error:
            sys.exit(f"model records at {corner}: {error}")
        results[corner] = {"rows": rows, "overlap": fine_overlap(rows), "sweep": sweep, "record": record,
                           "worst": worst["coarse"]}
    (RUNS / "records.json").write_text(json.dumps({corner: {key: value for key, value in result.items()
                                                            if key != "record"}
                                                   for corner, result in results.items()}, indent=1))
    write_document(document, results, revision)
    plot(results, revision)


def write_document(document, results, revision):
    lines = ["Model records", "=============", "",
             f"Written by ``make model-records`` (model/records.py) from the model bench run of {revision} at "
             "tt, ss_cold and ff_hot, with the extracted core, tail DAC and fine array and the other blocks' "
             "schematics. Every figure here comes from the Python model, and every phase-noise figure is an "
             "estimate.", "",
             "Phase noise at the landing codes", "--------------------------------", "",
             f"At coarse 0, 32 and 63, fine {bench.FINE}, each at the lowest DAC code whose settled swing "
             f"reaches {bench.SWING_LOW} Vpp in the bench's own fixed-code transients. The bias chain counts "
             "through the frequency's static sensitivity to each bias line; the rest through the ISF.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Coarse", "     - DAC code", "     - Swing (Vpp)",
             "     - L at 1 MHz (dBc/Hz)", "     - Bias chain (dBc/Hz)", "     - Largest contributor (dBc/Hz)"]
    for corner, result in results.items():
        for point in result["record"]["estimates"]:
            noise_parts = point["noise"]
            chain = sum(entry["white"] + entry["baseband"] for entry in noise_parts.values() if entry["chain"])
            name, entry = max(noise_parts.items(), key=lambda item: item[1]["white"] + item[1]["baseband"])
            lines += [f"   * - {corner}", f"     - {point['coarse']}", f"     - {point['code']}",
                      f"     - {point['agreement']['swing_vpp']:.3f}", f"     - {point['estimate_dbc']:.2f}",
                      f"     - {phase_noise.ssb(chain, bench.OFFSET):.1f}",
                      f"     - {name.replace('xo.xdco_open.', '')}: "
                      f"{phase_noise.ssb(entry['white'] + entry['baseband'], bench.OFFSET):.1f}"]
    lines += ["", "Frequency against coarse code", "-----------------------------", "",
              f"The active blocks are driven at {SWING} Vpp in each coarse eighth, at the DAC code of the "
              "estimate at coarse 32. The fine range is the tuning of all 63 fine units over each coarse step, "
              "which the specification wants to be at least 1.5.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Coarse 0, fine 0 (GHz)", "     - Coarse 63, fine 63 (GHz)",
              "     - Narrowest fine range (coarse steps)", "     - At coarse step",
              "     - Model error at 0 / 32 / 63 (%)"]
    for corner, result in results.items():
        overlap = result["overlap"]
        worst = int(np.argmin(overlap))
        errors = " / ".join(f"{point['agreement']['error_pct']:+.3f}" for point in result["record"]["estimates"])
        lines += [f"   * - {corner}", f"     - {result['rows'][0]['fine_0'] / 1e9:.4f}",
                  f"     - {result['rows'][63]['fine_63'] / 1e9:.4f}", f"     - {overlap[worst]:.2f}",
                  f"     - {worst} to {worst + 1}", f"     - {errors}"]
    lines += ["", "Phase noise against offset", "--------------------------", "",
              "Estimates in dBc/Hz at each corner's worst estimate above (its coarse code in the header).", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Offset"]
    lines += [f"     - {corner}, coarse {result['worst']}" for corner, result in results.items()]
    for offset in OFFSETS:
        lines.append(f"   * - {offset / 1e3:g} kHz")
        lines += [f"     - {result['sweep'][offset]['total']:.1f}" for result in results.values()]
    lines.append("")
    Path(document).write_text("\n".join(lines) + "\n")


def plot(results, revision):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 4), dpi=110)
    for corner, result in results.items():
        coarse = [row["coarse"] for row in result["rows"]]
        line, = axis.plot(coarse, [row["fine_32"] / 1e9 for row in result["rows"]], label=f"{corner} model")
        points = [point["agreement"] for point in result["record"]["estimates"]]
        axis.plot([row["coarse"] for row in points], [row["transient_hz"] / 1e9 for row in points], "o",
                  color=line.get_color(), label=f"{corner} transistors")
    axis.axhspan(2.30, 2.60, color="0.9", zorder=0)
    axis.set_xlabel("coarse code (fine 32)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"Model against transistor transients, run of {revision}", fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(spice.ROOT / "doc/frequency_coarse.png")

    figure, axis = plt.subplots(figsize=(7, 4), dpi=110)
    typical = results["tt"]["sweep"]
    top = sorted((name for name in typical[1e6] if name != "total"), key=lambda name: -typical[1e6][name])[:5]
    axis.semilogx(OFFSETS, [typical[offset]["total"] for offset in OFFSETS], "k-", lw=2, label=f"tt total, coarse {results['tt']['worst']}")
    for name in top:
        axis.semilogx(OFFSETS, [typical[offset][name] for offset in OFFSETS], "--", lw=1,
                      label=name.replace("xo.xdco_open.", ""))
    for corner in ("ss_cold", "ff_hot"):
        axis.semilogx(OFFSETS, [results[corner]["sweep"][offset]["total"] for offset in OFFSETS], lw=1.5,
                      label=f"{corner} total, coarse {results[corner]['worst']}")
    axis.plot([1e6], [-112], "rv", label="limit at 1 MHz")
    axis.plot([1e6], [-118], "bv", label="stretch at 1 MHz, typical")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L (dBc/Hz), estimate")
    axis.set_title(f"Phase noise estimate at each corner's worst coarse code, tt's largest contributors, "
                   f"run of {revision}", fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(spice.ROOT / "doc/phase_noise.png")


if __name__ == "__main__":
    arguments = [word for word in sys.argv[1:] if word != "--reuse"]
    main(arguments[0] if arguments else spice.ROOT / "doc/model_records.rst", "--reuse" in sys.argv)

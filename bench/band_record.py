"""Screens direct band changes at ff_hot with the DAC code held, runs the worst of them in
full with the search, and writes the record as a reStructuredText page for doc/."""

import os
import re
import resource
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "bench/band.toml"
LIMITS = ROOT / "signoff" / "dco.toml"
OUT = ROOT / "build" / "records" / "band"
WORKERS = int(os.environ.get("RECORD_WORKERS", "3"))  # one single-threaded run each
CORNER = "ff_hot"
CODE = 10      # highest landing code found at ff_hot with the trip at its +3 sigma end
FULL = 3       # worst screened changes run again with the search
LIMIT_V = 1.5
FIGURE = re.compile(r"([a-z_]+) ?= ?(-?[0-9.]+(?:e[-+]?[0-9]+)?)", re.I)


def trip_high_vth():
    """VTH of the row that puts the trip at its +3 sigma end."""
    specs = tomllib.loads(LIMITS.read_text()).get("spec", [])
    for spec in specs:
        if spec.get("name") == "swing_trip_high":
            return float(spec["at"]["vth"])
    raise SystemExit(f"{LIMITS}: no row swing_trip_high")


def eighth(coarse):
    return coarse // 8


def screen_set(extra):
    """(from, to): the last code of each eighth and the given codes, to the first code of every
    other eighth, and from coarse 7 also to the last code of the second, fifth and last eighth."""
    changes = []
    for source in [8 * e + 7 for e in range(8)] + [code for code in extra if code % 8 != 7]:
        changes += [(source, 8 * e) for e in range(8) if e != eighth(source)]
    changes += [(7, 8 * e + 7) for e in (1, 4, 7)]
    return changes


def run(bench, settings):
    out = OUT / "_".join([bench, *settings]).replace("=", "")
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", "0", "-j", "1", "--out", str(out)]
    for setting in settings:
        command += ["--at", setting]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = (result.stdout + result.stderr).splitlines()
    printed = [line.split(":", 1)[1] for line in lines if re.match(rf"{bench} {CORNER}\b", line) and ":" in line]
    figures = {name: float(value) for text in printed for name, value in FIGURE.findall(text)}
    complete = result.returncode == 0 and "stress_v" in figures and "swing_peak_vpp" in figures
    status = "ran" if complete else f"failed (exit {result.returncode})"
    note = "" if complete else "; ".join(line.strip() for line in lines if "error" in line.lower()
                                         or "failed" in line.lower() or ": " in line)[:300]
    print(f"{bench} {' '.join(settings)}: {status}", flush=True)
    return {"settings": settings, "figures": figures, "status": status, "note": note}


def run_all(jobs):
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def number(figures, name, digits=4):
    return f"{figures[name]:.{digits}f}" if name in figures else "none"


def screen_table(changes, results):
    lines = [".. list-table:: Forced code, ff_hot",
             "   :header-rows: 1", "",
             "   * - From", "     - To", "     - Code", "     - Swing at from (Vpp)", "     - Swing at to (Vpp)",
             "     - Peak after the change (Vpp)", "     - NB overshoot (mV)", "     - Largest device voltage (V)",
             "     - Status"]
    for (source, target), item in zip(changes, results):
        figures = item["figures"]
        lines += [f"   * - {source}", f"     - {target}", f"     - {CODE}",
                  f"     - {number(figures, 'swing_from_vpp')}", f"     - {number(figures, 'swing_to_vpp')}",
                  f"     - {number(figures, 'swing_peak_vpp')}", f"     - {number(figures, 'nb_overshoot_mv', 1)}",
                  f"     - {number(figures, 'stress_v')}", f"     - {item['status']} {item['note']}".rstrip()]
    return lines


def full_table(changes, results, vth, held):
    lines = [f".. list-table:: Search at VTH {vth} V, then the band change, ff_hot",
             "   :header-rows: 1", "",
             "   * - From", "     - To", "     - Swing after the search (Vpp)",
             f"     - Swing at from, code {CODE} held (Vpp)", "     - Swing at to (Vpp)",
             "     - Peak after the change (Vpp)", "     - Largest device voltage (V)", "     - Status"]
    for (source, target), item in zip(changes, results):
        figures = item["figures"]
        lines += [f"   * - {source}", f"     - {target}", f"     - {number(figures, 'swing_from_vpp')}",
                  f"     - {number(held.get(source, {}), 'swing_from_vpp')}",
                  f"     - {number(figures, 'swing_to_vpp')}", f"     - {number(figures, 'swing_peak_vpp')}",
                  f"     - {number(figures, 'stress_v')}", f"     - {item['status']} {item['note']}".rstrip()]
    return lines


def worst(changes, results, count):
    ranked = sorted((item["figures"].get("stress_v", float("inf")), change)
                    for change, item in zip(changes, results))
    return [change for _, change in ranked[::-1][:count]]


def main(out, *extra):
    vth = trip_high_vth()
    extra = [int(code) for code in extra]
    if any(not 0 <= code <= 63 for code in extra):
        raise SystemExit("coarse codes run from 0 to 63")

    # SCREEN AT THE FORCED CODE
    changes = screen_set(extra)
    screened = run_all([("retune_forced", [f"from={a}", f"to={b}", f"code={CODE}"]) for a, b in changes])

    # WORST CHANGES WITH THE SEARCH
    chosen = worst(changes, screened, FULL)
    full = run_all([("retune", [f"from={a}", f"to={b}", f"vth={vth}"]) for a, b in chosen])

    results = screened + full
    held = {change[0]: item["figures"] for change, item in zip(changes, screened) if item["status"] == "ran"}
    failed = [item for item in results if item["status"] != "ran"]
    over = [item for item in results if item["figures"].get("stress_v", 0) > LIMIT_V]
    peak = max(full, key=lambda item: item["figures"].get("stress_v", float("inf")))
    title = "Direct band changes at ff_hot"
    top = max(screened, key=lambda item: item["figures"].get("stress_v", float("inf")))
    text = [f".. Generated by bench/band_record.py {' '.join(map(str, extra))}".rstrip(), "",
            title, "=" * len(title), "",
            f"Each run is one `signoff sim {CONFIG}` at {CORNER} on the netlists that the configuration",
            "names: extracted core, tail DAC and fine array, the other blocks from their schematics.", "",
            "The screen (bench retune_forced) holds the DAC code from enable, settles at the first",
            "coarse code and then writes the second in one step. It keeps code "
            f"{CODE} at every source, the",
            f"highest code that the search lands on at {CORNER} with the trip at its +3 sigma end, so a source",
            "that lands lower keeps less current than it is given here. Its largest device voltage",
            "covers the last 30 ns before the change and all of the time after it. The sources are the",
            "last code of each eighth, where a held code swings least, and the codes given on the",
            "command line. Every source goes to the first code of each other eighth, which has the",
            "highest swing for a held code there. Coarse 7 also goes to the last code of three eighths,",
            "as a check that the first codes hold the worst case.", "",
            f"The {FULL} changes with the highest device voltage are then run with the retune bench, the",
            f"search at VTH {vth} V (the swing_trip_high row of the sign-off configuration) and the change",
            "after it. Where the swing after the search matches the swing at code "
            f"{CODE} held at the same",
            f"source, the search landed on code {CODE} there.", "",
            "Screened changes", "-" * 16, "", *screen_table(changes, screened), "",
            "Worst changes with the search", "-" * 29, "", *full_table(chosen, full, vth, held), "",
            "Result", "-" * 6, ""]
    if failed:
        text.append(f"{len(failed)} of {len(results)} runs failed, so the record is incomplete.")
    else:
        text.append(f"All {len(results)} runs completed.")
    if over:
        text.append(f"{len(over)} runs exceed the {LIMIT_V} V device limit of the specification.")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    text.append(f"The record took {(usage.ru_utime + usage.ru_stime) / 3600:.2f} CPU hours with {WORKERS} runs at a time.")
    text.append(f"The highest device voltage in the screen is {number(top['figures'], 'stress_v')} V, "
                f"from coarse {top['settings'][0][5:]} to {top['settings'][1][3:]}.")
    text.append(f"The highest device voltage with the search is {number(peak['figures'], 'stress_v')} V, "
                f"from coarse {peak['settings'][0][5:]} to {peak['settings'][1][3:]}.")
    Path(out).write_text("\n".join(text) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: band_record.py OUT.rst [COARSE...]")
    sys.exit(main(*sys.argv[1:]))

"""Runs the design runs that CI leaves out and writes their results, failures included,
as a reStructuredText page for doc/."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "bench/crossings.toml"
WORKERS = int(os.environ.get("RECORD_WORKERS", "6"))  # one single-threaded run each

CROSSINGS = ["ss_cold_typ", "ff_hot_low", "ss_bcs_cold", "ss_bcs_hot", "ff_wcs_cold", "ff_wcs_hot"]
SHORTEST = [  # each block's shortest bench: (bench, --at settings)
    ("trip", []),
    ("fine_step", []),
    ("idle", []),
    ("tail", []),
    ("startup", ["coarse=39"]),
    ("startup", ["coarse=56"]),
]
WHOLE = [("startup", ["coarse=16"]), ("search", ["coarse=16"]), ("search", ["coarse=48"])]
REENABLE = [("ss_cold", "reenable", []), ("ff_hot", "reenable", [])]

# The stated sequence at both ends of the band, then a faster ramp and an
# earlier EN, each of which misses a row.
RAMP, WAIT = "1u", "2u"
POWERUP = [
    ("ff_hot", ["coarse=0", f"ramp={RAMP}", f"wait={WAIT}"], "stated"),
    ("ss_cold", ["coarse=63", f"ramp={RAMP}", f"wait={WAIT}"], "stated"),
    ("ff_hot", ["coarse=0", "ramp=100n", f"wait={WAIT}"], "faster ramp"),
    ("ff_hot", ["coarse=0", f"ramp={RAMP}", "wait=100n"], "earlier EN"),
    ("ss_cold", ["coarse=63", f"ramp={RAMP}", "wait=100n"], "earlier EN"),
]
POWERUP_NOTE = [
    "VDD rises linearly from 0 V over `ramp`, with no initial condition, so the run starts from the",
    "operating point at zero supply. VTH (0.709 V through 1 kohm) and the 20 uA IREF are present from",
    "time zero, EN stays low until `wait` after VDD has reached its final value, and the search follows.",
    "The coarse and fine codes and the search clock come from sources at the final supply from time",
    "zero, and the search logic's code reaches D3 to D0 through kit buffers on the ramping VDD. The",
    "stress figure is the largest device voltage from the start of the ramp to the end of the search,",
    "and the table names the device. The core, tail DAC and fine array are their extracted netlists and",
    "the other blocks their schematics, as signoff/dco.toml names them; 'on the schematic' in the rows",
    "is the wording of `signoff sim`. Runs outside the stated sequence are expected to miss a row and",
    "are listed as failing.",
]


def run(corner, bench, settings):
    out = ROOT / "build" / "records" / "_".join([corner, bench, *settings]).replace("=", "")
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    for setting in settings:
        command += ["--at", setting]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = (result.stdout + result.stderr).splitlines()
    figures = [line.split(":", 1)[1].strip() for line in lines if re.match(rf"{bench} {corner}\b", line)]
    rows = [line[4:] for line in lines if line.startswith("row ")]
    status = "ran" if result.returncode == 0 and figures else f"failed (exit {result.returncode})"
    if figures and result.returncode != 0 and any(" missed" in row for row in rows):
        status = "failed: a row missed"
    if not figures:
        rows += [line for line in lines if "error" in line.lower() or "failed" in line.lower()][:3]
    print(f"{corner} {bench} {' '.join(settings)}: {status}", flush=True)
    return {"corner": corner, "bench": bench, "at": ", ".join(settings) or "as the rows set",
            "figures": "; ".join(figures) or "none", "rows": rows, "status": status, "largest": largest(out)}


def largest(out):
    """The device of the largest voltage in a run's stress probes, or why there is none."""
    files = list(out.glob("spec/*/*/stress_devices.txt"))
    if len(files) != 1:
        return f"{len(files)} stress files"
    devices = [line.split() for line in files[0].read_text().splitlines()[1:] if line.strip()]
    try:
        name, value = max(((name, float(value)) for name, value in devices), key=lambda device: device[1])
    except ValueError:
        return "unreadable stress file"
    return f"{name}, {value:.4g} V"


def table(results):
    sequence = any("sequence" in item for item in results)
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Bench", "     - At"]
    lines += ["     - Sequence", "     - Largest device voltage"] if sequence else []
    lines += ["     - Figures", "     - Rows"]
    for item in results:
        rows = "; ".join(item["rows"]) or item["status"]
        lines += [f"   * - {item['corner']}", f"     - {item['bench']}", f"     - {item['at']}"]
        lines += [f"     - {item['sequence']}, {item['status']}", f"     - {item['largest']}"] if sequence else []
        lines += [f"     - {item['figures']}", f"     - {rows}"]
    return "\n".join(lines)


def run_all(jobs):
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def main(out, kind, *arguments):
    note = []
    if kind == "crossings":
        results = run_all([(corner, bench, settings) for corner in CROSSINGS for bench, settings in SHORTEST])
        title = "Runs at the crossings"
    elif kind == "worst":
        results = run_all([(arguments[0], bench, settings) for bench, settings in WHOLE])
        title = f"Whole-DCO runs at the worst crossing, {arguments[0]}"
    elif kind == "reenable":
        results = run_all([(corner, bench, settings) for corner, bench, settings in REENABLE])
        title = "Re-enable after a finished search"
    elif kind == "powerup":
        results = run_all([(corner, "powerup", settings) for corner, settings, _ in POWERUP])
        for item, (_, _, sequence) in zip(results, POWERUP):
            item["sequence"] = sequence
        title = "Power-up from 0 V"
        note = POWERUP_NOTE
    else:
        raise SystemExit(f"unknown record {kind}")
    text = "\n".join([f"* Written by bench/record.py {kind} {' '.join(arguments)}".strip(), "", title, "=" * len(title), "",
                      f"Each line is one `signoff sim {CONFIG}` run on the netlists that the configuration",
                      "names, with its printed figures and the rows that it judged.", "",
                      *([*note, ""] if note else []), table(results), ""])
    Path(out).write_text(text.replace("* Written", ".. Written", 1))
    if kind == "powerup":
        return 0 if all(item["status"] == "ran" if item["sequence"] == "stated" else item["figures"] != "none"
                        for item in results) else 1
    return 0 if all(item["status"] == "ran" for item in results) else 1


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: record.py OUT.rst crossings|worst CORNER|reenable|powerup")
    sys.exit(main(*sys.argv[1:]))

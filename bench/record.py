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
    if not figures:
        rows += [line for line in lines if "error" in line.lower() or "failed" in line.lower()][:3]
    print(f"{corner} {bench} {' '.join(settings)}: {status}", flush=True)
    return {"corner": corner, "bench": bench, "at": ", ".join(settings) or "as the rows set",
            "figures": "; ".join(figures) or "none", "rows": rows, "status": status}


def table(results):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Bench", "     - At",
             "     - Figures", "     - Rows"]
    for item in results:
        rows = "; ".join(item["rows"]) or item["status"]
        lines += [f"   * - {item['corner']}", f"     - {item['bench']}", f"     - {item['at']}",
                  f"     - {item['figures']}", f"     - {rows}"]
    return "\n".join(lines)


def run_all(jobs):
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def main(out, kind, *arguments):
    if kind == "crossings":
        results = run_all([(corner, bench, settings) for corner in CROSSINGS for bench, settings in SHORTEST])
        title = "Runs at the crossings"
    elif kind == "worst":
        results = run_all([(arguments[0], bench, settings) for bench, settings in WHOLE])
        title = f"Whole-DCO runs at the worst crossing, {arguments[0]}"
    elif kind == "reenable":
        results = run_all([(corner, bench, settings) for corner, bench, settings in REENABLE])
        title = "Re-enable after a finished search"
    else:
        raise SystemExit(f"unknown record {kind}")
    text = "\n".join([f"* Written by bench/record.py {kind} {' '.join(arguments)}".strip(), "", title, "=" * len(title), "",
                      f"Each line is one `signoff sim {CONFIG}` run on the netlists that the configuration",
                      "names, with its printed figures and the rows that it judged.", "", table(results), ""])
    Path(out).write_text(text.replace("* Written", ".. Written", 1))
    return 0 if all(item["status"] == "ran" for item in results) else 1


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: record.py OUT.rst crossings|worst CORNER|reenable")
    sys.exit(main(*sys.argv[1:]))

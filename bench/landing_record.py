import argparse
import os
import re
import subprocess
import sys
import textwrap
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STAIRCASE = "bench/staircase.toml"
TRIP = "signoff/dco.toml"
OUT = Path("build/records/landing")
WORKERS = int(os.environ.get("RECORD_WORKERS", "3"))  # one single-threaded run each

START = 8  # START_CODE of the search logic
TOP = 15  # highest DAC code
LOW, HIGH = 0.8, 1.0  # Vpp, the specification's window after the search
# 3 sigma of the trip swing, from the trip mismatch row (30 fixed-seed samples at tt), whose
# mean minus 3 sigma reads 0.813 Vpp in the README's results.
TRIP_3SIGMA = 0.0137  # Vpp

# Highest code of each corner's staircase: the highest landing with the trip 3 sigma high in
# trial runs (ff_hot coarse 16 and 61, tt 15, 32 and 63, ss_cold 47 and 63), so that every run
# stops just past the judging edge of that code. A landing above it fails its row.
LAST = {"ff_hot": 10, "tt": 12, "ss_cold": 14}
# First step of each corner's staircase. The search steps first at 365 ns, after its synchroniser
# and hold edges. At ff_hot and tt the swing and PK minus REF at the start code are settled long
# before that (within 0.2 mV of PK minus REF from 185 ns at ff_hot), so their staircases step
# earlier to fit the record's CPU budget; at ss_cold, where start-up takes up to 150 ns, they
# keep the search's timing.
TSEARCH = {"ff_hot": "205n", "tt": "245n", "ss_cold": "365n"}
TRIP_COARSE = 32  # the trip testbench's threshold does not move with the eighth (0.8259 Vpp at every eighth, ff_hot)
CORNERS = ["ff_hot", "tt", "ss_cold"]


# RUN PLAN
def eighth(coarse):
    return coarse // 8


def staircase_codes(corner):
    """Every coarse code at ff_hot, where one DAC code moves the swing most; the first and last
    code of each eighth elsewhere."""
    if corner == "ff_hot":
        return list(range(64))
    return sorted({8 * part + end for part in range(8) for end in (0, 7)})


def plan(corners=CORNERS, coarse=None):
    """The staircase and trip runs, as (kind, corner, coarse) in the order they are started."""
    jobs = []
    for corner in corners:
        codes = [code for code in staircase_codes(corner) if coarse is None or code in coarse]
        jobs += [("staircase", corner, code) for code in codes]
        jobs.append(("trip", corner, TRIP_COARSE))
    return jobs


# RUNS
def command(kind, corner, coarse, out):
    config = STAIRCASE if kind == "staircase" else TRIP
    line = ["signoff", "sim", config, kind, "--corner", corner, "--at", f"coarse={coarse}",
            "--samples", "0", "-j", "1", "--out", str(out)]
    if kind == "staircase":
        line += ["--at", f"last={LAST[corner]}", "--at", f"tsearch={TSEARCH[corner]}"]
    return line


def read_figures(text):
    """The figures a post script printed, one "name = value" a line; anything else is a fault."""
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match:
            raise ValueError(f"unreadable line {line.strip()[:80]!r}")
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise ValueError(f"{match[1]} is not a number ({match[2]})") from None
    return figures


def run(kind, corner, coarse, lock=threading.Lock()):
    out = ROOT / OUT / f"{kind}_{corner}_{coarse}"
    log = out.with_suffix(".log")
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as stream:
        process = subprocess.Popen(command(kind, corner, coarse, out), cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        # wait4 gives the CPU time of this run alone, ngspice included, while others run beside it.
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    result = {"kind": kind, "corner": corner, "coarse": coarse, "cpu_s": usage.ru_utime + usage.ru_stime,
              "figures": {}, "fault": None}
    posts = sorted(out.glob(f"spec/{kind}/*/post.log"))
    try:
        if len(posts) != 1:
            raise ValueError(f"{len(posts)} post script logs, not one")
        result["figures"] = read_figures(posts[0].read_text())
        if not result["figures"]:
            raise ValueError("no figures")
    except ValueError as error:
        said = [line for line in log.read_text().splitlines() if f"{kind} {corner}" in line or "rror" in line]
        result["fault"] = "; ".join(said[:2]) or str(error)
    if process.returncode != 0 and not result["fault"]:
        result["fault"] = f"signoff sim exited with {process.returncode}"
    with lock:
        print(f"{kind} {corner} coarse {coarse}: {'failed' if result['fault'] else 'ran'} "
              f"({result['cpu_s']:.0f} CPU s)", flush=True)
    return result


def run_all(jobs):
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


# LANDING ARITHMETIC
class LandingError(Exception):
    pass


def staircase(figures):
    """Codes, swings (Vpp) and PK minus REF (mV) at the judging edges, from code START on."""
    codes, swings, differences = [], [], []
    code = START
    while f"swing_code{code}_vpp" in figures or f"pkref_code{code}_mv" in figures:
        try:
            swings.append(figures[f"swing_code{code}_vpp"])
            differences.append(figures[f"pkref_code{code}_mv"])
        except KeyError as missing:
            raise LandingError(f"no figure {missing.args[0]}") from None
        codes.append(code)
        code += 1
    if len(codes) < 2:
        raise LandingError(f"{len(codes)} judged codes, fewer than two")
    for values, name in ((swings, "swing"), (differences, "PK minus REF")):
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise LandingError(f"the {name} does not rise with every code")
    return codes, swings, differences


def first_above(values, level):
    """Index of the first value above level, or None."""
    return next((index for index, value in enumerate(values) if value > level), None)


def trip_in_search(swings, differences, threshold):
    """Swing at which PK minus REF, linear between judged codes, equals the threshold, and whether
    the run brackets it (outside the run it is extrapolated from the nearest two codes)."""
    index = first_above(differences, threshold)
    bracketed = index not in (None, 0)
    index = min(max(index if index is not None else len(swings) - 1, 1), len(swings) - 1)
    low, high = index - 1, index
    share = (threshold - differences[low]) / (differences[high] - differences[low])
    return swings[low] + share * (swings[high] - swings[low]), bracketed


def landing(codes, swings, trip, last):
    """Code and swing where the search stops for a trip swing: the first judged code above it, or
    the top code when the search runs out of codes there."""
    index = first_above(swings, trip)
    if index is not None:
        return codes[index], swings[index], False
    if last == TOP and codes[-1] == TOP:
        return TOP, swings[-1], True
    raise LandingError(f"the trip at {trip:.4f} Vpp lies above code {codes[-1]}, the last of the run")


def landing_row(figures, threshold, last):
    codes, swings, differences = staircase(figures)
    if codes[-1] != last:
        raise LandingError(f"the run judged codes {codes[0]} to {codes[-1]}, not to {last}")
    try:
        decisions = [figures[f"above_code{code}"] for code in codes]
    except KeyError as missing:
        raise LandingError(f"no figure {missing.args[0]}") from None
    trip, bracketed = trip_in_search(swings, differences, threshold)
    index = first_above(differences, threshold)
    if index is not None:
        nominal = (codes[index], swings[index], False)
    else:
        nominal = landing(codes, swings, float("inf"), last)
    high = landing(codes, swings, trip + TRIP_3SIGMA, last)
    low = landing(codes, swings, trip - TRIP_3SIGMA, last)
    landed = [nominal[1], high[1], low[1]]
    # The staircase is the search up to its landing, so the run's own comparator lands where the
    # search would at the nominal trip.
    comparator = next((code for code, decision in zip(codes, decisions) if decision), None)
    return {"codes": codes, "swings": swings, "differences": differences, "trip": trip, "bracketed": bracketed,
            "nominal": nominal, "high": high, "low": low, "comparator": comparator,
            "margin_low_mv": 1e3 * (min(landed) - LOW), "margin_high_mv": 1e3 * (HIGH - max(landed))}


def worst(rows):
    """Per corner, the coarse code with the highest landing at the trip 3 sigma high and the one
    with the lowest landing at the trip 3 sigma low, among the rows that have a landing."""
    found = {}
    for corner in dict.fromkeys(row["corner"] for row in rows):
        done = [row for row in rows if row["corner"] == corner and row.get("landing")]
        if done:
            top = max(done, key=lambda row: row["landing"]["high"][1])
            bottom = min(done, key=lambda row: row["landing"]["low"][1])
            found[corner] = ((top["coarse"], top["landing"]["high"]), (bottom["coarse"], bottom["landing"]["low"]))
    return found


def search_threshold(runs):
    """PK minus REF (mV) at which the comparator trips inside the search, from its own decisions in
    every staircase of one corner: midway between the highest value it judged below and the lowest
    it judged above, with the two values. A decision that contradicts the others leaves the bracket
    reversed, and the caller reports it."""
    below, above = [], []
    for figures in runs:
        codes, _, differences = staircase(figures)
        for code, difference in zip(codes, differences):
            try:
                decision = figures[f"above_code{code}"]
            except KeyError as missing:
                raise LandingError(f"no figure {missing.args[0]}") from None
            (above if decision else below).append(difference)
    if not below or not above:
        raise LandingError("the comparator decided only one way in every staircase of the corner")
    low, high = max(below), min(above)
    return 0.5 * (low + high), low, high


def landings(results):
    """One row per staircase run, with its landing or the reason it has none, and per corner the
    threshold inside the search beside the trip testbench's."""
    trips = {item["corner"]: item for item in results if item["kind"] == "trip"}
    thresholds = {}
    for corner in dict.fromkeys(item["corner"] for item in results):
        ran = [item["figures"] for item in results if item["kind"] == "staircase" and item["corner"] == corner
               and not item["fault"]]
        trip = trips.get(corner)
        entry = {"bench_mv": None if trip is None or trip["fault"] else trip["figures"].get("pkref_trip_mv")}
        try:
            entry["search_mv"], entry["below_mv"], entry["above_mv"] = search_threshold(ran)
        except LandingError as error:
            entry["fault"] = str(error)
        thresholds[corner] = entry
    rows = []
    for item in results:
        if item["kind"] != "staircase":
            continue
        row = {"corner": item["corner"], "coarse": item["coarse"], "last": LAST[item["corner"]], "run": item}
        threshold = thresholds[item["corner"]]
        try:
            if item["fault"]:
                raise LandingError(f"staircase run failed: {item['fault']}")
            if "fault" in threshold:
                raise LandingError(threshold["fault"])
            row["threshold_mv"] = threshold["search_mv"]
            row["landing"] = landing_row(item["figures"], row["threshold_mv"], row["last"])
        except LandingError as error:
            row["fault"] = str(error)
        rows.append(row)
    return rows, thresholds


# PAGE
def source():
    """The commit that the runs simulated, and the design files changed since."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout

    commit = git("rev-parse", "--short", "HEAD").strip() or "an unknown commit"
    status = git("status", "--porcelain", "--untracked-files=no", "--", "xschem", "spice", "layout", "rtl")
    changed = [line[3:] for line in status.splitlines() if line.strip()]
    return f"commit {commit}" + (f" with local changes to {', '.join(changed)}" if changed else "")


def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + body:
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines)


def at(stop):
    code, swing, saturated = stop
    return f"{code}, {swing:.4f}" + (" (out of codes)" if saturated else "")


def page(results, rows, thresholds, arguments):
    method = textwrap.fill(
        "The trip is then moved by {:.1f} mV either way, the 3 sigma of the trip mismatch row (30 fixed-seed samples "
        "at tt, trip testbench), and the search lands on the first code whose swing exceeds the moved trip. The "
        "margins are taken to the 0.8 and 1.0 Vpp window of the specification. Every run is `signoff sim` on the "
        "netlists that {} names (extracted core, tail DAC and fine array, other blocks schematic), made from {}. "
        "The staircases stop at code {}.".format(TRIP_3SIGMA * 1e3, TRIP, source(),
                                                 ", ".join(f"{LAST[corner]} at {corner}" for corner in CORNERS)), 96)
    lines = [f".. Written by bench/landing_record.py {' '.join(arguments)}".rstrip(), "",
             "Search landing against the trip", "===============================", "",
             "The search raises the tail DAC one code a clock from code 8 and stops at the first code that",
             "the comparator judges above the trip. The staircase bench drives the DAC as the search does,",
             "with the comparator clocked as in the search, and runs on past the landing. At each judging",
             "edge it takes the swing, PK minus REF before the edge and the comparator's decision. Up to",
             "the landing the staircase is the search itself, so its comparator stops where the search",
             "would at the nominal trip.",
             "",
             "The comparator trips inside the search at another PK minus REF than on the trip testbench,",
             "which drives a settled differential sine. Its threshold inside the search is taken from its",
             "own decisions in every staircase of a corner, midway between the highest PK minus REF it",
             "judged below and the lowest it judged above. The trip inside the search is the swing at which",
             "the staircase's PK minus REF, linear between codes, meets that threshold.",
             "", method, ""]

    lines += ["Threshold inside the search", "---------------------------", ""]
    body = []
    for corner, entry in thresholds.items():
        bench = f"{entry['bench_mv']:.2f}" if entry.get("bench_mv") is not None else "no trip run"
        if "fault" in entry:
            body.append([corner, "failed", entry["fault"], "", bench])
            continue
        order = "" if entry["below_mv"] < entry["above_mv"] else " (overlapping, so it moves with the coarse code)"
        body.append([corner, f"{entry['search_mv']:.2f}", f"{entry['below_mv']:.2f}", f"{entry['above_mv']:.2f}{order}", bench])
    lines += [list_table(["Corner", "Threshold (mV)", "Highest judged below (mV)", "Lowest judged above (mV)",
                          "Trip testbench (mV)"], body), ""]

    lines += ["Worst cases", "-----------", ""]
    body = []
    for corner, (top, bottom) in worst(rows).items():
        body.append([corner, f"{top[0]}", at(top[1]), f"{bottom[0]}", at(bottom[1])])
    lines += [list_table(["Corner", "Coarse, high end", "Code, Vpp at 3 sigma high", "Coarse, low end",
                          "Code, Vpp at 3 sigma low"], body) if body else "No landing was found.", ""]

    lines += ["Landing", "-------", ""]
    body = []
    for row in rows:
        if "fault" in row:
            body.append([row["corner"], row["coarse"], "failed", row["fault"].replace("\n", " "), "", "", "", ""])
            continue
        found = row["landing"]
        trip = f"{found['trip']:.4f}" + ("" if found["bracketed"] else " (extrapolated)")
        comparator = found["comparator"] if found["comparator"] is not None else "none"
        body.append([row["corner"], row["coarse"], trip, at(found["nominal"]), comparator, at(found["high"]), at(found["low"]),
                     f"{found['margin_low_mv']:.1f}", f"{found['margin_high_mv']:.1f}"])
    lines += [list_table(["Corner", "Coarse", "Trip in the search (Vpp)", "Nominal trip (code, Vpp)",
                          "Comparator in the run (code)", "3 sigma high (code, Vpp)", "3 sigma low (code, Vpp)",
                          "Margin to 0.8 Vpp (mV)", "Margin to 1.0 Vpp (mV)"], body), ""]
    disagree = [row for row in rows if "landing" in row and row["landing"]["comparator"] != row["landing"]["nominal"][0]]
    lines += [f"At {len(disagree)} coarse codes the run's own comparator stopped on another code than the threshold"
              " inside the search gives: " + ", ".join(f"{row['corner']} coarse {row['coarse']}" for row in disagree) + "."
              if disagree else "At every coarse code the run's own comparator stopped where the threshold inside the search gives.", ""]

    lines += ["Staircases", "----------", "",
              "Swing in Vpp, and PK minus REF in mV in parentheses, at the judging edge of each code.", ""]
    body = []
    for row in rows:
        figures = row["run"]["figures"]
        cells = []
        for code in range(START, TOP + 1):
            if f"swing_code{code}_vpp" in figures and f"pkref_code{code}_mv" in figures:
                cells.append(f"{figures[f'swing_code{code}_vpp']:.4f} ({figures[f'pkref_code{code}_mv']:.1f})")
            else:
                cells.append("")
        if not any(cells):
            cells[0] = "failed"
        body.append([row["corner"], row["coarse"], *cells])
    lines += [list_table(["Corner", "Coarse", *map(str, range(START, TOP + 1))], body), ""]

    lines += ["Trip testbench", "--------------", ""]
    body = []
    for item in results:
        if item["kind"] == "trip":
            figures = item["figures"]
            body.append([item["corner"], item["coarse"], f"{figures['trip_vpp']:.4f}" if "trip_vpp" in figures else "",
                         f"{figures['pkref_trip_mv']:.2f}" if "pkref_trip_mv" in figures else "",
                         item["fault"] or "ran"])
    lines += [list_table(["Corner", "Coarse", "Trip (Vpp)", "PK minus REF at the trip (mV)", "Run"], body), ""]

    total = sum(item["cpu_s"] for item in results)
    lines += ["Runs", "----", "",
              f"{len(results)} runs took {total / 3600:.2f} CPU hours, single-threaded ngspice,",
              f"{WORKERS} at a time. CPU seconds of one run, mean over the runs that ran:", ""]
    body = []
    for kind in ("staircase", "trip"):
        for corner in dict.fromkeys(item["corner"] for item in results):
            ran = [item["cpu_s"] for item in results if item["kind"] == kind and item["corner"] == corner and not item["fault"]]
            if ran:
                last = f", to code {LAST[corner]}" if kind == "staircase" else ""
                body.append([kind, f"{corner}{last}", len(ran), f"{sum(ran) / len(ran):.0f}"])
    failed = sum(1 for item in results if item["fault"])
    lines += [list_table(["Bench", "Corner", "Runs", "CPU seconds a run"], body) if body else "No run ran.", "",
              f"{failed} of {len(results)} runs failed." if failed else "Every run ran.", ""]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="Landing of the search against the trip, per coarse code")
    parser.add_argument("out", help="the page to write, doc/landing_record.rst")
    parser.add_argument("--coarse", help="comma-separated coarse codes, to run a subset")
    parser.add_argument("--corners", help="comma-separated corners, to run a subset")
    options = parser.parse_args(argv)
    corners = options.corners.split(",") if options.corners else CORNERS
    if unknown := [corner for corner in corners if corner not in LAST]:
        raise SystemExit(f"unknown corner {', '.join(unknown)}")
    coarse = {int(code) for code in options.coarse.split(",")} if options.coarse else None

    results = run_all(plan(corners, coarse))
    rows, thresholds = landings(results)
    Path(options.out).write_text(page(results, rows, thresholds, argv))

    for corner, (top, bottom) in worst(rows).items():
        print(f"{corner}: high end coarse {top[0]} lands on code {top[1][0]} at {top[1][1]:.4f} Vpp (trip 3 sigma high); "
              f"low end coarse {bottom[0]} lands on code {bottom[1][0]} at {bottom[1][1]:.4f} Vpp (trip 3 sigma low)")
    for corner, entry in thresholds.items():
        if "fault" not in entry and entry["below_mv"] >= entry["above_mv"]:
            print(f"{corner}: the comparator judged {entry['below_mv']:.2f} mV below and {entry['above_mv']:.2f} mV above, "
                  "so its threshold inside the search moves with the coarse code")
    faults = [item for item in results if item["fault"]] + [row for row in rows if "fault" in row and not row["run"]["fault"]]
    for fault in faults:
        print(f"failed: {fault.get('kind', 'landing')} {fault['corner']} coarse {fault['coarse']}: {fault['fault']}")
    print(f"{sum(item['cpu_s'] for item in results) / 3600:.2f} CPU hours in {len(results)} runs")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

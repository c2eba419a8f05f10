import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from search import NEED, measure
from waveform import MeasureError, crossings, envelope, logic_edge, read_table

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "records" / "search"
COMMIT = RUN / "commit.txt"
IMAGE = ROOT / "doc" / "search_transient.png"
WINDOW_VPP = (0.8, 1.0)


def nominal_vth():
    found = re.search(r"^\.param\b.*\bvth=([\d.]+)", (ROOT / "bench" / "harness.spice").read_text(), re.M)
    if not found:
        raise MeasureError("bench/harness.spice sets no vth")
    return found.group(1)


def simulate():
    # The rows of the search bench add eight mismatch samples and the two trip-spread VTH points
    # to the plain run. --samples 0 drops the former, and VTH set to the deck's own value folds
    # the latter into the plain run, so the bench runs exactly once.
    command = ["signoff", "sim", "signoff/dco.toml", "search", "--corner", "tt", "--at", "coarse=32",
               "--at", f"vth={nominal_vth()}", "--samples", "0", "--out", str(RUN.relative_to(ROOT)), "-j", "1"]
    print(" ".join(command), flush=True)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise MeasureError(f"git rev-parse failed: {head.stderr.strip()}")
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        raise MeasureError(f"signoff sim failed (exit {result.returncode})")
    COMMIT.write_text(head.stdout.strip() + "\n")


def find_table():
    found = sorted(RUN.glob("spec/search/tt_coarse_32*/search.txt"))
    if not found:
        raise MeasureError(f"no search table at tt, coarse 32 under {RUN}; run without --reuse")
    if len(found) > 1:
        raise MeasureError(f"{len(found)} search tables at tt, coarse 32 under {RUN}, not one")
    return found[0]


def read_run(path):
    try:
        table = read_table(path, NEED)
        return table, measure(table)
    except MeasureError as error:
        raise MeasureError(f"{error}, so the table is truncated or garbled, or the search failed") from None


def plot(table, figures, caption):
    time = table["time"]
    high = table["v(en)"][-1]
    enable = logic_edge(time, table["v(en)"], "EN")
    done = crossings(time, table["v(done)"], 0.5 * high, "rise")[0]
    ns = (time - enable) * 1e9
    tank = table["v(outp)"] - table["v(outn)"]
    code = sum((table[f"v(da{bit})"] > 0.5 * high).astype(int) << bit for bit in range(4))
    peak_times, swings = envelope(time, tank)
    peak_ns = (peak_times - enable) * 1e9
    done_ns = (done - enable) * 1e9

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(9, 5), dpi=100,
                                          gridspec_kw={"height_ratios": [2, 1]})

    # TANK
    upper.plot(ns, tank, color="0.65", linewidth=0.2, rasterized=True)
    for sign in (1, -1):
        upper.plot(peak_ns, sign * swings / 2, color="tab:blue", linewidth=0.9)
        upper.axhspan(sign * WINDOW_VPP[0] / 2, sign * WINDOW_VPP[1] / 2, color="tab:green", alpha=0.15, linewidth=0)
        for level in WINDOW_VPP:
            upper.axhline(sign * level / 2, color="tab:green", linewidth=0.6, linestyle="--")
    upper.set_ylabel("v(outp) - v(outn) (V)")
    upper.set_ylim(-0.65, 0.65)
    upper.text(0.99, 0.04, f"window 0.8 to 1.0 Vpp, settled {figures['swing_vpp']:.3f} Vpp",
               transform=upper.transAxes, ha="right", fontsize=8)

    # DAC CODE
    lower.step(ns, code, where="post", color="tab:red", linewidth=1.0)
    lower.set_ylabel("DAC code")
    lower.set_ylim(-0.5, 15.5)
    lower.set_yticks([0, 4, 8, 12, 15])
    lower.set_xlabel("time from EN (ns)")
    lower.set_xlim(min(ns[0], 0), ns[-1])
    lower.text(done_ns, figures["code"] + 1.0, f"  code {figures['code']}", fontsize=8, va="bottom")

    # DONE
    for axes in (upper, lower):
        axes.axvline(done_ns, color="black", linewidth=0.8, linestyle=":")
        axes.grid(True, linewidth=0.3, alpha=0.5)
    upper.text(done_ns, 0.6, f"done at {done_ns:.0f} ns ", fontsize=8, ha="right", va="top")

    figure.suptitle(caption, fontsize=9)
    figure.tight_layout()
    IMAGE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(IMAGE, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reuse", action="store_true", help=f"plot the existing run in {RUN.relative_to(ROOT)}")
    arguments = parser.parse_args()
    try:
        if not arguments.reuse:
            simulate()
        path = find_table()
        table, figures = read_run(path)
        if not COMMIT.is_file():
            raise MeasureError(f"{COMMIT}: missing, so the run's commit is unknown")
        commit = COMMIT.read_text().strip()
        date = datetime.date.fromtimestamp(path.stat().st_mtime).isoformat()
        caption = (f"Search from EN: schematic and extracted blocks as in signoff/dco.toml, "
                   f"tt, coarse 32, run of {commit} on {date}")
        plot(table, figures, caption)
    except MeasureError as error:
        sys.exit(f"plot_search: {error}")
    print(f"{path.parent.relative_to(ROOT)}: code {figures['code']}, done {figures['t_done_ns']:.1f} ns from EN, "
          f"{figures['swing_vpp']:.3f} Vpp, {figures['fout_ghz']:.4f} GHz")
    print(f"wrote {IMAGE.relative_to(ROOT)} ({IMAGE.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()

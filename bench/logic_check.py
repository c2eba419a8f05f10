import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "dco_search.sv"
LOOP = ROOT / "bench" / "amplitude_loop.sv"
WATCHDOG = ROOT / "bench" / "logic_watchdog.sv"

CLOCK_NS = 40
TIMEOUT_CYCLES = 2000  # the longer bench runs about 240 clocks

# Each testbench prints its count as logic.NAME, and this script passes it on
# as NAME, which signoff reads as the figure logic.NAME of the bench logic.
BENCHES = [
    ("failures", ROOT / "bench" / "logic_tb.sv"),
    ("unknown_outputs", ROOT / "bench" / "logic_reset_tb.sv"),
]


class CheckError(Exception):
    pass


def read_figure(text, name):
    """The count printed once as 'NAME = N'. Any other text on that line is garbled."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(name)]
    if not lines:
        raise CheckError(f"{name} was not printed")
    if len(lines) > 1:
        raise CheckError(f"{name} was printed {len(lines)} times")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if match is None:
        raise CheckError(f"garbled line: {lines[0]!r}")
    return int(match.group(1))


def run(command, log):
    try:
        result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as error:
        raise CheckError(f"{command[0]} could not run: {error}") from error
    log.write_text(result.stdout + result.stderr)
    return result


def simulate(name, sources, folder):
    """Compiles the sources with the watchdog, runs them and returns the figure NAME."""
    stem = Path(sources[-1]).stem
    image = folder / f"{stem}.vvp"
    built = run(["iverilog", "-g2012", "-o", str(image), *map(str, sources), str(WATCHDOG)],
                folder / f"{stem}.compile.log")
    # Icarus says "sorry" where it leaves a construct out and still compiles.
    if built.returncode != 0 or "sorry:" in built.stdout + built.stderr:
        raise CheckError(f"{stem} did not compile:\n{built.stdout}{built.stderr}")

    ran = run(["vvp", "-n", str(image), f"+timeout_ns={CLOCK_NS * TIMEOUT_CYCLES}"], folder / f"{stem}.log")
    output = (ran.stdout + ran.stderr).splitlines()
    messages = [line for line in output if line.strip() and not line.strip().startswith(name)]
    if messages:
        print("\n".join(messages), file=sys.stderr)
    if ran.returncode != 0 and "time-out after" in ran.stdout:
        raise CheckError(f"{stem} timed out after {TIMEOUT_CYCLES} clocks")
    if ran.returncode != 0:
        raise CheckError(f"{stem} stopped with exit status {ran.returncode}")
    return read_figure(ran.stdout, name)


def check(folder):
    status = 0
    for name, bench in BENCHES:
        try:
            print(f"{name} = {simulate(f'logic.{name}', [RTL, LOOP, bench], folder)}", flush=True)
        except CheckError as error:
            print(f"logic_check: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    if os.environ.get("SIGNOFF_DIR"):
        sys.exit(check(Path(os.environ["SIGNOFF_DIR"])))
    with tempfile.TemporaryDirectory(prefix="logic_") as folder:
        sys.exit(check(Path(folder)))

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# A singular matrix on the first Newton pass of an operating point is met and cured by gmin
# stepping, so only what ends an analysis counts.
ERROR = re.compile(r"^(error|.*\bfatal\b|.*simulation interrupted|.*timestep too small|.*no such vector"
                   r"|.*measure.*failed|.*stepping failed|.*no convergence|.*iteration limit reached)",
                   re.IGNORECASE | re.MULTILINE)


class SimulationError(Exception):
    pass


class Setting:
    """The corner and the netlists that signoff hands to a command bench."""

    def __init__(self, environ=os.environ):
        try:
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.corner = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError) as error:
            raise SimulationError(f"signoff setting missing or unreadable: {error}") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: missing")
        self.folder.mkdir(parents=True, exist_ok=True)
        init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        shutil.copy(init, self.folder / ".spiceinit")

    def inside(self, name):
        """The same setting with its runs in the subfolder NAME."""
        other = object.__new__(Setting)
        other.__dict__.update(self.__dict__, folder=self.folder / name)
        other.folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(self.folder / ".spiceinit", other.folder / ".spiceinit")
        return other

    def includes(self):
        return (f".include {self.header}\n.include {self.netlist}\n"
                f".include {ROOT / 'spice/dco.spice'}\n")


def run(setting, name, body, title):
    """Writes NAME.sp in the run folder and runs it; any ngspice error raises."""
    deck = setting.folder / f"{name}.sp"
    deck.write_text(f"{title}\n{setting.includes()}{body}\n.end\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=setting.folder, env=environment,
                              capture_output=True, text=True, timeout=1800)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past 30 minutes") from None
    log = done.stdout + done.stderr
    (setting.folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or (found := ERROR.search(log)):
        reason = found.group(0).strip() if done.returncode == 0 and found else f"exit {done.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({reason}), see {name}.log")
    return log


def circuit_without(instances, name):
    """spice/dco.spice as a subcircuit NAME with the listed instances left out."""
    text = (ROOT / "spice/dco.spice").read_text()
    text = re.sub(r"^\.include coil\.spice\s*$", "", text, flags=re.MULTILINE)
    lines, skipping = [], False
    for line in text.splitlines():
        if line.startswith("+") and skipping:
            continue
        skipping = line.split()[0].lower() in instances if line.strip() else False
        if not skipping:
            lines.append(line)
    text = "\n".join(lines)
    text = re.sub(r"^\.subckt dco ", f".subckt {name} ", text, flags=re.MULTILINE | re.IGNORECASE)
    return re.sub(r"^\.ends dco", f".ends {name}", text, flags=re.MULTILINE | re.IGNORECASE) + "\n"

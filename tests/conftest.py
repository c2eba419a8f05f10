import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def run_netlist_script(script, tmp_path, text, folder):
    """Runs layout/SCRIPT on a netlist holding text; returns the run and the path it writes."""
    source, out = tmp_path / "cell.spice", tmp_path / folder / "cell.spice"
    source.write_text(text)
    run = subprocess.run([sys.executable, str(ROOT / "layout" / script), str(source), str(out)],
                         capture_output=True, text=True)
    return run, out


def uneven_time(stop, step=10e-12, seed=1):
    """Sample times like a variable-step transient: steps between 0.5 and 1.5 of step."""
    steps = np.random.default_rng(seed).uniform(0.5 * step, 1.5 * step, int(stop / step) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


@pytest.fixture
def table_file(tmp_path):
    return lambda name, columns: write_table(tmp_path / name, columns)

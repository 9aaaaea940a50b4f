# ------------------------------------------------------------------------------
# conftest.py    waveform writers and script runner for meas tests
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
MEAS = ROOT / "meas"

sys.path.insert(0, str(MEAS))


@pytest.fixture
def uneven_grid():
    """Time points with steps drawn between two bounds, like a transient's."""
    def make(start, stop, shortest=4e-12, longest=12e-12, seed=1):
        generator = np.random.default_rng(seed)
        count = int((stop - start) / shortest) + 2
        time = start + np.concatenate(([0.0], np.cumsum(generator.uniform(shortest, longest, count))))
        return time[time <= stop]
    return make


@pytest.fixture
def wrdata(tmp_path):
    """Write columns as ngspice's wrdata does, with its default nine digits."""
    def write(name, time, columns):
        path = tmp_path / name
        data = np.column_stack([time, *columns.values()])
        header = " ".join(f"{label:<15}" for label in ["time", *columns])
        np.savetxt(path, data, fmt="% .8e", delimiter=" ", header=" " + header, comments="")
        return path
    return write


@pytest.fixture
def script():
    """Run a meas script as signoff does, from the project root."""
    def run(name, *arguments, signoff_dir=None):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        if signoff_dir is not None:
            environment["SIGNOFF_DIR"] = str(signoff_dir)
        return subprocess.run([sys.executable, str(MEAS / name), *map(str, arguments)],
                              cwd=ROOT, env=environment, capture_output=True, text=True)
    return run


@pytest.fixture
def read_figures():
    """The name = number lines of a script's output."""
    def read(output):
        values = {}
        for line in output.splitlines():
            name, _, number = line.partition(" = ")
            values[name.strip()] = float(number)
        return values
    return read

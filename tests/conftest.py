import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

sys.path.insert(0, str(ROOT))

# keep every child process on one thread
QUIET_THREADS = {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}


def write_wrdata(path, scale_name, scale, columns, decimals=16):
    """Write columns the way ngspice wrdata does, a complex vector as two columns."""
    names = [scale_name]
    table = [np.asarray(scale, dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            table += [values.real, values.imag]
        else:
            names.append(name)
            table.append(values.astype(float))
    rows = np.column_stack(table)
    with open(path, "w") as stream:
        stream.write(" " + " ".join(f"{name:<23}" for name in names) + "\n")
        for row in rows:
            stream.write(" " + " ".join(f"{value:.{decimals}e}" for value in row) + " \n")


@pytest.fixture
def wrdata_writer():
    return write_wrdata


@pytest.fixture
def run_post(tmp_path):
    """Run a post script from the project root with SIGNOFF_DIR set to tmp_path."""

    def run(script, *arguments, temperature=None):
        environment = {
            key: value for key, value in os.environ.items() if key not in ("SIGNOFF_DIR", "SIGNOFF_TEMP")
        }
        environment.update(QUIET_THREADS)
        environment["SIGNOFF_DIR"] = str(tmp_path)
        if temperature is not None:
            environment["SIGNOFF_TEMP"] = str(temperature)
        return subprocess.run(
            [sys.executable, str(ROOT / "benches" / script), *map(str, arguments)],
            cwd=ROOT,
            env=environment,
            capture_output=True,
            text=True,
            timeout=60,
        )

    return run


def figures(result):
    """Parse `name = number` lines, after checking the script succeeded."""
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


@pytest.fixture
def read_figures():
    return figures

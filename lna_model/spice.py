import math
import os
import re
import subprocess
from pathlib import Path

from lna_model import ModelError

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def environment():
    """Header, cell netlist and run folder that signoff hands a command bench."""
    paths = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(key)
        if not value:
            raise ModelError(f"{key} is not set; run the model through signoff")
        paths[key] = Path(value)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not paths[key].is_file():
            raise ModelError(f"{key}={paths[key]} is not a file")
    if not paths["SIGNOFF_DIR"].is_dir():
        raise ModelError(f"SIGNOFF_DIR={paths['SIGNOFF_DIR']} is not a folder")
    return paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], paths["SIGNOFF_DIR"]


def run(deck, name, folder, expect):
    """Write and run one deck in batch mode; return its echoed `name = value` figures."""
    path = Path(folder) / f"{name}.cir"
    path.write_text(deck)
    log = Path(folder) / f"{name}.log"
    try:
        result = subprocess.run(
            ["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=600
        )
    except FileNotFoundError:
        raise ModelError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{path}: ngspice ran past 600 s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"{path}: ngspice exited {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.I) and "OSDI" not in line:
            raise ModelError(f"{path}: {line.strip()} (see {log})")

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if not match or not match.group(1).startswith("m_"):
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ModelError(f"{log}: {line.strip()!r} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{log}: {line.strip()!r} is not finite")
        figures[match.group(1)[2:]] = value
    missing = [key for key in expect if key not in figures]
    if missing:
        raise ModelError(f"{log}: no value for {', '.join(missing)}")
    return figures

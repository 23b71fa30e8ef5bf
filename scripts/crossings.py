#!/usr/bin/env python3
"""Runs sp, noise and op at the crossings of the specification's ranges that no locked corner holds."""
import glob
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lna_meas import config as config_file  # noqa: E402
CONFIG = "signoff/lna.toml"
OUTPUT = "build/crossings.txt"
RUNS = "build/crossings"

# slow devices at 105 C and 1.08 V with low resistors is ss_hot_lowres, a locked corner
CROSSINGS = [
    ("fast_hot_low", "ff_cold", {"temp": "105", "vdd": "1.08"}),
    ("slow_cold_high", "ss_cold", {"vdd": "1.32"}),
    ("typical_low", "tt", {"vdd": "1.08"}),
    ("typical_high", "tt", {"vdd": "1.32"}),
]

FIGURES = {
    "sp": ["s21_min_db", "s11_max_db", "k_min", "delta_max"],
    "noise": ["nf_max_db"],
    "op": ["inverter_margin_v", "sink_margin_v"],
}

COLUMNS = ["s21_min_db", "s11_max_db", "nf_max_db", "k_min", "delta_max", "inverter_margin_v", "sink_margin_v"]

# |delta| is judged as a magnitude, as its row prints it
MAGNITUDES = {"delta_max"}

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
SPICE_ERROR = re.compile(r"^\s*error\b.*$", re.I | re.M)


class FigureError(Exception):
    pass


def load_limits(config=CONFIG):
    """(kind, bound) of each column, from the rows that hold at every corner of the sign-off configuration."""
    rows, _ = config_file.load(config)

    limits = {}
    for row in rows:
        bench, _, figure = row["figure"].partition(".")
        if bench not in FIGURES or figure not in COLUMNS:
            continue
        # high-gain rows and rows at a set bond read the same names under other settings
        if row.get("stretch") or "corners" in row or "samples" in row or "at" in row:
            continue
        kind = "min" if "min" in row else "max"
        limits[figure] = ("max_abs" if figure in MAGNITUDES else kind, float(row[kind]))

    missing = [figure for figure in COLUMNS if figure not in limits]
    if missing:
        raise FigureError(f"{config}: no row holds {', '.join(missing)} at every corner")
    return limits


LIMITS = load_limits()


def read_figures(text, names, source="output"):
    values = {name: [] for name in names}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in values:
            continue
        name, field = match.group(1), match.group(2).strip()
        try:
            value = float(field)
        except ValueError:
            raise FigureError(f"{source}: {name} is not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise FigureError(f"{source}: {name} is not finite: {line.strip()!r}")
        values[name].append(value)

    missing = [name for name, found in values.items() if not found]
    if missing:
        raise FigureError(f"{source}: no value for {', '.join(missing)}")
    return {name: worst(name, found) for name, found in values.items()}


def worst(name, values):
    kind = LIMITS[name][0]
    values = np.asarray(values, dtype=float)
    if kind == "min":
        return float(values.min())
    if kind == "max":
        return float(values.max())
    return float(values[np.argmax(np.abs(values))])


def judge(name, value):
    kind, bound = LIMITS[name]
    if kind == "min":
        return value >= bound
    if kind == "max":
        return value <= bound
    return abs(value) <= bound


def command_line(name, corner, overrides):
    command = ["signoff", "sim", CONFIG, *FIGURES, "--corner", corner, "--samples", "0", "--out", f"{RUNS}/{name}"]
    for key, value in overrides.items():
        command += ["--at", f"{key}={value}"]
    return command


def read_run(out, bench, names):
    folders = glob.glob(os.path.join(out, "spec", bench, "*"))
    if len(folders) != 1:
        raise FigureError(f"{out}: {len(folders)} run folders of {bench}, 1 expected")
    folder = folders[0]
    with open(os.path.join(folder, "run.log"), errors="replace") as stream:
        text = stream.read()
    error = SPICE_ERROR.search(text)
    if error:
        raise FigureError(f"{folder}: ngspice {error.group(0).strip()}")

    post = os.path.join(folder, "post.log")
    if os.path.exists(post):
        with open(post, errors="replace") as stream:
            text += "\n" + stream.read()
    return read_figures(text, names, folder)


def copy_project(destination, schematic, edit):
    """A copy of the project's sources at destination with one schematic's lines passed through edit."""
    if os.path.exists(destination):
        shutil.rmtree(destination)

    def skipped(folder, names):
        if os.path.abspath(folder) == ROOT:
            return [name for name in names if name in ("build", ".venv", ".git")]
        return [name for name in names if name == "__pycache__"]

    shutil.copytree(ROOT, destination, ignore=skipped)
    path = os.path.join(destination, schematic)
    with open(path) as stream:
        lines = stream.read().splitlines()
    with open(path, "w") as stream:
        stream.write("\n".join(edit(lines)) + "\n")


def schematic_figures(root, benches, corner, out):
    """One figure of each bench at a corner on the schematic, benches mapping bench to figure."""
    # signoff refuses a folder it did not write, such as one left by an older script
    if os.path.exists(os.path.join(root, out)):
        shutil.rmtree(os.path.join(root, out))
    simulate(["signoff", "sim", CONFIG, *benches, "--corner", corner, "--samples", "0",
              "--schematic", "-j", str(len(benches)), "--out", out], root)
    figures = {}
    for bench, name in benches.items():
        figures.update(read_run(os.path.join(root, out), bench, [name]))
    return figures


def simulate(command, root="."):
    folder = os.path.relpath(root)
    print(("" if folder == "." else f"cd {folder} && ") + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)

    # signoff sim exits with 1 when a row misses, so only a higher code, or an
    # error in a run's log, marks a failed run
    if result.returncode not in (0, 1):
        raise FigureError(f"{' '.join(command)}: exit code {result.returncode}: {result.stderr.strip()}")


def measure(name, corner, overrides):
    simulate(command_line(name, corner, overrides))
    figures = {}
    for bench, names in FIGURES.items():
        figures.update(read_run(os.path.join(RUNS, name), bench, names))
    return figures


def cell(name, figures):
    if name not in figures:
        return "not run"
    value = figures[name]
    return f"{value:.4g} {'met' if judge(name, value) else 'missed'}"


def table(rows):
    header = ["crossing", "corner and overrides", *COLUMNS]
    lines = [header]
    for name, corner, overrides, figures in rows:
        setting = " ".join([corner, *(f"{key}={value}" for key, value in overrides.items())])
        lines.append([name, setting, *(cell(column, figures) for column in COLUMNS)])
    widths = [max(len(line[index]) for line in lines) for index in range(len(header))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in lines)


def limits_line():
    words = {"min": "at least", "max": "at most", "max_abs": "magnitude at most"}
    return ", ".join(f"{name} {words[kind]} {bound:g}" for name, (kind, bound) in LIMITS.items())


def main():
    rows = []
    errors = []
    for name, corner, overrides in CROSSINGS:
        try:
            figures = measure(name, corner, overrides)
        except (FigureError, OSError) as error:
            errors.append(str(error))
            figures = {}
        rows.append((name, corner, overrides, figures))

    report = [table(rows), "", f"limits: {limits_line()}", "", "runs:"]
    report += ["  " + " ".join(command_line(name, corner, overrides)) for name, corner, overrides, _ in rows]
    if errors:
        report += ["", "failed:"] + [f"  {error}" for error in errors]
    text = "\n".join(report) + "\n"

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    with open(OUTPUT, "w") as stream:
        stream.write(text)
    print(text, end="")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Largest inductance in each ground bond (VSS and VSSO together) for which the amplifier stays unconditionally stable at every corner."""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from crossings import FigureError, ROOT, read_figures, simulate  # noqa: E402

from lna_meas import MeasurementError, netlist  # noqa: E402
from lna_meas import config as config_file  # noqa: E402

CONFIG = "signoff/lna.toml"
RUNS = "build/ground"
OUTPUT = "build/ground.txt"
RECORD = "doc/ground.txt"
# pH; the rows ground_k and bonded_k hold 50 and 150
STEPS = list(range(50, 610, 10))
FOLDER = re.compile(r"^(?P<corner>\w+?)_lbond_(?P<value>\d+)p$")


def corners():
    try:
        _, found = config_file.load(CONFIG)
    except MeasurementError as error:
        raise FigureError(str(error)) from None
    names = [corner["name"] for corner in found]
    if not names:
        raise FigureError(f"{CONFIG}: no corners")
    return names


def command_line(names):
    values = ",".join(f"{step}p" for step in STEPS)
    return ["signoff", "sim", CONFIG, "ground", "--corner", ",".join(names), "--samples", "0",
            "--at", f"lbond={values}", "-j", str(os.cpu_count() or 1), "--out", RUNS]


def read_sweep(names):
    """K and |delta| by corner and inductance in pH, every run of the sweep required."""
    folder = os.path.join(ROOT, RUNS, "spec", "ground")
    figures = {}
    for entry in sorted(os.listdir(folder)):
        match = FOLDER.match(entry)
        if not match:
            raise FigureError(f"{folder}: unexpected run {entry}")
        text = ""
        for log in ("run.log", "post.log"):
            path = os.path.join(folder, entry, log)
            with open(path, errors="replace") as stream:
                text += stream.read() + "\n"
        if re.search(r"^\s*error\b", text, re.I | re.M):
            raise FigureError(f"{folder}/{entry}: the run failed")
        key = (match.group("corner"), int(match.group("value")))
        figures[key] = read_figures(text, ["k_min", "delta_max"], f"{folder}/{entry}")

    missing = [f"{corner} {step} pH" for corner in names for step in STEPS if (corner, step) not in figures]
    if missing:
        raise FigureError(f"{folder}: no run at {', '.join(missing)}")
    try:
        simulated = netlist.runs_label(os.path.join(folder, entry) for entry in sorted(os.listdir(folder)))
    except MeasurementError as error:
        raise FigureError(str(error)) from None
    return figures, simulated


def stable(figures):
    return figures["k_min"] > 1 and abs(figures["delta_max"]) < 1


def largest(figures, corner):
    """Largest step below which every step is stable, or None when the first is not."""
    found = None
    for step in STEPS:
        if not stable(figures[(corner, step)]):
            break
        found = step
    return found


def report(names, figures, simulated):
    lines = [
        "K (|delta|) against the inductance in each ground bond, VSS and VSSO, 1 nH and 0.3 ohm in VDD and VDDO",
        f"netlists: {simulated}",
        "",
    ]
    lines.append("pH    " + "  ".join(f"{corner:>22}" for corner in names))
    for step in STEPS:
        cells = []
        for corner in names:
            value = figures[(corner, step)]
            mark = "" if stable(value) else " x"
            cells.append(f"{value['k_min']:>10.3f} ({abs(value['delta_max']):.4f}){mark:2}")
        lines.append(f"{step:<5} " + "  ".join(f"{cell:>22}" for cell in cells))
    lines.append("")
    limits = {corner: largest(figures, corner) for corner in names}
    for corner in names:
        value = limits[corner]
        if value is None:
            lines.append(f"{corner}: not stable at {STEPS[0]} pH")
        elif value == STEPS[-1]:
            lines.append(f"{corner}: stable over the whole sweep, to {value} pH")
        else:
            lines.append(f"{corner}: stable up to {value} pH")
    worst = list(limits.values())
    if None in worst:
        lines.append(f"ground requirement: none found, unstable at {STEPS[0]} pH")
    else:
        end = ", the end of the sweep" if min(worst) == STEPS[-1] else ""
        lines.append(f"ground requirement: at most {min(worst)} pH in each ground bond{end}"
                     f" (steps of {STEPS[1] - STEPS[0]} pH)")
    lines += ["", "run:", "  " + " ".join(command_line(names))]
    return "\n".join(lines) + "\n", None in worst


def main():
    try:
        names = corners()
        simulate(command_line(names), ROOT)
        text, unstable = report(names, *read_sweep(names))
    except (FigureError, OSError) as error:
        print(f"ground: {error}", file=sys.stderr)
        return 1
    for path in (OUTPUT, RECORD):
        with open(os.path.join(ROOT, path), "w") as stream:
            stream.write(text)
    print(text, end="")
    return 1 if unstable else 0


if __name__ == "__main__":
    sys.exit(main())

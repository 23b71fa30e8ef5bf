#!/usr/bin/env python3
"""Largest inductance in each ground bond (VSS and VSSO together) for which the amplifier stays
unconditionally stable, by mode, corner and supply bond."""
import argparse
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

MODES = {0: "normal", 1: "high-gain"}
# nH in each supply bond; the benches hold 1
SUPPLIES = [1, 2, 3]
# pH in each ground bond; the rows hold 50, 150 and 250
STEPS = list(range(50, 525, 25))

SETTING = re.compile(r"(hg|lbond|lsupply)_([^_]+)")


def corners():
    try:
        _, found = config_file.load(CONFIG)
    except MeasurementError as error:
        raise FigureError(str(error)) from None
    names = [corner["name"] for corner in found]
    if not names:
        raise FigureError(f"{CONFIG}: no corners")
    return names


def command_line(names, jobs):
    modes = ",".join(str(mode) for mode in MODES)
    supplies = ",".join(f"{supply}n" for supply in SUPPLIES)
    steps = ",".join(f"{step}p" for step in STEPS)
    return ["signoff", "sim", CONFIG, "ground", "--corner", ",".join(names), "--samples", "0",
            "--at", f"hg={modes}", "--at", f"lsupply={supplies}", "--at", f"lbond={steps}",
            "-j", str(jobs), "--out", RUNS]


def run_key(entry, names):
    """(corner, mode, supply in nH, ground bond in pH) of a run folder such as tt_hg_1.0_lbond_250p_lsupply_2n."""
    for corner in sorted(names, key=len, reverse=True):
        if not entry.startswith(corner + "_"):
            continue
        rest = entry[len(corner) + 1:]
        settings = dict(SETTING.findall(rest))
        if "_".join(f"{key}_{value}" for key, value in SETTING.findall(rest)) != rest or len(settings) != 3:
            break
        try:
            mode = float(settings["hg"])
            supply = float(settings["lsupply"].removesuffix("n"))
            bond = float(settings["lbond"].removesuffix("p"))
        except ValueError:
            break
        if mode not in MODES or not supply.is_integer() or not bond.is_integer():
            break
        return corner, int(mode), int(supply), int(bond)
    raise FigureError(f"{RUNS}: unexpected run {entry}")


def read_sweep(names):
    """K and |delta| by (corner, mode, supply, ground bond), every run of the sweep required."""
    folder = os.path.join(ROOT, RUNS, "spec", "ground")
    figures = {}
    for entry in sorted(os.listdir(folder)):
        key = run_key(entry, names)
        text = ""
        for log in ("run.log", "post.log"):
            path = os.path.join(folder, entry, log)
            with open(path, errors="replace") as stream:
                text += stream.read() + "\n"
        if re.search(r"^\s*error\b", text, re.I | re.M):
            raise FigureError(f"{folder}/{entry}: the run failed")
        figures[key] = read_figures(text, ["k_min", "delta_max"], f"{folder}/{entry}")

    missing = [f"{corner} hg={mode} {supply} nH {step} pH" for corner in names for mode in MODES
               for supply in SUPPLIES for step in STEPS if (corner, mode, supply, step) not in figures]
    if missing:
        raise FigureError(f"{folder}: no run at {', '.join(missing)}")
    try:
        simulated = netlist.runs_label(os.path.join(folder, entry) for entry in sorted(os.listdir(folder)))
    except MeasurementError as error:
        raise FigureError(str(error)) from None
    return figures, simulated


def stable(figures):
    return figures["k_min"] > 1 and abs(figures["delta_max"]) < 1


def largest(figures, corner, mode, supply):
    """Largest step below which every step is stable, or None when the first is not."""
    found = None
    for step in STEPS:
        if not stable(figures[(corner, mode, supply, step)]):
            break
        found = step
    return found


def limit_text(value):
    if value is None:
        return "none"
    return f">={value}" if value == STEPS[-1] else str(value)


def sweep_table(names, figures, mode, supply):
    lines = [f"{MODES[mode]} mode, {supply} nH in each supply bond", ""]
    lines.append("pH    " + "  ".join(f"{corner:>22}" for corner in names))
    for step in STEPS:
        cells = []
        for corner in names:
            value = figures[(corner, mode, supply, step)]
            mark = "" if stable(value) else " x"
            cells.append(f"{value['k_min']:>10.3f} ({abs(value['delta_max']):.4f}){mark:2}")
        lines.append(f"{step:<5} " + "  ".join(f"{cell:>22}" for cell in cells))
    return lines + [""]


def report(names, figures, simulated, jobs):
    lines = [
        "K (|delta|) against the inductance in each ground bond, VSS and VSSO together, 0.3 ohm in VDD and VDDO",
        f"netlists: {simulated}",
        "",
    ]
    for mode in MODES:
        for supply in SUPPLIES:
            lines += sweep_table(names, figures, mode, supply)

    limits = {(corner, mode, supply): largest(figures, corner, mode, supply)
              for corner in names for mode in MODES for supply in SUPPLIES}
    lines.append(f"largest inductance in each ground bond with K above 1 and |delta| below 1, pH"
                 f" (steps of {STEPS[1] - STEPS[0]} pH from {STEPS[0]}, none: unstable at {STEPS[0]} pH)")
    header = ["mode", "supply bond", *names, "every corner"]
    rows = [header]
    for mode in MODES:
        for supply in SUPPLIES:
            values = [limits[(corner, mode, supply)] for corner in names]
            worst = None if None in values else min(values)
            rows.append([MODES[mode], f"{supply} nH", *(limit_text(value) for value in values), limit_text(worst)])
    widths = [max(len(row[index]) for row in rows) for index in range(len(header))]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]

    lines += ["", "run:", "  " + " ".join(command_line(names, jobs))]
    return "\n".join(lines) + "\n", None in limits.values()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="simulations at a time")
    arguments = parser.parse_args()
    try:
        names = corners()
        simulate(command_line(names, arguments.jobs), ROOT)
        text, unstable = report(names, *read_sweep(names), arguments.jobs)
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

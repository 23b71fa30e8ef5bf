#!/usr/bin/env python3
"""Detector read of the gain at tt, -40 and 105 C, through the conversion curve taken at 27 C."""
import glob
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from lna_meas import MeasurementError, netlist, post  # noqa: E402

TEMPERATURES = [-40, 105]
RUNS = "build/signoff/lna.sim.detector/spec/detector"
OUTPUT = "doc/detector_temperature_tt.txt"
FIGURES = ["s21_4g_db", "gain_read_db", "gain_error_db"]

HEADER = (
    "Detector read of the gain at 4 GHz and -30 dBm, tt (1.2 V), made by `make detector-spot` on the"
    " transistors (netlists: {netlist}). The read goes through"
    " benches/detector_curve.csv, taken at tt and 27 C, and the error is the magnitude of the gain read"
    " less S21."
)


def run_folder(temperature):
    folders = []
    for folder in glob.glob(os.path.join(RUNS, "tt_temp_*")):
        try:
            if float(os.path.basename(folder).removeprefix("tt_temp_")) == temperature:
                folders.append(folder)
        except ValueError:
            continue
    if len(folders) != 1:
        raise MeasurementError(f"{RUNS}: {len(folders)} run folders at {temperature} C, 1 expected")
    return folders[0]


def read_temperature(temperature):
    return post.read_figures(os.path.join(run_folder(temperature), "post.log"), FIGURES)


def table(rows):
    lines = [f"{'temp_c':>6}  {'s21_db':>7}  {'gain_read_db':>12}  {'error_db':>8}"]
    for temperature, figures in rows:
        if figures is None:
            lines.append(f"{temperature:6g}  not measured")
            continue
        lines.append(
            f"{temperature:6g}  {figures['s21_4g_db']:7.2f}  {figures['gain_read_db']:12.2f}"
            f"  {figures['gain_error_db']:8.2f}"
        )
    return lines


def main():
    os.chdir(ROOT)
    command = ["signoff", "sim", "signoff/lna.toml", "detector", "--corner", "tt", "--samples", "0",
               "--at", "temp=" + ",".join(str(temperature) for temperature in TEMPERATURES)]
    print(" ".join(command), flush=True)

    # signoff sim exits with 1 when a row misses, so only missing figures mark a failed run
    result = subprocess.run(command)

    rows = []
    failed = []
    for temperature in TEMPERATURES:
        try:
            rows.append((temperature, read_temperature(temperature)))
        except MeasurementError as error:
            rows.append((temperature, None))
            failed.append(f"{temperature} C: {error}")

    try:
        simulated = netlist.runs_label(run_folder(temperature) for temperature in TEMPERATURES)
    except MeasurementError as error:
        simulated = f"not read, {error}"
        failed.append(f"netlists: {error}")
    report = [HEADER.format(netlist=simulated), "", *table(rows)]
    if failed:
        report += ["", f"failed runs (signoff sim exit code {result.returncode}):"]
        report += [f"  {line}" for line in failed]
    report += ["", "run:", "  " + " ".join(command)]
    text = "\n".join(report) + "\n"

    with open(OUTPUT, "w") as stream:
        stream.write(text)
    print(text, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Input 1 dB compression at 4 GHz and tt, from a power sweep of the compression testbench."""
import argparse
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from lna_meas import MeasurementError, compression, netlist, post  # noqa: E402

RUNS = "build/signoff/lna.sim.compression/spec/compression"
OUTPUT = "doc/compression_tt.txt"
TABLE = "build/compression_tt.csv"
FIGURES = ["pin_dbm", "pout_dbm", "gain_db"]

# the post measures pin from the source itself, so a larger gap means the run had another tone_amp
PIN_TOLERANCE_DB = 0.05

HEADER = (
    "Input 1 dB compression at 4 GHz, tt (1.2 V, 27 C), made by `make compression` on the transistors,"
    " netlists: {netlist}."
)


def levels(arguments):
    coarse = np.arange(arguments.from_dbm, arguments.to_dbm + 1e-9, arguments.step_db)
    fine = np.arange(arguments.fine_from, arguments.fine_to + 1e-9, arguments.fine_step)
    return sorted({round(float(level), 3) for level in [*coarse, *fine]})


def amplitude_text(level):
    return f"{compression.source_amplitude(level):.6g}"


def read_level(level):
    folder = os.path.join(RUNS, f"tt_tone_amp_{amplitude_text(level)}")
    figures = post.read_figures(os.path.join(folder, "post.log"), FIGURES)
    if abs(figures["pin_dbm"] - level) > PIN_TOLERANCE_DB:
        raise MeasurementError(f"{folder}: pin_dbm = {figures['pin_dbm']:.4f}, {level:g} dBm was asked")
    return figures


def table(rows):
    lines = [f"{'pin_dbm':>8}  {'pout_dbm':>8}  {'gain_db':>7}"]
    for figures in rows:
        lines.append(f"{figures['pin_dbm']:8.2f}  {figures['pout_dbm']:8.2f}  {figures['gain_db']:7.2f}")
    return lines


def write_csv(rows):
    os.makedirs(os.path.dirname(TABLE), exist_ok=True)
    with open(TABLE, "w") as stream:
        stream.write(",".join(FIGURES) + "\n")
        for figures in rows:
            stream.write(",".join(f"{figures[name]:.4f}" for name in FIGURES) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--from-dbm", type=float, default=-40)
    parser.add_argument("--to-dbm", type=float, default=-2)
    parser.add_argument("--step-db", type=float, default=2)
    parser.add_argument("--fine-from", type=float, default=-20)
    parser.add_argument("--fine-to", type=float, default=-10)
    parser.add_argument("--fine-step", type=float, default=1)
    arguments = parser.parse_args()
    os.chdir(ROOT)

    sweep = levels(arguments)
    command = ["signoff", "sim", "signoff/lna.toml", "compression", "--corner", "tt", "--samples", "0",
               "--at", "tone_amp=" + ",".join(amplitude_text(level) for level in sweep)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command)

    rows = []
    failed = []
    for level in sweep:
        try:
            rows.append(read_level(level))
        except MeasurementError as error:
            failed.append(f"{level:g} dBm: {error}")

    try:
        simulated = netlist.runs_label(os.path.join(RUNS, f"tt_tone_amp_{amplitude_text(level)}") for level in sweep)
        unread = None
    except MeasurementError as error:
        simulated = unread = f"not read, {error}"
    report = [HEADER.format(netlist=simulated), "", *table(rows), ""]
    if failed:
        report.append(f"input P1dB: not measured, {len(failed)} of {len(sweep)} runs gave no figures"
                      f" (signoff sim exit code {result.returncode})")
        report += ["", "failed runs:", *(f"  {line}" for line in failed)]
    else:
        try:
            small_signal, p1db = compression.one_db_point(
                [figures["pin_dbm"] for figures in rows], [figures["gain_db"] for figures in rows]
            )
            report.append(f"small-signal gain: {small_signal:.2f} dB at {rows[0]['pin_dbm']:.2f} dBm")
            report.append(f"input P1dB: {p1db:.2f} dBm")
        except MeasurementError as error:
            failed.append(str(error))
            report.append(f"input P1dB: not measured, {error}")
    report += ["", "run:", "  " + " ".join(command)]
    text = "\n".join(report) + "\n"

    with open(OUTPUT, "w") as stream:
        stream.write(text)
    print(text, end="")

    # a stale table, or one whose netlists are unknown, must not reach the datasheet
    if failed or unread:
        if os.path.exists(TABLE):
            os.remove(TABLE)
        return 1
    write_csv(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Table of the typical-corner figures left by `signoff sim`, and the Touchstone file."""
import csv
import os
import re
import shutil
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lna_meas import MeasurementError, netlist  # noqa: E402

RUNS = "build/signoff/lna.sim.{bench}/spec"


def main(benches):
    rows = []
    missing = []
    for bench in benches:
        runs = RUNS.format(bench=bench)
        path = os.path.join(runs, "values.csv")
        if not os.path.exists(path):
            missing.append(f"{bench}: no {path}, see build/{bench}.tt.txt")
            continue
        with open(path, newline="") as stream:
            for row in csv.DictReader(stream):
                if not row["where"].startswith("tt"):
                    continue

                # a row taken at tt with temp=27 has its run in tt_temp_27
                run = os.path.join(runs, bench, re.sub(r"[ =]", "_", row["where"]))
                try:
                    row["netlist"] = netlist.label(os.path.join(run, "cells.spice"))
                except MeasurementError as error:
                    missing.append(f"{row['row']}: {error}")
                    continue
                rows.append(row)

    print(f"{'row':24} {'value':>12}  {'unit':4}  netlist")
    for row in rows:
        if not row["value"]:
            missing.append(f"{row['row']}: not measured, see build/signoff/lna.sim.*/spec")
            continue
        print(f"{row['row']:24} {float(row['value']):12.4g}  {row['unit']:4}  {row['netlist']}")

    touchstone = os.path.join(RUNS.format(bench="sp"), "sp", "tt", "lna.s2p")
    if os.path.exists(touchstone):
        shutil.copy(touchstone, "build/lna_tt.s2p")
        print("S-parameters at tt: build/lna_tt.s2p")
    else:
        missing.append(f"sp: no {touchstone}")

    for line in missing:
        print(f"typical: {line}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

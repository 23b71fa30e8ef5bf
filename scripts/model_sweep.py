#!/usr/bin/env python3
"""Model figures against supply and temperature at the five corners.

Runs the model bench through `signoff sim` at 1.08, 1.2 and 1.32 V at each
corner; each run fits the model at -40, 0, 27, 65 and 105 C and at the
corner's own temperature. Writes build/model/sweep.csv for the datasheet and
doc/model_sweep.txt as the record.
"""
import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna_meas import MeasurementError, netlist  # noqa: E402
from lna_meas import config as config_file  # noqa: E402

SUPPLIES = ("1.08", "1.2", "1.32")
OUT = Path("build/model")
SWEEP = OUT / "sweep.csv"
RECORD = Path("doc/model_sweep.txt")
COLUMNS = ("corner", "process", "vdd", "temp", "s21_db", "nf_db", "ip1db_dbm", "detector_dv_mv", "read_error_db")
COMMAND = "signoff sim signoff/lna.toml model --corner {corner} --at vdd=" + ",".join(SUPPLIES)


def corners():
    return {corner["name"]: corner for corner in config_file.load()[1]}


def run(corner):
    out = OUT / "runs" / corner
    command = COMMAND.format(corner=corner).split() + ["--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{corner}.log").write_text(result.stdout + result.stderr)
    return out


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    table = corners()
    with ThreadPoolExecutor(max_workers=len(table)) as pool:
        folders = dict(zip(table, pool.map(run, table)))

    rows = []
    problems = []
    for corner, folder in folders.items():
        for vdd in SUPPLIES:
            path = folder / "spec" / "model" / f"{corner}_vdd_{vdd}" / "model.csv"
            if not path.exists():
                problems.append(f"{corner} at {vdd} V: no {path}, see {OUT / (corner + '.log')}")
                continue
            with open(path, newline="") as stream:
                for row in csv.DictReader(stream):
                    rows.append(dict(row, corner=corner, process=table[corner]["process"]))
    try:
        simulated = netlist.runs_label(
            folder / "spec" / "model" / f"{corner}_vdd_{vdd}" for corner, folder in folders.items() for vdd in SUPPLIES
        )
    except MeasurementError as error:
        problems.append(f"netlists: {error}")
    if problems:
        for problem in problems:
            print(f"model_sweep: {problem}", file=sys.stderr)
        return 1

    with open(SWEEP, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS, extrasaction="ignore", lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)

    worst = max(rows, key=lambda row: abs(float(row["s21_db"]) - float(row["transistor_s21_db"])))
    lines = [
        "Model against supply and temperature at 4 GHz, written by scripts/model_sweep.py (make model-sweep).",
        "Each corner was run as: " + COMMAND.format(corner="CORNER") + ".",
        "The model's parameters are fitted at every point to block runs; the transistor S21 is the whole",
        f"circuit at the same point. Netlists of the whole-circuit runs: {simulated}.",
        "",
        f"{'corner':14} {'vdd':>5} {'temp':>5} {'s21':>7} {'trans':>7} {'nf':>6} {'ip1db':>7} {'iip3':>7} {'dv_mv':>7} {'read':>6}",
    ]
    for row in rows:
        lines.append(
            f"{row['corner']:14} {float(row['vdd']):5.2f} {float(row['temp']):5.0f} {float(row['s21_db']):7.2f} "
            f"{float(row['transistor_s21_db']):7.2f} {float(row['nf_db']):6.2f} {float(row['ip1db_dbm']):7.2f} "
            f"{float(row['iip3_dbm']):7.2f} {float(row['detector_dv_mv']):7.3f} {float(row['read_error_db']):6.2f}"
        )
    error = abs(float(worst["s21_db"]) - float(worst["transistor_s21_db"]))
    lines += [
        "",
        "s21 and trans: model and transistor S21 in dB; nf in dB; ip1db and iip3 in dBm available;",
        "dv_mv: detector rise for a -30 dBm tone; read: detector-read gain error in dB, read less S21,",
        "through the conversion curve taken at tt and 27 C.",
        f"Largest model S21 error over the sweep: {error:.2f} dB at {worst['corner']}, {float(worst['vdd']):.2f} V, "
        f"{float(worst['temp']):.0f} C.",
    ]
    RECORD.write_text("\n".join(lines) + "\n")
    print(f"wrote {SWEEP} and {RECORD}, {len(rows)} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Conversion curve of the test-mode detector, taken at the typical corner.

Runs the detector testbench at tt (1.2 V, 27 C) over a range of tone levels
through `signoff sim`, and writes benches/detector_curve.csv: the power
delivered to the 50 ohm load at 4 GHz against the rise of DETP - DETN.
"""
import argparse
import glob
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from lna_meas import MeasurementError, compression, detector, netlist, wrdata  # noqa: E402

TONE_HZ = 4e9
OFF_WINDOW = (100e-9, 150e-9)
ON_WINDOW = (300e-9, 350e-9)
RUNS = "build/signoff/lna.sim.detector/spec/detector"


def fundamental_dbm(time, voltage, frequency, window):
    # whole periods only, so the single-bin dft has no leakage
    periods = math.floor((window[1] - window[0]) * frequency + 1e-9)
    mask = (time >= window[0]) & (time < window[0] + periods / frequency)
    phase = np.exp(-2j * np.pi * frequency * time[mask])
    amplitude = 2 * abs(np.mean(voltage[mask] * phase))
    return compression.load_dbm(amplitude)


def read_run(folder):
    deck = open(os.path.join(folder, "run.sp")).read()
    amplitude = float(re.search(r"^\.param tone_amp=(\S+)", deck, re.M).group(1))
    time, columns = wrdata.read(os.path.join(folder, "det_tran.dat"), "time", ["vdet"], min_rows=1000)
    wrdata.uniform_step(time, folder)
    dv = detector.window_mean(time, columns["vdet"], ON_WINDOW, folder) - detector.window_mean(
        time, columns["vdet"], OFF_WINDOW, folder
    )
    time, columns = wrdata.read(os.path.join(folder, "det_out.dat"), "time", ["v(rfout)"], min_rows=1000)
    pout = fundamental_dbm(time, columns["v(rfout)"], TONE_HZ, ON_WINDOW)
    return amplitude, pout, dv


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--output", default="benches/detector_curve.csv")
    parser.add_argument("--from-dbm", type=float, default=-42)
    parser.add_argument("--to-dbm", type=float, default=-18)
    parser.add_argument("--step-db", type=float, default=2)
    args = parser.parse_args()

    levels = np.arange(args.from_dbm, args.to_dbm + args.step_db / 2, args.step_db)
    amplitudes = ",".join(f"{compression.source_amplitude(level):.6g}" for level in levels)
    command = ["signoff", "sim", "signoff/lna.toml", "detector", "--corner", "tt", "--samples", "0",
               "--at", f"tone_amp={amplitudes}"]
    print(" ".join(command), flush=True)
    # the post of each run reads the curve being made here, so its verdict is not used
    subprocess.run(command, check=False)

    folders = sorted(glob.glob(os.path.join(RUNS, "tt_*tone_amp_*")))
    if len(folders) != len(levels):
        sys.exit(f"detector_curve: {len(folders)} runs found in {RUNS}, {len(levels)} expected")
    pairs = []
    try:
        for folder in folders:
            amplitude, pout, dv = read_run(folder)
            print(f"tone {amplitude * 1e3:8.3f} mV  pout {pout:7.2f} dBm  dv {dv * 1e3:9.4f} mV")
            pairs.append((pout, dv))
        simulated = netlist.runs_label(folders)
        detector.write_curve(args.output, pairs, f"scripts/detector_curve.py at tt, 1.2 V, 27 C, {simulated}; do not edit")
    except (MeasurementError, OSError, AttributeError) as error:
        sys.exit(f"detector_curve: {error}")
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()

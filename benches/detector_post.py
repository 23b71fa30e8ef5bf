#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lna_meas import detector, post  # noqa: E402


def measure():
    parser = argparse.ArgumentParser(
        description="gain read by the detector against S21, from det_s21.dat and det_tran.dat"
    )
    parser.add_argument(
        "--curve", type=Path, required=True, help="conversion curve CSV with columns pout_dbm,dv_v"
    )
    parser.add_argument(
        "--pin-dbm", type=post.finite_float, default=-30.0, help="tone power in dBm (default -30)"
    )
    parser.add_argument(
        "--off", nargs=2, type=post.finite_float, required=True, metavar=("T1", "T2"),
        help="window in s with the tone off",
    )
    parser.add_argument(
        "--on", nargs=2, type=post.finite_float, required=True, metavar=("T3", "T4"),
        help="window in s with the tone on",
    )
    parser.add_argument(
        "--freq", type=post.finite_float, default=4e9, help="tone frequency in Hz (default 4e9)"
    )
    arguments = parser.parse_args()

    folder = post.run_dir()
    curve = detector.read_curve(arguments.curve)
    s21_db = detector.s21_db_at(folder / "det_s21.dat", arguments.freq)

    path = folder / "det_tran.dat"
    time, vdet = detector.read_detector(path)
    off = detector.window_mean(time, vdet, arguments.off, path)
    on = detector.window_mean(time, vdet, arguments.on, path)
    return detector.gain_figures(s21_db, on - off, curve, arguments.pin_dbm, arguments.curve)


if __name__ == "__main__":
    post.main(measure)

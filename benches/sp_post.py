#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lna_meas import post, sparams  # noqa: E402


def measure():
    parser = argparse.ArgumentParser(description="S-parameter figures from sp.dat")
    parser.add_argument(
        "--band", nargs=2, type=post.finite_float, default=[3.1e9, 5e9], metavar=("LOW", "HIGH"),
        help="band for S21, S11 and S22 in Hz (default 3.1e9 5e9)",
    )
    parser.add_argument(
        "--sweep", nargs=2, type=post.finite_float, default=[10e6, 20e9], metavar=("START", "STOP"),
        help="span for K and |delta| in Hz, which the file must cover (default 10e6 20e9)",
    )
    arguments = parser.parse_args()

    folder = post.run_dir()
    path = folder / "sp.dat"
    frequency, s = sparams.read_sp(path)
    figures = sparams.figures(frequency, s, arguments.band, arguments.sweep, path)
    sparams.write_touchstone(folder / "lna.s2p", frequency, s)
    return figures


if __name__ == "__main__":
    post.main(measure)

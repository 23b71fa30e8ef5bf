#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lna_meas import noise, post  # noqa: E402


def measure():
    parser = argparse.ArgumentParser(
        description="noise figure from noise.dat, circuit temperature in SIGNOFF_TEMP (degrees C)"
    )
    parser.add_argument(
        "--band", nargs=2, type=post.finite_float, default=[3.1e9, 5e9], metavar=("LOW", "HIGH"),
        help="band in Hz (default 3.1e9 5e9)",
    )
    arguments = parser.parse_args()

    celsius = noise.read_temperature()
    path = post.run_dir() / "noise.dat"
    frequency, inoise = noise.read_noise(path)
    return {"nf_max_db": noise.nf_max_db(frequency, inoise, celsius, arguments.band, path)}


if __name__ == "__main__":
    post.main(measure)

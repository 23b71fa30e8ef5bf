#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lna_meas import post, twotone  # noqa: E402


def measure():
    parser = argparse.ArgumentParser(description="two-tone IIP3 from iip3.dat")
    parser.add_argument(
        "--f1", type=post.finite_float, default=4.0e9, help="lower tone in Hz (default 4.0e9)"
    )
    parser.add_argument(
        "--f2", type=post.finite_float, default=4.1e9, help="upper tone in Hz (default 4.1e9)"
    )
    parser.add_argument(
        "--pin-dbm", type=post.finite_float, required=True,
        help="available power per tone from the 50 ohm source in dBm",
    )
    parser.add_argument(
        "--tstart", type=post.finite_float, required=True,
        help="time in s before which the record is discarded",
    )
    arguments = parser.parse_args()

    path = post.run_dir() / "iip3.dat"
    time, voltage = twotone.read_record(path, "v(rfout)")
    levels = twotone.tone_levels(time, voltage, arguments.f1, arguments.f2, arguments.tstart, path)
    return {"iip3_dbm": twotone.iip3_dbm(levels, arguments.pin_dbm)}


if __name__ == "__main__":
    post.main(measure)
